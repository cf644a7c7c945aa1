import re
import subprocess
import sys

import pytest

from pleqo import sizing
from pleqo.measure.common import MeasureError
from pleqo.measure.subtractor import WINDOW_PERIODS
from pleqo.measure.subtractor import span_pct, subtractor_folder

from test_measure import ROOT, drop_column, figures_of

SUBTRACTOR_HEADER = "v-sweep case out ip in iout chop vsum_p vsum_n"
OUT_LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)

# as the bench drives them: zero weight with 0 to 8 rows, then 8 rows and 1 row at either full weight
ROW_CURRENTS = {case: (case * 3.05e-9, case * 3.05e-9) for case in range(5)}
ROW_CURRENTS.update({5: (18.04e-9, 6.36e-9), 6: (6.36e-9, 18.04e-9), 7: (2.255e-9, 0.795e-9), 8: (0.795e-9, 2.255e-9)})

# error current of 1 % of the full-scale span
PERCENT = sizing.SPAN * sizing.INTEGRATION_CAPACITANCE / (WINDOW_PERIODS * sizing.COUNT_PERIOD) / 100


def subtractor_run(folder, errors=None, currents=None):
    """Both subtractor files, iout at ip - in plus the error given by (chopped, case, out)."""
    errors = errors or {}
    currents = {**ROW_CURRENTS, **(currents or {})}
    for chopped in (0, 1):
        lines = [SUBTRACTOR_HEADER]
        for case, (current_p, current_n) in currents.items():
            for out in OUT_LEVELS:
                iout = current_p - current_n + errors.get((chopped, case, out), 0.0)
                values = [out, case, out, current_p, current_n, iout, 1.2 * chopped, 0.6, 0.6]
                lines.append(" ".join(f"{value:.10e}" for value in values))
        (folder / f"subtractor_{chopped}.txt").write_text("\n".join(lines) + "\n")
    return folder


