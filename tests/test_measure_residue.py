import contextlib
import io
import re
import subprocess
import sys

import numpy as np
import pytest

from pleqo.measure.common import MeasureError
from pleqo.measure.residue import (CAPACITANCE, DISCHARGE, HISTORY, PEDESTAL, PEDESTAL_PERIODS, PERIOD,
                                   RESIDUE_CAPACITANCE_FILE, RESIDUE_STEADY_FILE, RESIDUE_TRAN_FILE, VECTORS, VREF,
                                   VRESET, Conversion, Residue,
                                   ideal_count, print_residue, residue_folder)

from test_measure import ROOT, deck_lines, drop_column, figures_of, replace_field, spice_number

# volts on out per count of the discharge
COUNT_VOLTS = DISCHARGE * PERIOD / CAPACITANCE
HIGH = 1.2

# short chain in T_u: reset to 4, integrate to 44, discharge until the next reset at 100, 1 ns edges
LENGTH = 100
RESET = 4
WINDOW = 40
STEP = 3
EDGE = 0.02
IDEALS = (12.4, 47.6, 47.6, 30.3, 12.4)

# (rows, chopped, T_u) of each conversion's steady states, with 2 pA left when the rows are off
STATES = ((1, 0, 20), (1, 1, 12), (0, 1, 8))
RESIDUAL = 2e-12


def ramp(at, before, after):
    return [(at - EDGE / 2, before), (at + EDGE / 2, after)]


def steady_lines(ideals):
    lines = ["vdd index rows chopped window held steady"]
    for index, ideal in enumerate(ideals):
        charge = (ideal * DISCHARGE * PERIOD - PEDESTAL * PEDESTAL_PERIODS * PERIOD
                  - CAPACITANCE * (VRESET - VREF))
        periods_on = sum(periods for rows, _, periods in STATES if rows)
        periods_off = WINDOW - periods_on
        current = (charge / PERIOD - RESIDUAL * periods_off) / periods_on
        for rows, chopped, periods in STATES:
            values = (HIGH, index, rows, chopped, periods, VRESET, current if rows else RESIDUAL)
            lines.append(" ".join(f"{value:.12e}" for value in values))
    return lines


def capacitance_lines(count, capacitance=CAPACITANCE):
    lines = ["frequency index held capacitance capacitance"]
    lines += [" ".join(f"{value:.12e}" for value in (1e3, index, VRESET, capacitance, 0.0)) for index in range(count)]
    return lines


def residue_run(folder, crossings, ideals=None, floors=None, glitches=()):
    """Both residue files of len(crossings) conversions, out crossing vref that many counts after dis rises.

    The discharge stops at floors (default 10 mV below vref). glitches are extra dis pulses (rise, fall)
    in T_u. The steady states give ideals, by default the crossings themselves.
    """
    count = len(crossings)
    floors = floors or [VREF - 0.01] * count
    rst = [(0.0, HIGH)]
    dis = [(0.0, 0.0)]
    out = [(0.0, VRESET)]
    for index, (crossing, floor) in enumerate(zip(crossings, floors)):
        start = index * LENGTH + RESET
        edge = start + WINDOW
        end = (index + 1) * LENGTH
        top = VREF + crossing * COUNT_VOLTS
        held = min(top, floor)
        rst += ramp(start, HIGH, 0.0)
        dis += ramp(edge, 0.0, HIGH)
        out += [(start, VRESET), (edge, top)]
        if held < top:
            out.append((edge + (top - held) / COUNT_VOLTS, held))
        if index + 1 < count:
            rst += ramp(end, 0.0, HIGH)
            dis += ramp(end + 1, HIGH, 0.0)
            out += [(end, held), (end + 0.5, VRESET)]
    for rise, fall in glitches:
        dis += ramp(rise, 0.0, HIGH) + ramp(fall, HIGH, 0.0)
    dis.sort()

    # samples on a coarse grid plus every corner, rounded to 1 ps so that no two print alike
    corners = [instant for wave in (rst, dis, out) for instant, _ in wave]
    ticks = PERIOD / 1e-12
    time = np.unique(np.round(np.concatenate([np.arange(0.0, count * LENGTH + STEP, STEP), corners]) * ticks))
    time = time[time <= count * LENGTH * ticks] / ticks
    waves = [np.interp(time, [instant for instant, _ in wave], [level for _, level in wave]) for wave in (out, dis, rst)]

    rows = zip(time * PERIOD, *waves, np.zeros(time.size))
    lines = ["time out dis rst isub"] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / RESIDUE_TRAN_FILE).write_text("\n".join(lines) + "\n")
    (folder / RESIDUE_STEADY_FILE).write_text("\n".join(steady_lines(ideals or crossings)) + "\n")
    (folder / RESIDUE_CAPACITANCE_FILE).write_text("\n".join(capacitance_lines(count)) + "\n")
    return folder


