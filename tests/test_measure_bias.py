import subprocess
import sys

import pytest

from pleqo import sizing
from pleqo.measure.bias import BIAS_ROWS, bias_errors
from pleqo.measure.common import MeasureError

from test_measure import ROOT, drop_column, figures_of


def bias_file(path, tails=None, discharge=(0.0, 0.0), pedestal=(0.0, 0.0), fold=(0.0, 0.0), hold=(0.0, 0.0),
              extra=""):
    """A bias_currents.txt whose currents sit at their set values times 1 + the given errors."""
    currents = sizing.bias_design().currents(sizing.design())
    tails = tails or {}
    outputs = (("discharge", discharge), ("pedestal", pedestal), ("fold", fold), ("hold", hold))
    names = ["out"] + [f"tail{index}" for index in range(BIAS_ROWS)] + [key for key, _ in outputs]
    lines = [" ".join(names)]
    for level, out in enumerate((0.3, 0.9)):
        values = [out] + [currents["tail"] * (1 + tails.get(index, (0.0, 0.0))[level])
                          for index in range(BIAS_ROWS)]
        values += [currents[key] * (1 + errors[level]) for key, errors in outputs]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def bias_figures(path):
    return figures_of("bias", path)


def test_bias_at_set_values(tmp_path):
    figures = bias_figures(bias_file(tmp_path / "bias.txt"))
    assert figures["tail_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["discharge_error_pct"] == pytest.approx(0, abs=1e-6)


def test_bias_tail_just_past_the_limit(tmp_path):
    figures = bias_figures(bias_file(tmp_path / "bias.txt", tails={6: (0.0, 0.0201)}))
    assert figures["tail_error_pct"] == pytest.approx(2.01, abs=1e-4)
    assert figures["tail_worst_row"] == 6


@pytest.mark.parametrize("first, second, row, worst", [
    ((0.015, 0.015), (-0.018, -0.018), 5, -1.8),
    ((-0.018, -0.018), (0.015, 0.015), 2, -1.8),
])
def test_bias_worst_tail_in_both_orders(tmp_path, first, second, row, worst):
    result = bias_errors(bias_file(tmp_path / "bias.txt", tails={2: first, 5: second}))
    assert result.worst_tail[0] == row
    assert result.worst_tail[1] * 100 == pytest.approx(worst)


@pytest.mark.parametrize("levels, worst", [((0.01, -0.015), 1.5), ((-0.015, 0.01), 1.5), ((0.0201, 0.0), 2.01)])
def test_bias_discharge_worst_level(tmp_path, levels, worst):
    figures = bias_figures(bias_file(tmp_path / "bias.txt", discharge=levels, pedestal=levels[::-1]))
    assert figures["discharge_error_pct"] == pytest.approx(worst, abs=1e-4)
    assert figures["pedestal_error_pct"] == pytest.approx(worst, abs=1e-4)


def test_bias_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file|No such file"):
        bias_errors(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="not a number"):
        bias_errors(bias_file(tmp_path / "garbled.txt", extra="0.5 " + "x " * 11 + "1\n"))
    short = tmp_path / "short.txt"
    short.write_text("out tail0 discharge\n0.3 1e-9 1e-9\n")
    with pytest.raises(MeasureError, match="no column"):
        bias_errors(short)
    done = subprocess.run([sys.executable, "-m", "pleqo.measure", "bias", str(tmp_path / "absent.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "bias" in done.stderr


def test_bias_rejects_reversed_current_and_one_level(tmp_path):
    with pytest.raises(MeasureError, match="does not sink"):
        bias_errors(bias_file(tmp_path / "reversed.txt", fold=(0.0, -2.0)))
    single = tmp_path / "single.txt"
    single.write_text("\n".join(bias_file(tmp_path / "two.txt").read_text().splitlines()[:2]) + "\n")
    with pytest.raises(MeasureError, match="at least two levels"):
        bias_errors(single)


@pytest.mark.parametrize("options, name", [({"tails": {4: (0.0, -1.0)}}, "tail4"), ({"fold": (-1.0, 0.0)}, "fold")])
def test_bias_rejects_zero_current(tmp_path, options, name):
    with pytest.raises(MeasureError, match=f"{name} does not sink current"):
        bias_errors(bias_file(tmp_path / "zero.txt", **options))


@pytest.mark.parametrize("order", [(2, 1), (1, 1)], ids=["falling", "repeated"])
def test_bias_rejects_out_not_rising(tmp_path, order):
    path = bias_file(tmp_path / "bias.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [lines[index] for index in order]) + "\n")
    with pytest.raises(MeasureError, match="out must rise"):
        bias_errors(path)


def test_bias_first_level_figures(tmp_path):
    figures = bias_figures(bias_file(tmp_path / "bias.txt", tails={0: (0.004, -0.012), 3: (0.02, 0.006),
                                                                   5: (-0.008, 0.016)}))

    # both read out at 0.3 V, the mean over all eight rows
    assert figures["tail0_pct"] == pytest.approx(0.4, abs=1e-4)
    assert figures["tail_mean_pct"] == pytest.approx((0.4 + 2.0 - 0.8) / 8, abs=1e-4)
    assert figures["tail_worst_row"] == 3
    assert figures["tail_worst_pct"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("levels", [(0.012, -0.0205), (-0.0205, 0.012)], ids=["second_worse", "first_worse"])
def test_bias_hold_error(tmp_path, levels):
    path = bias_file(tmp_path / "bias.txt", hold=levels)
    result = bias_errors(path)
    assert result.worst(result.hold) * 100 == pytest.approx(-2.05)

    figures = bias_figures(path)
    assert figures["hold_error_pct"] == pytest.approx(2.05, abs=1e-4)
    assert figures["fold_error_pct"] == pytest.approx(0, abs=1e-6)


def test_bias_hold_required(tmp_path):
    path = bias_file(tmp_path / "bias.txt")
    path.write_text("\n".join(drop_column("hold")(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match="no column hold"):
        bias_errors(path)
    with pytest.raises(MeasureError, match="hold does not sink"):
        bias_errors(bias_file(tmp_path / "reversed.txt", hold=(-2.0, 0.0)))
