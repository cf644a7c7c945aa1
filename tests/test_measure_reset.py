import re
import subprocess
import sys

import numpy as np
import pytest

from pleqo import sizing
from pleqo.measure.common import MeasureError
from pleqo.measure.reset import RESET_CYCLE_FILE, RESET_HOLD_FILE, VRESET_SPREAD, reset_folder

from test_measure import ROOT, drop_column, figures_of, replace_field

COUNT = sizing.count_charge() / sizing.INTEGRATION_CAPACITANCE
VRESET = 0.32
RST_HIGH = 1.2
RST_PULSE = ((0.0, 0.0), (95e-9, 0.0), (105e-9, RST_HIGH), (895e-9, RST_HIGH), (905e-9, 0.0))
RST_LOW = ((0.0, 0.0),)


def rst_falling_at(instant, width=10e-9):
    return ((0.0, 0.0), (95e-9, 0.0), (105e-9, RST_HIGH), (instant - width / 2, RST_HIGH), (instant + width / 2, 0.0))


def wave(time, corners):
    return np.interp(time, [instant for instant, _ in corners], [level for _, level in corners])


def write_reset(path, time, out, vreset, rst):
    names = ("time", "out", "vreset", "rst", "vdd")
    rows = zip(time, out, vreset, rst, np.full(time.size, RST_HIGH))
    lines = [" ".join(names)] + [" ".join(f"{value:.17e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def reset_run(folder, settle=0.0, injection=0.0, drift_cycle=0.0, drift_hold=0.0, end=30e-6,
              rst_cycle=RST_PULSE, rst_hold=RST_LOW, spread=0.0, reset_level=VRESET):
    """Both reset files sampled every 10 ns, errors in volts.

    In the cycle out settles to vreset + settle, steps by injection as rst falls at 900 ns and drifts by
    drift_cycle from 1.1 us to the end. In the hold out drifts by drift_hold from 0.9 V.
    """
    time = np.linspace(0.0, end, round(end / 10e-9) + 1)
    vreset = wave(time, ((0.0, reset_level), (end, reset_level + spread)))
    level = reset_level + settle
    opened = level + injection
    out = wave(time, ((0.0, 0.9), (100e-9, 0.9), (500e-9, level), (900e-9, level), (910e-9, opened),
                      (1.1e-6, opened), (end, opened + drift_cycle)))
    write_reset(folder / RESET_CYCLE_FILE, time, out, vreset, wave(time, rst_cycle))
    out = wave(time, ((0.0, 0.9), (end, 0.9 + drift_hold)))
    write_reset(folder / RESET_HOLD_FILE, time, out, vreset, wave(time, rst_hold))
    return folder


def edit_reset(folder, name, edit):
    path = folder / name
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    return folder


def test_reset_exact(tmp_path):
    figures = figures_of("reset", reset_run(tmp_path))
    assert figures["reset_counts"] == pytest.approx(0, abs=1e-6)
    assert figures["leakage_worst"] == 0


def test_reset_one_count_each(tmp_path):
    figures = figures_of("reset", reset_run(tmp_path, COUNT, -COUNT, COUNT, -2 * COUNT))
    assert figures["settle_counts"] == pytest.approx(1, abs=1e-4)
    assert figures["injection_counts"] == pytest.approx(1, abs=1e-4)
    assert figures["leakage_cycle_counts"] == pytest.approx(1, abs=1e-4)
    assert figures["leakage_hold_counts"] == pytest.approx(2, abs=1e-4)
    assert figures["reset_counts"] == pytest.approx(4, abs=1e-4)


# the own row allows 0.25 counts
@pytest.mark.parametrize("total", [0.251, 0.249], ids=["past", "inside"])
def test_reset_near_limit(tmp_path, total):
    figures = figures_of("reset", reset_run(tmp_path, settle=-0.1 * COUNT, injection=0.1 * COUNT,
                                            drift_hold=(total - 0.2) * COUNT))
    assert figures["reset_counts"] == pytest.approx(total, abs=1e-4)
    assert (figures["reset_counts"] > 0.25) == (total > 0.25)
    assert figures["settle_counts"] == pytest.approx(0.1, abs=1e-4)


TIE_VOLTS = 2.0 ** -13


@pytest.mark.parametrize("drift_cycle, drift_hold, worst", [
    (0.08 * COUNT, -0.05 * COUNT, 0),
    (-0.05 * COUNT, 0.08 * COUNT, 1),
    (TIE_VOLTS, -TIE_VOLTS, 0),
    (-TIE_VOLTS, TIE_VOLTS, 0),
], ids=["cycle", "hold", "tie", "tie_reversed"])
def test_reset_leakage_worst(tmp_path, drift_cycle, drift_hold, worst):
    result = reset_folder(reset_run(tmp_path, drift_cycle=drift_cycle, drift_hold=drift_hold))
    assert result.leakage_cycle == pytest.approx(drift_cycle, abs=1e-12)
    assert result.leakage_hold == pytest.approx(drift_hold, abs=1e-12)
    assert result.leakage_worst == worst
    assert result.leakage == pytest.approx((drift_cycle, drift_hold)[worst], abs=1e-12)
    assert result.reset_counts == pytest.approx(max(abs(drift_cycle), abs(drift_hold)) / COUNT)


@pytest.mark.parametrize("injection", [0.12, -0.12])
def test_reset_injection_sign(tmp_path, injection):
    figures = figures_of("reset", reset_run(tmp_path, settle=0.03 * COUNT, injection=injection * COUNT))
    assert figures["injection_counts"] == pytest.approx(0.12, abs=1e-4)
    assert figures["injection_signed_counts"] == pytest.approx(injection, abs=1e-4)
    assert figures["reset_counts"] == pytest.approx(0.15, abs=1e-4)


def test_reset_settle_reads_vreset_at_the_fall(tmp_path):
    folder = reset_run(tmp_path, settle=0.1 * COUNT, spread=0.6e-3)
    edit_reset(folder, RESET_CYCLE_FILE, replace_field(1, 2, f"{VRESET - 0.3e-3:.17e}"))

    # rst falls through 600 mV at 900 ns, so the last point before the fall is at 890 ns
    assert reset_folder(folder).settle == pytest.approx(0.1 * COUNT - 0.6e-3 * 890e-9 / 30e-6, abs=1e-9)


@pytest.mark.parametrize("rst_cycle, rst_hold, message", [
    (RST_PULSE[:3], RST_LOW, "rising 1 and falling 0 times"),
    (RST_PULSE + ((2e-6, 0.0), (2.01e-6, RST_HIGH), (2.5e-6, RST_HIGH), (2.51e-6, 0.0)), RST_LOW,
     "rising 2 and falling 2 times"),
    (((0.0, RST_HIGH), (895e-9, RST_HIGH), (905e-9, 0.0)), RST_LOW, "starts high"),
    (RST_LOW, RST_LOW, "rst never rises"),
    (RST_PULSE, RST_PULSE, "reset_hold.txt: rst is above 600 mV at 0.11 us, the switch must stay open"),
    (RST_PULSE, ((0.0, 0.0), (10e-6, 0.0), (10.01e-6, 0.61), (10.02e-6, 0.0)), "rst is above 600 mV at 10.01 us"),
], ids=["never_falls", "twice", "starts_high", "never_rises", "hold_pulse", "hold_bump_past"])
def test_reset_bad_rst(tmp_path, rst_cycle, rst_hold, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        reset_folder(reset_run(tmp_path, rst_cycle=rst_cycle, rst_hold=rst_hold))


def thin(rows):
    """Keeps the header and that many rows spread over the run."""
    return lambda lines: lines[:1] + lines[1::3000 // (rows - 1)][:rows]


@pytest.mark.parametrize("options, edit, message", [
    ({"end": 28.99e-6}, None, "the run covers 28.99 us, at least 29 us"),
    ({"rst_cycle": rst_falling_at(29.91e-6)}, None, "rst falls at 29.91 us and the data ends at 30 us"),
    # a 100 ns fall is straight between samples, so the crossing is read back where it was placed
    ({"rst_cycle": rst_falling_at(29.9005e-6, 100e-9)}, None, "rst falls at 29.9005 us and the data ends at 30 us"),
    ({"spread": 1.001e-3}, None, "vreset moves by 1.001 mV"),
    ({}, (RESET_CYCLE_FILE, lambda lines: lines[:50] + [lines[49]] + lines[50:]),
     "the time is not rising at point 50"),
    ({}, (RESET_HOLD_FILE, thin(9)), "9 time points, at least 10"),
], ids=["short_run", "fall_near_end", "fall_just_past", "vreset_moves", "time_repeated", "nine_points"])
def test_reset_bad_run(tmp_path, options, edit, message):
    folder = reset_run(tmp_path, **options)
    if edit:
        edit_reset(folder, *edit)
    with pytest.raises(MeasureError, match=re.escape(message)):
        reset_folder(folder)


@pytest.mark.parametrize("options, edit", [
    ({"end": 29e-6}, None),
    ({"rst_cycle": rst_falling_at(29.89e-6)}, None),
    ({"rst_cycle": rst_falling_at(29.8995e-6, 100e-9)}, None),
    ({"spread": 0.999e-3}, None),
    # no two levels near 0.32 V differ by exactly VRESET_SPREAD in binary, so vreset runs from 1 mV to 2 mV
    ({"spread": VRESET_SPREAD, "reset_level": VRESET_SPREAD}, None),
    ({"rst_hold": ((0.0, 0.0), (10e-6, 0.0), (10.01e-6, 0.59), (10.02e-6, 0.0))}, None),
    ({}, (RESET_HOLD_FILE, thin(10))),
], ids=["run_29us", "fall_inside", "fall_just_inside", "vreset_inside", "vreset_exact", "hold_bump", "ten_points"])
def test_reset_just_inside(tmp_path, options, edit):
    folder = reset_run(tmp_path, drift_hold=0.1 * COUNT, **options)
    if edit:
        edit_reset(folder, *edit)
    assert reset_folder(folder).leakage_hold == pytest.approx(0.1 * COUNT, rel=0.01)


def test_reset_missing_and_garbled(tmp_path):
    folders = [tmp_path / name for name in ("absent", "garbled", "headless")]
    for folder in folders:
        folder.mkdir()
        reset_run(folder)
    (folders[0] / RESET_HOLD_FILE).unlink()
    edit_reset(folders[1], RESET_CYCLE_FILE, replace_field(40, 1, "0.3x"))
    edit_reset(folders[2], RESET_HOLD_FILE, drop_column("vreset"))

    for folder, message in zip(folders, ["No such file", "not a number", "no column vreset"]):
        with pytest.raises(MeasureError, match=message):
            reset_folder(folder)
    for folder in folders[:2]:
        done = subprocess.run([sys.executable, "-m", "pleqo.measure", "reset", str(folder)], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode == 1 and done.stdout == ""
        assert "reset" in done.stderr