def edit_file(path, edit):
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")


def short_row(row):
    return lambda lines: lines[:row] + [" ".join(lines[row].split()[:-1])] + lines[row + 1:]


def residue_figures(folder):
    with contextlib.redirect_stdout(io.StringIO()) as text:
        print_residue(residue_folder(folder))
    return {name: float(value) for name, value in (line.split(" = ") for line in text.getvalue().splitlines())}


def shifted(residues):
    return [ideal + residue for ideal, residue in zip(IDEALS, residues)]


# counting

def test_residue_count_at_a_clock_edge(tmp_path):
    crossings = (12.4, 36.98, 37.02, 30.3, 12.4)
    figures = figures_of("residue", residue_run(tmp_path, crossings))
    assert figures["count_2"] - figures["count_1"] == 1
    assert [figures[f"count_{index}"] for index in range(5)] == [12, 36, 37, 30, 12]
    for index in (1, 2):
        assert figures[f"crossing_{index}"] == pytest.approx(37, abs=0.05)
        assert figures[f"crossing_{index}"] == pytest.approx(crossings[index], abs=1e-4)
    assert figures["error_counts"] == pytest.approx(0, abs=1e-4)


def test_residue_ideal_of_zero_charge():
    # pedestal of 128 counts plus 20 mV of reset level over vref
    assert ideal_count(0.0) == pytest.approx(128 + 634e-15 * 0.02 / (28.3e-9 * 50e-9))
    assert ideal_count(0.0) == pytest.approx(136.961, abs=1e-3)


def test_residue_capacitance_on_out(tmp_path):
    """20 fF on out besides C_int raise every ideal count by 20 fF x 20 mV / (28.3 nA x 50 ns), 0.283 count."""
    residue_run(tmp_path, [12.4, 47.6, 47.6, 30.3, 12.4])
    plain = residue_folder(tmp_path)
    (tmp_path / RESIDUE_CAPACITANCE_FILE).write_text("\n".join(capacitance_lines(5, CAPACITANCE + 20e-15)) + "\n")
    loaded = residue_folder(tmp_path)
    for before, after in zip(plain.conversions, loaded.conversions):
        assert after.ideal - before.ideal == pytest.approx(0.2827, abs=1e-4)
        assert after.crossing == before.crossing


@pytest.mark.parametrize("lines, message", [
    (None, "No such file"),
    (lambda: capacitance_lines(5, CAPACITANCE - 1e-15), "not from C_int"),
    (lambda: capacitance_lines(5, 2.01 * CAPACITANCE), "not from C_int"),
    (lambda: capacitance_lines(4), "0 capacitances of conversion 4"),
    (lambda: capacitance_lines(5) + capacitance_lines(5)[1:2], "2 capacitances of conversion 0"),
    (lambda: [line.replace("capacitance capacitance", "load load") for line in capacitance_lines(5)], "no column"),
], ids=["missing", "below_cint", "past_twice", "short", "repeated", "garbled"])
def test_residue_bad_capacitance(tmp_path, lines, message):
    residue_run(tmp_path, [12.4, 47.6, 47.6, 30.3, 12.4])
    path = tmp_path / RESIDUE_CAPACITANCE_FILE
    if lines is None:
        path.unlink()
    else:
        path.write_text("\n".join(lines()) + "\n")
    with pytest.raises(MeasureError, match=message):
        residue_folder(tmp_path)