def edit_points(path, change):
    """Rewrites every point of a subtractor file with change(point by column name), dropping it on None."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [lines[0]]
    for line in lines[1:]:
        point = change(dict(zip(names, (float(field) for field in line.split()))))
        if point is not None:
            rows.append(" ".join(f"{point[name]:.10e}" for name in names))
    path.write_text("\n".join(rows) + "\n")
    return path


def at(case, level, /, **values):
    """An edit that sets values at one case and out level."""
    return lambda point: {**point, **values} if (point["case"], point["out"]) == (case, level) else point


def subtractor_figures(folder):
    return figures_of("subtractor", folder)


def test_subtractor_exact(tmp_path):
    figures = subtractor_figures(subtractor_run(tmp_path))
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["wrong_sign"] == 0
    assert figures["chop_pct"] == pytest.approx(0, abs=1e-6)
    assert span_pct(110.07e-12) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("percent", [1.01, 0.99, -1.01])
def test_subtractor_near_limit(tmp_path, percent):
    figures = subtractor_figures(subtractor_run(tmp_path, {(1, 6, 0.8): percent * PERCENT}))
    assert figures["error_pct"] == pytest.approx(abs(percent), abs=1e-4)
    assert (figures["error_pct"] > 1) == (abs(percent) > 1)
    assert figures["error_pa"] == pytest.approx(percent * PERCENT * 1e12, abs=1e-3)
    assert (figures["worst_chopped"], figures["worst_case"], figures["worst_out_mv"]) == (1, 6, 800)


@pytest.mark.parametrize("errors, worst", [
    ({(0, 3, 0.5): 100e-12, (1, 6, 0.8): -150e-12}, (1, 6, 0.8, -150e-12)),
    ({(0, 3, 0.5): -150e-12, (1, 6, 0.8): 100e-12}, (0, 3, 0.5, -150e-12)),
    ({(1, 2, 0.4): 120e-12, (1, 7, 0.9): -90e-12}, (1, 2, 0.4, 120e-12)),
    ({(1, 2, 0.4): -90e-12, (1, 7, 0.9): 120e-12}, (1, 7, 0.9, 120e-12)),
    ({(0, 4, 0.7): -80e-12, (1, 1, 0.3): 80e-12}, (0, 4, 0.7, -80e-12)),
    ({(1, 4, 0.7): 80e-12, (1, 1, 0.3): -80e-12}, (1, 1, 0.3, -80e-12)),
], ids=["chop_high", "chop_low", "earlier_case", "later_case", "tie_chop_low", "tie_earlier_row"])
def test_subtractor_worst_in_both_orders(tmp_path, errors, worst):
    chopped, case, out, error = subtractor_folder(subtractor_run(tmp_path, errors)).worst
    assert (chopped, case) == worst[:2]
    assert out == pytest.approx(worst[2])
    assert error == pytest.approx(worst[3], abs=1e-15)


@pytest.mark.parametrize("errors", [
    {(0, 0, 0.6): -30e-12, (1, 0, 0.3): 50e-12, (1, 3, 0.5): 120e-12},
    {(0, 0, 0.6): 50e-12, (1, 0, 0.3): -30e-12, (0, 3, 0.5): -120e-12},
], ids=["chop_high", "chop_low"])
def test_subtractor_offset_takes_case_zero(tmp_path, errors):
    figures = subtractor_figures(subtractor_run(tmp_path, errors))
    assert figures["offset_pct"] == pytest.approx(span_pct(50e-12), abs=1e-4)
    assert figures["error_pct"] == pytest.approx(span_pct(120e-12), abs=1e-4)
    assert figures["worst_case"] == 3


def swapped_mirror(cases):
    """Errors that turn iout into in - ip with chop high in the given cases."""
    return {(1, case, out): -2 * (ROW_CURRENTS[case][0] - ROW_CURRENTS[case][1])
            for case in cases for out in OUT_LEVELS}


def test_subtractor_counts_wrong_sign(tmp_path):
    result = subtractor_folder(subtractor_run(tmp_path, swapped_mirror(range(9))))
    assert result.wrong_sign == 4 * len(OUT_LEVELS)
    assert span_pct(result.worst[3]) > 100


@pytest.mark.parametrize("currents, count", [((1.5e-9, 0.51e-9), 0), ((1.51e-9, 0.5e-9), 1)], ids=["inside", "past"])
def test_subtractor_wrong_sign_threshold(tmp_path, currents, count):
    error = -2 * (currents[0] - currents[1])
    folder = subtractor_run(tmp_path, {(0, 7, 0.5): error}, currents={7: currents})
    assert subtractor_folder(folder).wrong_sign == count


@pytest.mark.parametrize("errors, change", [
    ({(0, 6, 0.4): 40e-12, (1, 6, 0.4): -60e-12, (0, 2, 0.8): -45e-12, (1, 2, 0.8): 45e-12}, 100e-12),
    ({(0, 6, 0.4): 45e-12, (1, 6, 0.4): -45e-12, (0, 2, 0.8): -40e-12, (1, 2, 0.8): 60e-12}, 100e-12),
], ids=["later_case", "earlier_case"])
def test_subtractor_chop_change(tmp_path, errors, change):
    folder = subtractor_run(tmp_path, errors)
    lines = (folder / "subtractor_1.txt").read_text().splitlines()
    (folder / "subtractor_1.txt").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")

    figures = subtractor_figures(folder)
    assert figures["chop_pct"] == pytest.approx(span_pct(change), abs=1e-4)
    assert figures["error_pct"] == pytest.approx(span_pct(60e-12), abs=1e-4)


def test_subtractor_missing_and_garbled(tmp_path):
    folders = [tmp_path / name for name in ("absent", "garbled", "headless")]
    for folder in folders:
        folder.mkdir()
        subtractor_run(folder)
    (folders[0] / "subtractor_1.txt").unlink()
    with (folders[1] / "subtractor_0.txt").open("a") as handle:
        handle.write("0.5 3 0.5 9.15e-9 x 0 0 0.6 0.6\n")
    path = folders[2] / "subtractor_1.txt"
    path.write_text("\n".join(drop_column("iout")(path.read_text().splitlines())) + "\n")

    for folder, message in zip(folders, ["No such file", "not a number", "no column iout"]):
        with pytest.raises(MeasureError, match=message):
            subtractor_folder(folder)
        done = subprocess.run([sys.executable, "-m", "pleqo.measure", "subtractor", str(folder)], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode == 1 and done.stdout == ""
        assert "subtractor" in done.stderr and message in done.stderr


@pytest.mark.parametrize("chopped, change, message", [
    (1, at(4, 0.9, out=0.9 - 2e-6), "899.998 mV in case 4, it must reach 300 mV and 900 mV"),
    (0, at(2, 0.3, out=0.3 + 2e-6), "300.002 mV to 900 mV in case 2"),
    (0, lambda point: None if point["case"] == 7 else point, "no points for case 7"),
    (1, lambda point: {**point, "case": 9.0} if point["case"] == 8 else point, "case 9 at point 57"),
    (0, at(3, 0.6, case=3 + 2e-6), "case 3 at point 25 is not a whole number"),
    (1, at(0, 0.5, ip=-2e-12), "ip is -2 pA at case 0, out 500 mV"),
    (0, at(0, 0.9, **{"in": -1.5e-12}), "in is -1.5 pA at case 0, out 900 mV"),
    (0, at(1, 0.4, chop=0.1 + 1e-3), "chop is 0.101 V at point 9, the file is for chop low"),
    (1, at(8, 0.9, chop=0.6 - 1e-3), "chop is 0.599 V at point 63, the file is for chop high"),
    (1, lambda point: None if (point["case"], point["out"]) == (2, 0.6) else point, "case 2, out 600 mV"),
    (0, at(2, 0.6, out=0.6 + 2e-6), "case 2, out 600.002 mV"),
    (0, at(0, 0.5, case=-1.0), "case -1 at point 3 is not a whole number from 0 to 8"),
    (1, at(8, 0.6, case=9.0), "case 9 at point 60 is not a whole number from 0 to 8"),
    (0, lambda point: None if point["case"] == 0 else point, "no points for case 0"),
    (1, lambda point: None if point["case"] == 8 else point, "no points for case 8"),
    (1, at(4, 0.9, out=0.9 - 1.1e-6), "899.999 mV in case 4, it must reach 300 mV and 900 mV"),
    (0, at(2, 0.3, out=0.3 + 1.1e-6), "300.001 mV to 900 mV in case 2"),
    (0, at(3, 0.6, case=3 + 1.1e-6), "case 3 at point 25 is not a whole number"),
    (0, at(2, 0.6, out=0.6 + 1.1e-6), "case 2, out 600.001 mV"),
    (1, at(5, 0.7, ip=-1.01e-12), "ip is -1.01 pA at case 5, out 700 mV"),
], ids=["out_low_top", "out_high_bottom", "no_case", "case_nine", "half_case", "negative_ip", "negative_in",
        "chop_high_in_low", "chop_low_in_high", "point_missing", "point_moved", "one_point_below", "one_point_above",
        "no_first_case", "no_last_case", "top_just_past", "bottom_just_past", "case_just_past", "point_just_moved",
        "ip_just_past"])
def test_subtractor_bad_run(tmp_path, chopped, change, message):
    folder = subtractor_run(tmp_path)
    edit_points(folder / f"subtractor_{chopped}.txt", change)
    with pytest.raises(MeasureError, match=re.escape(message)):
        subtractor_folder(folder)


@pytest.mark.parametrize("number", [9, -1])
def test_subtractor_extra_case_in_both_files(tmp_path, number):
    folder = subtractor_run(tmp_path, currents={number: (3.05e-9, 0.0)})
    with pytest.raises(MeasureError, match=f"case {number} at point 64 is not a whole number from 0 to 8"):
        subtractor_folder(folder)


def test_subtractor_point_repeated(tmp_path):
    path = subtractor_run(tmp_path) / "subtractor_1.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[5]]) + "\n")
    with pytest.raises(MeasureError, match="case 0, out 700 mV of .*subtractor_0.txt matches 2 points"):
        subtractor_folder(tmp_path)


def test_subtractor_just_inside(tmp_path):
    folder = subtractor_run(tmp_path, {(1, 6, 0.8): 20e-12})
    for change in (at(4, 0.9, out=0.9 - 0.9e-6), at(3, 0.6, case=3 + 0.9e-6), at(0, 0.5, ip=-0.99e-12),
                   at(1, 0.4, chop=0.1), at(0, 0.3, case=-0.9e-6)):
        edit_points(folder / "subtractor_0.txt", change)
    for change in (at(2, 0.3, out=0.3 + 0.9e-6), at(0, 0.9, **{"in": -0.99e-12}), at(8, 0.9, chop=0.6),
                   at(8, 0.9, case=8 + 0.9e-6)):
        edit_points(folder / "subtractor_1.txt", change)

    result = subtractor_folder(folder)
    assert result.worst[:2] == (1, 6)
    assert result.chop_change == pytest.approx(20e-12, abs=1e-15)
