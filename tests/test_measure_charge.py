import subprocess
import sys
import tomllib

import numpy as np
import pytest

from pleqo import sizing, spice
from pleqo.measure import main
from pleqo.measure.charge import (CHARGE_CODES, CHARGE_COLUMNS, CHARGE_WEIGHTS, CONVERSION_PERIODS, RESET_PERIODS,
                                  STEADY_COLUMNS, STEADY_FILE, WARM_UP_CODE, charge_folder)
from pleqo.measure.charge import WINDOW_PERIODS
from pleqo.measure.common import SLACK, MeasureError

from test_measure import (ROOT, cards, deck_lines, drop_column, pwl_corners, replace_field, schematics, source_on,
                          spice_number)

PERIOD = sizing.COUNT_PERIOD
EDGE = 1e-9
TAIL = 3.32e-9
DIFFERENCES = {100: 1.6e-9, 0: 0.0, -100: -1.6e-9}
SEQUENCE = (WARM_UP_CODE,) + CHARGE_CODES


def charge_limit():
    config = tomllib.loads((ROOT / "signoff" / "column8.toml").read_text())
    return next(row["max"] for row in config["spec"] if row["name"] == "charge_per_code")


def pulse_corners(code, start, shift=0.0):
    """(time, pwm level) corners of one conversion, as the bench's pwl draws them."""
    rise = start + RESET_PERIODS * PERIOD
    fall = rise + code * PERIOD + shift
    return [(start, 0.0), (rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0),
            (rise + WINDOW_PERIODS * PERIOD, 0.0)]


def charge_rows(weight_mv, extra=None, shifts=None, sequence=SEQUENCE):
    """Rows of a charge file for a row whose currents follow pwm exactly, each pulse adding its
    extra (q_p, q_n) charge at the end of its fall."""
    extra = extra or {}
    shifts = shifts or {}
    length = CONVERSION_PERIODS * PERIOD
    corners = []
    steps = {}
    for number, code in enumerate(sequence):
        found = pulse_corners(code, number * length, shifts.get(number, 0.0))
        corners += found
        steps[found[4][0]] = extra.get((weight_mv, code), (0.0, 0.0))
    corners.append((len(sequence) * length, 0.0))

    difference = DIFFERENCES[weight_mv]
    currents = np.array([(TAIL + difference) / 2, (TAIL - difference) / 2])
    rows = []
    charge = np.zeros(3)
    for index, (time, level) in enumerate(corners):
        if index:
            before, previous = corners[index - 1]
            mean = (level + previous) / 2
            charge += (time - before) * np.array([*(mean * currents), (1 - mean) * TAIL])
        charge[:2] += steps.get(time, (0.0, 0.0))
        rows.append([time, weight_mv * 1e-3, 1.2 * level, *charge])
    return rows


