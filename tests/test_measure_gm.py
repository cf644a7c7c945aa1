import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from pleqo import sizing, spice
from pleqo.measure import main
from pleqo.measure.common import MeasureError
from pleqo.measure.gm import FIT_POINTS, WINDOW, gm_file

from test_measure import BENCHES, ROOT, cards, deck_lines, schematics, spice_number

CASES = Path(__file__).parent / "cases"
HEADER = " v-sweep           w                 isum_p            isum_n"


def flatness_limit():
    limits = tomllib.loads((ROOT / "signoff" / "column8.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "gm_flatness")


def write_sweep(path, weight, difference, common=5e-9):
    rows = [f"{w: .10e} {w: .10e} {(common + d) / 2: .10e} {(common - d) / 2: .10e}"
            for w, d in zip(weight, difference)]
    path.write_text("\n".join([HEADER] + rows) + "\n")
    return path


def tanh_sweep(path, deviation, step=0.005):
    """Sweep of I_t tanh(w / s) with s chosen so that tanh^2(0.1 / s), the deviation at 100 mV, is given."""
    scale = 0.1 / math.atanh(math.sqrt(deviation))
    weight = np.round(np.arange(-0.15, 0.15 + step / 2, step), 6)
    return write_sweep(path, weight, 5e-9 * np.tanh(weight / scale))


# known shapes

def test_tanh_case():
    result = gm_file(CASES / "gm_tanh.txt")

    # 5 nA tanh(w / 0.2 V): G_m(0) = 25 nS, deviation tanh^2(0.5) = 21.355 %
    assert result.g_zero == pytest.approx(25e-9, rel=1e-4)
    assert result.deviation_pct == pytest.approx(21.355, abs=0.005)
    assert result.ratio_low == pytest.approx(result.ratio_high, abs=1e-6)


@pytest.mark.parametrize("deviation", [0.152, 0.148])
def test_near_limit(tmp_path, deviation):
    limit = flatness_limit()
    result = gm_file(tanh_sweep(tmp_path / "sweep.txt", deviation))

    assert result.deviation_pct == pytest.approx(100 * deviation, abs=0.01)
    assert (result.deviation_pct > limit) == (100 * deviation > limit)


# worst end

@pytest.mark.parametrize("c2, c3, low, high", [
    (0.2, -2.0, 0.90, 0.98),
    (-0.2, -2.0, 0.98, 0.90),
    (0.5, 0.5, 0.915, 1.115),
], ids=["low_worse", "high_worse", "high_above"])
def test_worst_end(tmp_path, c2, c3, low, high):
    # I = g0 (w + c2 w^2 + c3 w^3), so G_m(+-0.1) / g0 = 1 +- 0.2 c2 + 0.03 c3
    weight = np.round(np.arange(-0.15, 0.1525, 0.005), 6)
    current = 20e-9 * (weight + c2 * weight ** 2 + c3 * weight ** 3)
    result = gm_file(write_sweep(tmp_path / "sweep.txt", weight, current))

    assert result.ratio_low == pytest.approx(low, abs=1e-6)
    assert result.ratio_high == pytest.approx(high, abs=1e-6)
    assert result.deviation_pct == pytest.approx(100 * max(abs(low - 1), abs(high - 1)), abs=1e-4)


# inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("gm_garbled.txt", "not a number"),
    ("gm_short.txt", "at least"),
    ("gm_narrow.txt", "must reach"),
    ("gm_absent.txt", "No such file"),
])
def test_bad_case(name, message):
    with pytest.raises(MeasureError, match=message) as refused:
        gm_file(CASES / name)
    assert name in str(refused.value)


def edit_tanh(path, edit):
    lines = (CASES / "gm_tanh.txt").read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def drop_field(lines):
    return lines[:30] + [lines[30].rsplit(None, 1)[0]] + lines[31:]


def put_nan(lines):
    fields = lines[30].split()
    return lines[:30] + [" ".join(fields[:2] + ["nan"] + fields[3:])] + lines[31:]


def swap_rows(lines):
    return lines[:30] + [lines[31], lines[30]] + lines[32:]


def swap_names(lines):
    names = {"isum_p": "isum_n", "isum_n": "isum_p"}
    return [" ".join(names.get(name, name) for name in lines[0].split())] + lines[1:]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "empty"),
    (lambda lines: lines[1:], "no column"),
    (drop_field, "fields"),
    (put_nan, "non-finite"),
    (swap_rows, "not rising"),
    (swap_names, "must be positive"),
], ids=["empty", "headerless", "short_line", "nan", "unsorted", "swapped"])
def test_bad_edit(tmp_path, edit, message):
    with pytest.raises(MeasureError, match=message):
        gm_file(edit_tanh(tmp_path / "sweep.txt", edit))


def test_sparse_window(tmp_path):
    grid = np.round(np.arange(-0.15, 0.1525, 0.005), 6)
    weight = grid[(np.abs(grid) > 0.01) | (grid == 0)]
    with pytest.raises(MeasureError, match="1 points within 10 mV of 0 mV"):
        gm_file(write_sweep(tmp_path / "sweep.txt", weight, 5e-9 * np.tanh(weight / 0.3)))


GRID = np.round(np.arange(-0.15, 0.1525, 0.005), 6)