@pytest.mark.parametrize("conversion", [3, 4], ids=["until_reset", "until_run_end"])
def test_residue_no_crossing(tmp_path, conversion):
    floors = [VREF - 0.01] * 5
    floors[conversion] = VREF + 0.005
    with pytest.raises(MeasureError, match="out does not fall through vref"):
        residue_folder(residue_run(tmp_path, IDEALS, floors=floors))


@pytest.mark.parametrize("crossing", [0.0, -0.5], ids=["at_vref", "below_vref"])
def test_residue_low_when_dis_rises(tmp_path, crossing):
    crossings = (12.4, 47.6, crossing, 30.3, 12.4)
    with pytest.raises(MeasureError, match=re.escape("not above vref (300 mV)")):
        residue_folder(residue_run(tmp_path, crossings))


# broken runs

def test_residue_missing_and_garbled(tmp_path):
    cases = {
        "no_tran": (RESIDUE_TRAN_FILE, None, "No such file"),
        "no_steady": (RESIDUE_STEADY_FILE, None, "No such file"),
        "not_a_number": (RESIDUE_TRAN_FILE, replace_field(40, 1, "0.3x"), "not a number"),
        "short_row": (RESIDUE_STEADY_FILE, short_row(5), "6 fields where the header has 7"),
        "no_dis": (RESIDUE_TRAN_FILE, drop_column("dis"), "no column dis"),
        "no_window": (RESIDUE_STEADY_FILE, drop_column("window"), "no column window"),
    }
    folders = {}
    for case, (name, edit, message) in cases.items():
        folder = tmp_path / case
        folder.mkdir()
        residue_run(folder, IDEALS)
        if edit:
            edit_file(folder / name, edit)
        else:
            (folder / name).unlink()
        with pytest.raises(MeasureError, match=message):
            residue_folder(folder)
        folders[case] = folder

    # the commands run side by side because each one spends most of a second on imports
    runs = {case: subprocess.Popen([sys.executable, "-m", "pleqo.measure", "residue", str(folder)], cwd=ROOT,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for case, folder in folders.items()}
    for case, run in runs.items():
        stdout, stderr = run.communicate()
        assert run.returncode != 0 and stdout == "", case
        assert cases[case][2] in stderr and "residue" in stderr, case


@pytest.mark.parametrize("options, edit, message", [
    ({"crossings": IDEALS[:4]}, None, "rst falls 4 times, the chain has 5 conversions"),
    ({"crossings": IDEALS + (20.0,)}, None, "rst falls 6 times, the chain has 5 conversions"),
    ({"glitches": ((210, 212),)}, None, "dis rises 2 times in conversion 2"),
    ({}, replace_field(4, 4, "30"), "the states of conversion 1 last 50 T_u, its window in the run 40 T_u"),
    ({}, replace_field(5, 3, "0"), "conversion 1 has a state of rows and chop twice"),
    ({}, replace_field(7, 2, "2"), "rows is 2 at row 7, not 0 or 1"),
    ({}, replace_field(9, 3, "0.5"), "chopped is 0.5 at row 9, not 0 or 1"),
    ({}, lambda lines: lines[:10] + lines[13:], "no steady state of conversion 3"),
    ({}, replace_field(13, 1, "5"), "conversion 5 at row 13 is not one of 0 to 4"),
], ids=["four_conversions", "six_conversions", "dis_twice", "windows_long", "state_twice", "rows_two",
        "chopped_half", "no_steady_rows", "index_past_chain"])
def test_residue_bad_run(tmp_path, options, edit, message):
    folder = residue_run(tmp_path, **{"crossings": IDEALS, **options})
    if edit:
        edit_file(folder / RESIDUE_STEADY_FILE, edit)
    with pytest.raises(MeasureError, match=re.escape(message)):
        residue_folder(folder)


# the figures

# the own row allows 0.5 counts
@pytest.mark.parametrize("residue", [0.51, 0.49, -0.51, -0.49], ids=["past", "inside", "past_low", "inside_low"])
def test_residue_near_limit(tmp_path, residue):
    figures = residue_figures(residue_run(tmp_path, shifted((0, 0, 0, residue, 0)), IDEALS))
    assert figures["error_counts"] == pytest.approx(abs(residue), abs=1e-4)
    assert (figures["error_counts"] > 0.5) == (abs(residue) > 0.5)
    assert figures["worst_signed"] == pytest.approx(residue, abs=1e-4)
    assert figures["worst_conversion"] == 3
    assert figures["crossing_3"] == pytest.approx(IDEALS[3] + residue, abs=1e-4)
    assert figures["ideal_3"] == pytest.approx(IDEALS[3], abs=1e-4)


@pytest.mark.parametrize("residues, worst", [
    ((0.4, -0.3, 0.1, -0.2, 0.05), 0),
    ((-0.4, 0.3, -0.1, 0.2, -0.05), 0),
    ((0.3, -0.1, 0.2, 0.25, -0.35), 4),
    ((-0.3, 0.1, -0.2, -0.25, 0.35), 4),
], ids=["first_high", "first_low", "last_low", "last_high"])
def test_residue_worst(tmp_path, residues, worst):
    result = residue_folder(residue_run(tmp_path, shifted(residues), IDEALS))
    assert [conversion.residue for conversion in result.conversions] == pytest.approx(residues, abs=1e-6)
    assert result.worst.index == worst


@pytest.mark.parametrize("residues, worst", [
    ((0.125, 0.25, -0.125, -0.25, 0.0), 1),
    ((0.125, -0.25, -0.125, 0.25, 0.0), 1),
    ((0.0, 0.0, 0.0, 0.0, 0.0), 0),
], ids=["high_first", "low_first", "all_zero"])
def test_residue_tie_picks_earlier(residues, worst):
    # binary fractions, so that the magnitudes tie exactly
    result = Residue(tuple(Conversion(index, 40, 40.0 + residue, 40.0) for index, residue in enumerate(residues)))
    assert result.worst.index == worst


# the own row allows 0.25 counts
@pytest.mark.parametrize("first, second", [(0.13, -0.13), (-0.13, 0.13), (0.12, -0.12), (-0.12, 0.12)],
                         ids=["past_falling", "past_rising", "inside_falling", "inside_rising"])
def test_residue_history(tmp_path, first, second):
    figures = residue_figures(residue_run(tmp_path, shifted((0, first, second, 0, 0)), IDEALS))
    assert figures["crossing_1"] - figures["crossing_2"] == pytest.approx(first - second, abs=2e-4)
    assert figures["history_counts"] == pytest.approx(abs(first - second), abs=1e-4)
    assert (figures["history_counts"] > 0.25) == (abs(first - second) > 0.25)


# the testbench

def test_residue_deck_matches():
    netlist, control = deck_lines("residue.sp")
    (line,) = [line for line in netlist if line.lower().startswith(".param ")]
    values = {name: spice_number(value) for name, value in (field.split("=") for field in line.split()[1:])}
    expected = {"tu": PERIOD, "cint": CAPACITANCE, "idis": DISCHARGE, "iped": PEDESTAL, "vreset": VRESET,
                "vref": VREF}
    assert {name: values[name] for name in expected} == pytest.approx(expected)

    (signs,) = [line.split()[3:] for line in control if line.startswith("compose signs values")]
    assert tuple(int(sign.strip("()")) for sign in signs) == VECTORS
    assert [VECTORS[index] for index in HISTORY] == [1, 1]


# stored run of the first subtractor layout at tt

# extracted on the switched output node so of that layout
SWITCHED_CAPACITANCE = 214.65e-15


def test_residue_first_layout():
    result = residue_folder(ROOT / "tests" / "cases" / "residue_first")
    share = SWITCHED_CAPACITANCE / (CAPACITANCE + SWITCHED_CAPACITANCE)
    offset = CAPACITANCE * (VRESET - VREF) / (DISCHARGE * PERIOD)

    # so takes its share of every charge reaching out after the reset and leaves with it when dis rises.
    # Conversion 4 is left out because it reads +12.9 counts, the layout remembering earlier conversions.
    for conversion in result.conversions[:4]:
        predicted = -share * (conversion.ideal - offset)
        assert 0.5 < conversion.residue / predicted < 2, (conversion.index, conversion.residue, predicted)