def write_table(path, names, rows):
    lines = [" " + " ".join(f"{name:<22}" for name in names)]
    lines += [" ".join(f"{value: .15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_charge_folder(folder, extra=None, shifts=None, differences=None):
    """A run folder of the charge bench, with q_p and q_n from the given extra charge of each pulse."""
    differences = differences or DIFFERENCES
    steady = [[weight_mv * 1e-3, weight_mv * 1e-3, (TAIL + differences[weight_mv]) / 2,
               (TAIL - differences[weight_mv]) / 2] for weight_mv in sorted(differences)]
    write_table(folder / STEADY_FILE, ("v-sweep",) + STEADY_COLUMNS, steady)
    for weight_mv in CHARGE_WEIGHTS:
        write_table(folder / f"charge_{weight_mv}.txt", CHARGE_COLUMNS,
                    charge_rows(weight_mv, extra, (shifts or {}).get(weight_mv)))
    return folder


def every_pulse(extra_p, extra_n):
    return {(weight_mv, code): (extra_p, extra_n) for weight_mv in CHARGE_WEIGHTS for code in SEQUENCE}


def test_charge_exact(tmp_path):
    result = charge_folder(write_charge_folder(tmp_path))

    # 16 T_u of 1.6 nA: 1.28 fC, and no error anywhere
    assert result.charges[100, 16] == pytest.approx(1.28e-15, rel=1e-9)
    assert result.charges[-100, 255] == pytest.approx(-255 * 1.6e-9 * 50e-9, rel=1e-9)
    assert result.error_counts == pytest.approx(0, abs=1e-6)
    assert result.tail == pytest.approx(TAIL, rel=1e-9)


def test_charge_hand_case(tmp_path, capsys):
    # 0.4 fC on sum_p and 0.1 fC on sum_n at every pulse: 0.3 fC, or 0.3 / 1.4 = 0.2143 counts
    folder = write_charge_folder(tmp_path, every_pulse(0.4e-15, 0.1e-15))
    result = charge_folder(folder)

    assert sizing.count_charge() == pytest.approx(1.4e-15)
    assert result.error_counts == pytest.approx(0.3 / 1.4, rel=1e-6)
    assert result.edge_fc == pytest.approx(0.3, rel=1e-6)
    assert result.charges[100, 4] == pytest.approx(4 * 1.6e-9 * 50e-9 + 0.3e-15, rel=1e-9)
    assert result.tail == pytest.approx(TAIL + 0.5e-15 / (592 * 50e-9), rel=1e-9)

    assert main(["charge", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["error_counts"] == "0.2143"
    assert printed["edge_fc"] == "0.3000"
    assert printed["di_pos_na"] == "1.6"
    assert printed["di_neg_na"] == "-1.6"
    assert printed["code1_counts"] == "0.2143"


@pytest.mark.parametrize("positive, negative", [(0.28e-15, 0.14e-15), (0.14e-15, 0.28e-15)],
                         ids=["positive_worse", "negative_worse"])
def test_charge_code_lines_at_positive_weight(tmp_path, capsys, positive, negative):
    # the code lines follow +100 mV, whichever weight errs more
    extra = {(100, 16): (positive, 0.0), (0, 16): (0.07e-15, 0.0), (-100, 16): (0.0, negative)}
    assert main(["charge", str(write_charge_folder(tmp_path, extra))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    assert printed["code16_counts"] == f"{positive / 1.4e-15:.4f}"
    assert printed["code4_counts"] == "0.0000"
    assert printed["worst_weight_mv"] == ("100" if positive > negative else "-100")
    assert printed["error_counts"] == "0.2000"


@pytest.mark.parametrize("weight_mv", [100, -100])
def test_charge_tail_at_zero_weight(tmp_path, weight_mv):
    # 0.5 fC more on both sums in the last conversion at another weight leaves the tail alone
    result = charge_folder(write_charge_folder(tmp_path, {(weight_mv, 255): (0.5e-15, 0.5e-15)}))
    assert result.tail == pytest.approx(TAIL, rel=1e-9)

    result = charge_folder(write_charge_folder(tmp_path, {(0, 255): (0.5e-15, 0.5e-15)}))
    assert result.tail == pytest.approx(TAIL + 1e-15 / (592 * 50e-9), rel=1e-9)


@pytest.mark.parametrize("factor", [1.02, 0.98])
def test_charge_near_limit(tmp_path, factor):
    limit = charge_limit()
    error = factor * limit * sizing.count_charge()
    result = charge_folder(write_charge_folder(tmp_path, {(-100, 2): (error, 0.0)}))

    assert result.error_counts == pytest.approx(factor * limit, rel=1e-6)
    assert (result.error_counts > limit) == (factor > 1)


@pytest.mark.parametrize("extra, worst, counts, edge", [
    ({(100, 1): (0.5e-15, 0.0), (-100, 64): (0.0, 0.7e-15)}, (-100, 64), 0.5, 0.0),
    ({(100, 1): (0.7e-15, 0.0), (-100, 64): (0.0, 0.5e-15)}, (100, 1), 0.5, 0.0),
    ({(0, 4): (0.28e-15, 0.0), (0, 255): (0.42e-15, 0.0)}, (0, 255), 0.3, 0.42),
    ({(0, 4): (0.42e-15, 0.0), (0, 255): (0.28e-15, 0.0)}, (0, 4), 0.3, 0.28),
], ids=["negative_worse", "positive_worse", "long_worse", "short_worse"])
def test_charge_worst(tmp_path, extra, worst, counts, edge):
    result = charge_folder(write_charge_folder(tmp_path, extra))

    assert result.worst == worst
    assert result.error_counts == pytest.approx(counts, rel=1e-6)
    assert result.edge_fc == pytest.approx(edge, abs=1e-9)


def edit_charge_time(path, instant, offset):
    """Moves the time point at instant by offset."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if abs(float(fields[0]) - instant) < 1e-13:
            lines[index] = " ".join([f"{float(fields[0]) + offset: .15e}"] + fields[1:])
            break
    else:
        raise AssertionError(f"no time point at {instant}")
    path.write_text("\n".join(lines) + "\n")


BOUNDARIES = [(4 * 592 + 16) * 50e-9, (4 * 592 + 336) * 50e-9, 592 * 50e-9]
BOUNDARY_IDS = ["window_start", "window_end", "conversion"]


@pytest.mark.parametrize("instant", BOUNDARIES, ids=BOUNDARY_IDS)
@pytest.mark.parametrize("picoseconds", [4, -4])
def test_charge_boundary_within_slack(tmp_path, instant, picoseconds):
    folder = write_charge_folder(tmp_path)
    edit_charge_time(folder / "charge_0.txt", instant, picoseconds * 1e-12)
    assert charge_folder(folder).error_counts == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("instant", BOUNDARIES, ids=BOUNDARY_IDS)
@pytest.mark.parametrize("picoseconds", [6, -6])
def test_charge_boundary_off(tmp_path, instant, picoseconds):
    folder = write_charge_folder(tmp_path)
    edit_charge_time(folder / "charge_100.txt", instant, picoseconds * 1e-12)
    with pytest.raises(MeasureError, match="no time point within 5 ps of"):
        charge_folder(folder)


@pytest.mark.parametrize("picoseconds", [-4, -6])
def test_charge_data_end_slack(tmp_path, picoseconds):
    folder = write_charge_folder(tmp_path)
    edit_charge_time(folder / "charge_-100.txt", 7 * 592 * 50e-9, picoseconds * 1e-12)
    if picoseconds > -5:
        assert charge_folder(folder).error_counts == pytest.approx(0, abs=1e-4)
    else:
        with pytest.raises(MeasureError, match=r"ends at 207.2 us, before conversion 7 \(code 255\)"):
            charge_folder(folder)


@pytest.mark.parametrize("widening", [0.008, -0.008])
def test_charge_pulse_within_slack(tmp_path, widening):
    folder = write_charge_folder(tmp_path, shifts={-100: {3: widening * PERIOD}})

    # a wider pulse at -100 mV sinks more on sum_n
    counts = widening * PERIOD * 1.6e-9 / sizing.count_charge()
    assert charge_folder(folder).error_counts == pytest.approx(abs(counts), rel=1e-6)


@pytest.mark.parametrize("widening, width", [(0.012, "4.012"), (-0.012, "3.988")])
def test_charge_pulse_past_slack(tmp_path, widening, width):
    folder = write_charge_folder(tmp_path, shifts={-100: {3: widening * PERIOD}})
    with pytest.raises(MeasureError, match=f"conversion 4 has a pulse of {width} T_u where code 4"):
        charge_folder(folder)


@pytest.mark.parametrize("name, message", [
    (STEADY_FILE, r"0 operating points at \+100 mV"),
    ("charge_100.txt", r"the weight is 100.002 mV at point 1, \+100 mV is expected"),
])
@pytest.mark.parametrize("offset", [0.5e-6, 2e-6], ids=["inside", "past"])
def test_charge_weight_slack(tmp_path, name, message, offset):
    folder = write_charge_folder(tmp_path)
    path = folder / name
    lines = path.read_text().splitlines()
    column = lines[0].split().index("w")
    rows = [line.split() for line in lines[1:]]
    for fields in rows:
        if abs(float(fields[column]) - 0.1) < 1e-9:
            fields[column] = f"{0.1 + offset:.15e}"
    path.write_text("\n".join([lines[0]] + [" ".join(fields) for fields in rows]) + "\n")

    if offset > SLACK:
        with pytest.raises(MeasureError, match=message):
            charge_folder(folder)
    else:
        assert charge_folder(folder).error_counts == pytest.approx(0, abs=1e-6)


def test_charge_code_missing(tmp_path):
    # code 64 dropped, so every later pulse sits one conversion early
    folder = write_charge_folder(tmp_path)
    sequence = tuple(code for code in SEQUENCE if code != 64) + (255,)
    write_table(folder / "charge_0.txt", CHARGE_COLUMNS, charge_rows(0, sequence=sequence))
    with pytest.raises(MeasureError, match="conversion 6 has a pulse of 255 T_u where code 64"):
        charge_folder(folder)


def test_charge_data_short(tmp_path):
    folder = write_charge_folder(tmp_path)
    rows = charge_rows(100, sequence=SEQUENCE[:-1])
    write_table(folder / "charge_100.txt", CHARGE_COLUMNS, rows)
    with pytest.raises(MeasureError, match=r"ends at 177.6 us, before conversion 7 \(code 255\)"):
        charge_folder(folder)


@pytest.mark.parametrize("differences, message", [
    ({100: -1.6e-9, 0: 0.0, -100: 1.6e-9}, r"-1.6 nA at \+100 mV"),
    ({100: 1.6e-9, 0: 0.0, -100: 1e-15}, "1e-06 nA at -100 mV"),
    ({100: -1e-15, 0: 0.0, -100: -1.6e-9}, r"-1e-06 nA at \+100 mV"),
    ({100: 0.0, 0: 0.0, -100: -1.6e-9}, r"is 0 nA at \+100 mV"),
    ({100: 1.6e-9, 0: 0.0, -100: 0.0}, "is 0 nA at -100 mV"),
], ids=["swapped", "negative_weight", "positive_weight", "zero_positive", "zero_negative"])
def test_charge_wrong_sign(tmp_path, differences, message):
    folder = write_charge_folder(tmp_path, differences=differences)
    with pytest.raises(MeasureError, match=message + ", sum_p must sink more"):
        charge_folder(folder)


def test_charge_sign_at_margin(tmp_path):
    differences = {100: 1e-15, 0: -2e-12, -100: -1e-15}
    folder = write_charge_folder(tmp_path, differences=differences)
    result = charge_folder(folder)
    assert result.differences == pytest.approx(differences, abs=1e-21)


@pytest.mark.parametrize("name, edit, message", [
    ("charge_0.txt", lambda lines: [], "empty"),
    ("charge_0.txt", drop_column("q_dump"), "no column q_dump"),
    ("charge_-100.txt", replace_field(20, 3, "1.2.3e-15"), "not a number"),
    ("charge_100.txt", replace_field(20, 4, "nan"), "non-finite"),
    ("charge_100.txt", replace_field(20, 5, "inf"), "non-finite"),
    ("charge_100.txt", lambda lines: lines[:20] + [lines[20].rsplit(None, 1)[0]] + lines[21:], "fields"),
    ("charge_100.txt", lambda lines: lines[:20] + [lines[20]] + lines[20:], "not rising at point 21"),
    ("charge_100.txt", replace_field(20, 1, "0.05"), r"the weight is 50 mV at point 20, \+100 mV"),
    ("charge_0.txt", lambda lines: lines[:2], "1 time points"),
    ("charge_steady.txt", lambda lines: lines[:3], r"0 operating points at \+100 mV"),
    ("charge_steady.txt", drop_column("isum_n"), "no column isum_n"),
    ("charge_steady.txt", replace_field(2, 2, "x"), "not a number"),
    ("charge_steady.txt", lambda lines: lines + lines[-1:], r"2 operating points at \+100 mV, 1 is needed"),
    ("charge_steady.txt", lambda lines: lines[:3] + lines[2:], r"2 operating points at \+0 mV, 1 is needed"),
], ids=["empty", "no_dump", "garbled", "nan", "inf", "short_line", "repeated", "weight", "one_point",
        "no_weight", "no_isum_n", "steady_garbled", "steady_repeated", "steady_zero_repeated"])
def test_charge_bad_edit(tmp_path, name, edit, message):
    folder = write_charge_folder(tmp_path)
    path = folder / name
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        charge_folder(folder)


def test_charge_pwm_flat(tmp_path):
    folder = write_charge_folder(tmp_path)
    path = folder / "charge_0.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for fields in rows:
        fields[2] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(fields) for fields in rows]) + "\n")
    with pytest.raises(MeasureError, match="pwm never rises"):
        charge_folder(folder)


@pytest.mark.parametrize("name", [STEADY_FILE, "charge_100.txt", "charge_0.txt", "charge_-100.txt"])
def test_charge_file_missing(tmp_path, name):
    folder = write_charge_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match="No such file"):
        charge_folder(folder)


def test_charge_cli_exit_status(tmp_path):
    done = subprocess.run([sys.executable, "-m", "pleqo.measure", "charge", str(tmp_path / "absent")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and "No such file" in done.stderr


# charge bench

def charge_pwl():
    found = cards("charge.sp")
    card = found[source_on(found, "pwm")]
    assert card[2:4] == ["dc", "{vdd}"]
    return pwl_corners(card[:2] + card[4:])


def test_charge_pwl_schedule():
    length = CONVERSION_PERIODS * PERIOD
    expected = []
    for number, code in enumerate(SEQUENCE):
        expected += [(time, "{vdd}" if level else "0") for time, level in pulse_corners(code, number * length)]
    expected.append((len(SEQUENCE) * length, "0"))

    def picoseconds(corners):
        return [(round(time * 1e12), value) for time, value in corners]

    assert picoseconds(charge_pwl()) == picoseconds(expected)


def test_charge_tran_covers_schedule():
    _, control = deck_lines("charge.sp")
    (tran,) = [line.split()[1:] for line in control if line.startswith("tran ")]
    assert spice_number(tran[1]) == pytest.approx(len(SEQUENCE) * CONVERSION_PERIODS * PERIOD)


def test_charge_files_match_measure():
    _, control = deck_lines("charge.sp")
    (sweep,) = [line.split()[1:] for line in control if line.startswith("dc ")]
    start, stop, step = (spice_number(field) for field in sweep[1:])
    points = np.arange(start, stop + step / 2, step)
    assert sweep[0] == "vw"
    assert sorted(np.round(points * 1e3).astype(int)) == sorted(CHARGE_WEIGHTS)

    (loop,) = [line.split()[1:] for line in control if line.startswith("foreach ")]
    assert loop[0] == "weight_mv" and [int(value) for value in loop[1:]] == list(CHARGE_WEIGHTS)

    written = {line.split()[1]: line.split()[2:] for line in control if line.startswith("wrdata ")}
    assert written == {
        STEADY_FILE: list(STEADY_COLUMNS),
        "charge_{$weight_mv}.txt": list(CHARGE_COLUMNS[1:]),
    }


def test_charge_against_ngspice(tmp_path):
    """The bench at tt on the schematic gm_cell, read here and measured by ngspice in the same run."""
    bench = (ROOT / "benches" / "charge.sp").read_text().splitlines()
    netlist = schematics("charge.sp", "gm_cell")

    # code 16 at -100 mV, the last transient of the loop
    begin = (4 * CONVERSION_PERIODS + RESET_PERIODS) * PERIOD
    check = [
        "let q_diff = q_p - q_n",
        f"meas tran q_start find q_diff at={begin * 1e9:.0f}n",
        f"meas tran q_stop find q_diff at={(begin + WINDOW_PERIODS * PERIOD) * 1e9:.0f}n",
        "let window_fc = (q_stop - q_start) * 1e15",
        "print window_fc",
    ]
    end = bench.index(".endc")
    lines = [bench[0], ".lib cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".options abstol=1e-15", netlist]
    deck = "\n".join(lines + bench[1:end] + check + bench[end:]) + "\n"
    text = spice.run(deck, tmp_path, name="charge", keep=True)

    found = spice.values(text, ["window_fc"])
    (folder,) = tmp_path.glob("charge_*/")
    result = charge_folder(folder)
    assert result.charges[-100, 16] * 1e15 == pytest.approx(found["window_fc"], rel=1e-5)
    assert result.error_counts < charge_limit()