@pytest.mark.parametrize("dropped, centre", [(0.005, "0"), (-0.095, "-100"), (0.11, "100")])
def test_window_one_point_short(tmp_path, dropped, centre):
    # the 5 mV grid puts exactly FIT_POINTS points in every window
    assert np.sum(np.abs(GRID) <= WINDOW) == FIT_POINTS
    gm_file(write_sweep(tmp_path / "full.txt", GRID, 5e-9 * np.tanh(GRID / 0.3)))

    weight = GRID[GRID != dropped]
    with pytest.raises(MeasureError, match=f"{FIT_POINTS - 1} points within 10 mV of {centre} mV, "
                                           f"{FIT_POINTS} are needed"):
        gm_file(write_sweep(tmp_path / "sweep.txt", weight, 5e-9 * np.tanh(weight / 0.3)))


@pytest.mark.parametrize("shift, kept", [(0.5e-6, True), (2e-6, False)], ids=["inside", "past"])
def test_window_edge_slack(tmp_path, shift, kept):
    weight = GRID.copy()
    weight[np.isclose(weight, 0.01)] += shift
    sweep = write_sweep(tmp_path / "sweep.txt", weight, 20e-9 * weight)
    if kept:
        assert gm_file(sweep).g_zero == pytest.approx(20e-9, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="4 points within 10 mV of 0 mV"):
            gm_file(sweep)


def three_windows():
    """The points of the three fit windows and no others."""
    return np.round([centre + step * 0.005 for centre in (-0.1, 0.0, 0.1) for step in range(-2, 3)], 6)


@pytest.mark.parametrize("weight, message", [
    (three_windows(), None),
    (three_windows()[1:], "the sweep has 14 points, at least 15"),
], ids=["fifteen", "fourteen"])
def test_sweep_point_count(tmp_path, weight, message):
    sweep = write_sweep(tmp_path / "sweep.txt", weight, 20e-9 * weight)
    if message:
        with pytest.raises(MeasureError, match=message):
            gm_file(sweep)
    else:
        assert gm_file(sweep).deviation_pct == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("low, high, refused", [
    (-0.11, 0.11, False),
    (-0.11, 0.1099995, False),
    (-0.11, 0.109998, True),
    (-0.109998, 0.11, True),
    (-0.11, 0.108, True),
], ids=["both_reached", "high_inside_slack", "high_past_slack", "low_past_slack", "high_short"])
def test_sweep_reach(tmp_path, low, high, refused):
    weight = np.concatenate([[low], GRID[(GRID > low) & (GRID < high)], [high]])
    sweep = write_sweep(tmp_path / "sweep.txt", weight, 20e-9 * weight)
    if refused:
        with pytest.raises(MeasureError, match="it must reach -110 mV and \\+110 mV"):
            gm_file(sweep)
    else:
        assert gm_file(sweep).g_zero == pytest.approx(20e-9, rel=1e-6)


def test_flat_sweep(tmp_path):
    # no slope at all must not pass as a G_m of zero
    with pytest.raises(MeasureError, match="G_m at 0 mV is 0 nS, it must be positive"):
        gm_file(write_sweep(tmp_path / "sweep.txt", GRID, np.zeros_like(GRID)))


# command line

def test_cli_prints_deviation(capsys):
    assert main(["gm", str(CASES / "gm_tanh.txt")]) == 0
    assert "deviation_pct = 21.35" in capsys.readouterr().out


def test_cli_exit_status():
    done = subprocess.run([sys.executable, "-m", "pleqo.measure", "gm", str(CASES / "gm_garbled.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "deviation_pct" not in done.stdout


# bench sweeps

SWEEPS = ["gm.sp", "gm_doublet.sp"]


@pytest.mark.parametrize("deck", SWEEPS)
def test_bench_sweep_reaches_fit_windows(deck):
    found = cards(deck)
    _, control = deck_lines(deck)
    (sweep,) = [line.split() for line in control if line.startswith("dc ")]
    start, stop, step = (spice_number(field) for field in sweep[2:5])

    assert found[sweep[1]][:2] == ["w", "0"]
    assert found["ewp"][2:] == ["w", "0", "0.5"] and found["ewn"][2:] == ["w", "0", "-0.5"]
    assert start <= -(sizing.WEIGHT + WINDOW) and stop >= sizing.WEIGHT + WINDOW
    assert 2 * WINDOW / step + 1 >= FIT_POINTS


# against ngspice's own derivative

def against_ngspice(tmp_path, deck, cell):
    """The bench's sweep at tt on the schematic cell, measured here and by deriv() in the same run."""
    bench = (ROOT / "benches" / deck).read_text().splitlines()
    netlist = schematics(deck, cell)
    check = [
        "let g = deriv(i(vsum_n) - i(vsum_p))",
        "meas dc g_low find g at=-0.1",
        "meas dc g_zero find g at=0",
        "meas dc g_high find g at=0.1",
    ]
    end = bench.index(".endc")
    lines = [bench[0], ".lib cornerMOSlv.lib mos_tt", ".param vdd=1.2", netlist] + bench[1:end] + check + bench[end:]
    text = spice.run("\n".join(lines) + "\n", tmp_path, name="gm", keep=True)

    found = spice.values(text, ["g_low", "g_zero", "g_high"])
    reference = 100 * max(abs(found["g_low"] / found["g_zero"] - 1), abs(found["g_high"] / found["g_zero"] - 1))
    (sweep,) = tmp_path.glob("gm_*/gm_sweep.txt")
    result = gm_file(sweep)

    assert result.g_zero == pytest.approx(found["g_zero"], rel=0.01)
    assert result.deviation_pct == pytest.approx(reference, abs=0.02)


@pytest.mark.parametrize("deck", SWEEPS)
def test_bench_against_ngspice(tmp_path, deck):
    against_ngspice(tmp_path, deck, BENCHES[deck])
