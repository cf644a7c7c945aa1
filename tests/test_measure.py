import importlib
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from pleqo import doublet, measure, pdk, sizing, spice
from pleqo.cells import gm_cell

ROOT = Path(__file__).parents[1]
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
    result = measure.gm_file(CASES / "gm_tanh.txt")

    # 5 nA tanh(w / 0.2 V): G_m(0) = 25 nS, deviation tanh^2(0.5) = 21.355 %
    assert result.g_zero == pytest.approx(25e-9, rel=1e-4)
    assert result.deviation_pct == pytest.approx(21.355, abs=0.005)
    assert result.ratio_low == pytest.approx(result.ratio_high, abs=1e-6)


@pytest.mark.parametrize("deviation", [0.152, 0.148])
def test_near_limit(tmp_path, deviation):
    limit = flatness_limit()
    result = measure.gm_file(tanh_sweep(tmp_path / "sweep.txt", deviation))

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
    result = measure.gm_file(write_sweep(tmp_path / "sweep.txt", weight, current))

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
    with pytest.raises(measure.MeasureError, match=message):
        measure.gm_file(CASES / name)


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
    with pytest.raises(measure.MeasureError, match=message):
        measure.gm_file(edit_tanh(tmp_path / "sweep.txt", edit))


def test_sparse_window(tmp_path):
    grid = np.round(np.arange(-0.15, 0.1525, 0.005), 6)
    weight = grid[(np.abs(grid) > 0.01) | (grid == 0)]
    with pytest.raises(measure.MeasureError, match="1 points within 10 mV of 0 mV"):
        measure.gm_file(write_sweep(tmp_path / "sweep.txt", weight, 5e-9 * np.tanh(weight / 0.3)))


# command line

def test_cli_prints_deviation(capsys):
    assert measure.main(["gm", str(CASES / "gm_tanh.txt")]) == 0
    assert "deviation_pct = 21.35" in capsys.readouterr().out


def test_cli_exit_status():
    done = subprocess.run([sys.executable, "-m", "pleqo.measure", "gm", str(CASES / "gm_garbled.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "deviation_pct" not in done.stdout


# the benches

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

BENCHES = {"gm.sp": "gm_cell", "gm_doublet.sp": "gm_doublet", "idle.sp": "gm_cell", "charge.sp": "gm_cell"}
SWEEPS = ["gm.sp", "gm_doublet.sp"]


def spice_number(text):
    number = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if number.endswith(suffix):
            return float(number[: -len(suffix)]) * SUFFIXES[suffix]
    return float(number)


def cell_ports(cell):
    return importlib.import_module(f"pleqo.cells.{cell}").PORTS


def row_of(cell):
    return sizing.design() if cell == "gm_cell" else doublet.doublet()


def tail_count(cell):
    return sizing.design().tail_count if cell == "gm_cell" else 2


def deck_lines(deck):
    """Netlist and control lines of a bench, title and comments dropped, continuations joined."""
    lines = []
    for line in (ROOT / "benches" / deck).read_text().splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    start, end = lines.index(".control"), lines.index(".endc")
    return lines[:start], lines[start + 1:end]


def cards(deck):
    netlist, _ = deck_lines(deck)
    return {line.split()[0].lower(): line.split()[1:] for line in netlist if not line.startswith(".")}


def source_on(found, net):
    """Name of the one voltage source from net to ground."""
    names = [name for name, fields in found.items() if name.startswith("v") and fields[:2] == [net, "0"]]
    assert len(names) == 1, f"{len(names)} sources drive {net}"
    return names[0]


def gate_source(found, gate):
    """Name of the one source that drives a weight gate."""
    (name,) = [name for name, fields in found.items() if fields[0] == gate]
    return name


def pins(deck):
    cell = BENCHES[deck]
    ports = cell_ports(cell)
    card = cards(deck)["xdut"]
    assert card[-1] == cell
    assert len(card) == len(ports) + 1
    return dict(zip(ports, card[:-1]))


@pytest.mark.parametrize("deck", BENCHES)
def test_bench_pins(deck):
    found = cards(deck)
    nets = pins(deck)
    common = found["vcm"][0]
    assert found["vcm"][1] == "0"

    expected = {port: port for port in nets}
    expected["vss"] = "0"
    if "vc" in nets:
        expected["vc"] = common
    assert nets == expected

    # both weight gates hang on the common-mode node
    for gate in ("wp", "wn"):
        assert found[gate_source(found, gate)][1] == common


@pytest.mark.parametrize("deck", BENCHES)
def test_bench_levels(deck):
    row = row_of(BENCHES[deck])
    found = cards(deck)

    assert spice_number(found["vcm"][2]) == pytest.approx(row.vcm)
    for net in ("sum_p", "sum_n", "dump"):
        assert spice_number(found[source_on(found, net)][2]) == pytest.approx(row.vsum)
    assert found[source_on(found, "vdd")][2] == "{vdd}"


@pytest.mark.parametrize("deck", [deck for deck, cell in BENCHES.items() if cell == "gm_cell"] + ["bias.sp", "dump.sp"])
def test_bench_takes_the_bias_cell(deck):
    found = cards(deck)
    _, control = deck_lines(deck)
    currents = sizing.bias_design().currents(sizing.design())

    assert found["xbias"] == ["vdd", "0", "vbn", "vcn", "vcp", "idis", "iped", "ifold", "ihold", "bias"]
    assert found["iref"][:2] == ["vdd", "vcn"]
    assert spice_number(found["iref"][2]) == pytest.approx(currents["ibias"], rel=1e-3)
    assert not any(name.startswith("vbias") for name in found)
    assert not any(line.startswith("alter vbias") for line in control)


@pytest.mark.parametrize("deck", [deck for deck, cell in BENCHES.items() if cell != "gm_cell"])
def test_bench_trim(deck):
    cell = BENCHES[deck]
    tails = tail_count(cell)
    found = cards(deck)
    _, control = deck_lines(deck)
    positive, negative = source_on(found, "sum_p"), source_on(found, "sum_n")

    total = f"-i({positive}) - i({negative})"
    expected = total if tails == 1 else f"({total}) / {tails}"
    assert [line.split("=", 1)[1].strip() for line in control if line.startswith("let tail =")] == [expected]

    targets = [float(value) for line in control for value in re.findall(r"ln\(([0-9.eE+-]+) / tail\)", line)]
    assert targets == [pytest.approx(row_of(cell).tail_current)]
    # the charge bench steps its weight source after the trim
    trimmed = {line.split()[1] for line in control if line.startswith("alter ")}
    stepped = {"vw"} if deck == "charge.sp" else set()
    assert trimmed == {source_on(found, "vbn")} | stepped


@pytest.mark.parametrize("deck", SWEEPS)
def test_bench_sweep_reaches_fit_windows(deck):
    found = cards(deck)
    _, control = deck_lines(deck)
    (sweep,) = [line.split() for line in control if line.startswith("dc ")]
    start, stop, step = (spice_number(field) for field in sweep[2:5])

    assert found[sweep[1]][:2] == ["w", "0"]
    assert found["ewp"][2:] == ["w", "0", "0.5"] and found["ewn"][2:] == ["w", "0", "-0.5"]
    assert start <= -(sizing.WEIGHT + measure.WINDOW) and stop >= sizing.WEIGHT + measure.WINDOW
    assert 2 * measure.WINDOW / step + 1 >= measure.FIT_POINTS


# idle bench

def pwl_corners(card):
    """(time, value) corners of a pwl source card."""
    text = " ".join(card[2:])
    match = re.fullmatch(r"pwl\((.*)\)", text, re.I)
    assert match, f"not a pwl source: {text}"
    fields = match.group(1).split()
    assert len(fields) % 2 == 0
    return [(spice_number(fields[k]), fields[k + 1]) for k in range(0, len(fields), 2)]


def idle_timing():
    netlist, control = deck_lines("idle.sp")
    (tran,) = [line.split()[1:] for line in control if line.startswith("tran ")]
    points = {}
    for line in control:
        match = re.fullmatch(r"meas tran (\w+) find charge at=(\S+)", line)
        if match:
            points[match.group(1)] = spice_number(match.group(2))
    found = cards("idle.sp")
    corners = pwl_corners(found[source_on(found, "pwm")])
    return netlist, [spice_number(field) for field in tran], points, corners


@pytest.mark.parametrize("deck", ["idle.sp", "charge.sp"])
def test_solver_and_step(deck):
    netlist, control = deck_lines(deck)
    (tran,) = [[spice_number(field) for field in line.split()[1:]] for line in control if line.startswith("tran ")]
    assert not any("klu" in line.lower() for line in netlist + control)
    assert len(tran) == 4 and tran[2] == 0
    assert tran[3] == pytest.approx(100e-9)


def test_idle_weight():
    found = cards("idle.sp")
    high, low = (spice_number(found[gate_source(found, gate)][2]) for gate in ("wp", "wn"))
    assert high - low == pytest.approx(sizing.WEIGHT)


def test_idle_points_on_corners():
    _, tran, points, corners = idle_timing()
    times = [time for time, _ in corners]

    assert sorted(points) == ["q0", "q1", "q2", "q3"]
    assert times == sorted(times)
    for name, time in points.items():
        assert any(time == pytest.approx(corner, abs=1e-12) for corner in times), f"{name} is not a pwl corner"
        assert time <= tran[1] * (1 + 1e-9)


def test_idle_windows_alike():
    _, _, points, corners = idle_timing()

    # the trim's operating point has the row on the sums
    assert corners[0] == (0, "{vdd}")

    def window(start, stop):
        return [(round((time - start) * 1e12), value) for time, value in corners if start <= time <= stop]

    assert window(points["q0"], points["q1"]) == window(points["q2"], points["q3"])
    assert points["q1"] - points["q0"] == pytest.approx(points["q3"] - points["q2"])

    # 16 T_u pulse, then 320 T_u idle before the second window
    high = [time for time, value in corners if points["q0"] <= time <= points["q1"] and value != "0"]
    rise = max(time for time, _ in corners if time < high[0])
    assert high[-1] - rise == pytest.approx(16 * sizing.COUNT_PERIOD)
    last_high = max(time for time, value in corners if value != "0" and time < points["q2"])
    fallen = min(time for time, _ in corners if time > last_high)
    assert points["q2"] - fallen == pytest.approx(320 * sizing.COUNT_PERIOD, abs=2e-9)


# against ngspice's own derivative

def schematics(deck, cell):
    """Schematic netlists of the cell under test and of the bias cell where the bench places one."""
    cells = [cell] + (["bias"] if "xbias" in cards(deck) else [])
    return "\n".join(importlib.import_module(f"pleqo.cells.{name}").build(pdk.new_layout()).circuit.spice().rstrip()
                     for name in cells)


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
    result = measure.gm_file(sweep)

    assert result.g_zero == pytest.approx(found["g_zero"], rel=0.01)
    assert result.deviation_pct == pytest.approx(reference, abs=0.02)


@pytest.mark.parametrize("deck", SWEEPS)
def test_bench_against_ngspice(tmp_path, deck):
    against_ngspice(tmp_path, deck, BENCHES[deck])


# charge per code

PERIOD = sizing.COUNT_PERIOD
EDGE = 1e-9
TAIL = 3.32e-9
DIFFERENCES = {100: 1.6e-9, 0: 0.0, -100: -1.6e-9}
SEQUENCE = (measure.WARM_UP_CODE,) + measure.CHARGE_CODES


def charge_limit():
    config = tomllib.loads((ROOT / "signoff" / "column8.toml").read_text())
    return next(row["max"] for row in config["spec"] if row["name"] == "charge_per_code")


def pulse_corners(code, start, shift=0.0):
    """(time, pwm level) corners of one conversion, as the bench's pwl draws them."""
    rise = start + measure.RESET_PERIODS * PERIOD
    fall = rise + code * PERIOD + shift
    return [(start, 0.0), (rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0),
            (rise + measure.WINDOW_PERIODS * PERIOD, 0.0)]


def charge_rows(weight_mv, extra=None, shifts=None, sequence=SEQUENCE):
    """Rows of a charge file for a row whose currents follow pwm exactly, each pulse adding its
    extra (q_p, q_n) charge at the end of its fall."""
    extra = extra or {}
    shifts = shifts or {}
    length = measure.CONVERSION_PERIODS * PERIOD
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
    write_table(folder / measure.STEADY_FILE, ("v-sweep",) + measure.STEADY_COLUMNS, steady)
    for weight_mv in measure.CHARGE_WEIGHTS:
        write_table(folder / f"charge_{weight_mv}.txt", measure.CHARGE_COLUMNS,
                    charge_rows(weight_mv, extra, (shifts or {}).get(weight_mv)))
    return folder


def every_pulse(extra_p, extra_n):
    return {(weight_mv, code): (extra_p, extra_n) for weight_mv in measure.CHARGE_WEIGHTS for code in SEQUENCE}


def test_charge_exact(tmp_path):
    result = measure.charge_folder(write_charge_folder(tmp_path))

    # 16 T_u of 1.6 nA: 1.28 fC, and no error anywhere
    assert result.charges[100, 16] == pytest.approx(1.28e-15, rel=1e-9)
    assert result.charges[-100, 255] == pytest.approx(-255 * 1.6e-9 * 50e-9, rel=1e-9)
    assert result.error_counts == pytest.approx(0, abs=1e-6)
    assert result.tail == pytest.approx(TAIL, rel=1e-9)


def test_charge_hand_case(tmp_path, capsys):
    # 0.4 fC on sum_p and 0.1 fC on sum_n at every pulse: 0.3 fC, or 0.3 / 1.4 = 0.2143 counts
    folder = write_charge_folder(tmp_path, every_pulse(0.4e-15, 0.1e-15))
    result = measure.charge_folder(folder)

    assert sizing.count_charge() == pytest.approx(1.4e-15)
    assert result.error_counts == pytest.approx(0.3 / 1.4, rel=1e-6)
    assert result.edge_fc == pytest.approx(0.3, rel=1e-6)
    assert result.charges[100, 4] == pytest.approx(4 * 1.6e-9 * 50e-9 + 0.3e-15, rel=1e-9)
    assert result.tail == pytest.approx(TAIL + 0.5e-15 / (592 * 50e-9), rel=1e-9)

    assert measure.main(["charge", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["error_counts"] == "0.2143"
    assert printed["edge_fc"] == "0.3000"
    assert printed["di_pos_na"] == "1.6"
    assert printed["di_neg_na"] == "-1.6"
    assert printed["code1_counts"] == "0.2143"


@pytest.mark.parametrize("factor", [1.02, 0.98])
def test_charge_near_limit(tmp_path, factor):
    limit = charge_limit()
    error = factor * limit * sizing.count_charge()
    result = measure.charge_folder(write_charge_folder(tmp_path, {(-100, 2): (error, 0.0)}))

    assert result.error_counts == pytest.approx(factor * limit, rel=1e-6)
    assert (result.error_counts > limit) == (factor > 1)


@pytest.mark.parametrize("extra, worst, counts, edge", [
    ({(100, 1): (0.5e-15, 0.0), (-100, 64): (0.0, 0.7e-15)}, (-100, 64), 0.5, 0.0),
    ({(100, 1): (0.7e-15, 0.0), (-100, 64): (0.0, 0.5e-15)}, (100, 1), 0.5, 0.0),
    ({(0, 4): (0.28e-15, 0.0), (0, 255): (0.42e-15, 0.0)}, (0, 255), 0.3, 0.42),
    ({(0, 4): (0.42e-15, 0.0), (0, 255): (0.28e-15, 0.0)}, (0, 4), 0.3, 0.28),
], ids=["negative_worse", "positive_worse", "long_worse", "short_worse"])
def test_charge_worst(tmp_path, extra, worst, counts, edge):
    result = measure.charge_folder(write_charge_folder(tmp_path, extra))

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
    assert measure.charge_folder(folder).error_counts == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("instant", BOUNDARIES, ids=BOUNDARY_IDS)
@pytest.mark.parametrize("picoseconds", [6, -6])
def test_charge_boundary_off(tmp_path, instant, picoseconds):
    folder = write_charge_folder(tmp_path)
    edit_charge_time(folder / "charge_100.txt", instant, picoseconds * 1e-12)
    with pytest.raises(measure.MeasureError, match="no time point within 5 ps of"):
        measure.charge_folder(folder)


@pytest.mark.parametrize("widening", [0.008, -0.008])
def test_charge_pulse_within_slack(tmp_path, widening):
    folder = write_charge_folder(tmp_path, shifts={-100: {3: widening * PERIOD}})

    # a wider pulse at -100 mV sinks more on sum_n
    counts = widening * PERIOD * 1.6e-9 / sizing.count_charge()
    assert measure.charge_folder(folder).error_counts == pytest.approx(abs(counts), rel=1e-6)


@pytest.mark.parametrize("widening, width", [(0.012, "4.012"), (-0.012, "3.988")])
def test_charge_pulse_past_slack(tmp_path, widening, width):
    folder = write_charge_folder(tmp_path, shifts={-100: {3: widening * PERIOD}})
    with pytest.raises(measure.MeasureError, match=f"conversion 4 has a pulse of {width} T_u where code 4"):
        measure.charge_folder(folder)


@pytest.mark.parametrize("name, message", [
    (measure.STEADY_FILE, r"0 operating points at \+100 mV"),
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

    if offset > measure.SLACK:
        with pytest.raises(measure.MeasureError, match=message):
            measure.charge_folder(folder)
    else:
        assert measure.charge_folder(folder).error_counts == pytest.approx(0, abs=1e-6)


def test_charge_code_missing(tmp_path):
    # code 64 dropped, so every later pulse sits one conversion early
    folder = write_charge_folder(tmp_path)
    sequence = tuple(code for code in SEQUENCE if code != 64) + (255,)
    write_table(folder / "charge_0.txt", measure.CHARGE_COLUMNS, charge_rows(0, sequence=sequence))
    with pytest.raises(measure.MeasureError, match="conversion 6 has a pulse of 255 T_u where code 64"):
        measure.charge_folder(folder)


def test_charge_data_short(tmp_path):
    folder = write_charge_folder(tmp_path)
    rows = charge_rows(100, sequence=SEQUENCE[:-1])
    write_table(folder / "charge_100.txt", measure.CHARGE_COLUMNS, rows)
    with pytest.raises(measure.MeasureError, match=r"ends at 177.6 us, before conversion 7 \(code 255\)"):
        measure.charge_folder(folder)


@pytest.mark.parametrize("differences, message", [
    ({100: -1.6e-9, 0: 0.0, -100: 1.6e-9}, r"-1.6 nA at \+100 mV"),
    ({100: 1.6e-9, 0: 0.0, -100: 1e-15}, "1e-06 nA at -100 mV"),
    ({100: -1e-15, 0: 0.0, -100: -1.6e-9}, r"-1e-06 nA at \+100 mV"),
], ids=["swapped", "negative_weight", "positive_weight"])
def test_charge_wrong_sign(tmp_path, differences, message):
    folder = write_charge_folder(tmp_path, differences=differences)
    with pytest.raises(measure.MeasureError, match=message + ", sum_p must sink more"):
        measure.charge_folder(folder)


def test_charge_sign_at_margin(tmp_path):
    differences = {100: 1e-15, 0: -2e-12, -100: -1e-15}
    folder = write_charge_folder(tmp_path, differences=differences)
    result = measure.charge_folder(folder)
    assert result.differences == pytest.approx(differences, abs=1e-21)


def drop_column(name):
    def edit(lines):
        index = lines[0].split().index(name)
        return [" ".join(field for number, field in enumerate(line.split()) if number != index) for line in lines]
    return edit


def replace_field(row, column, text):
    def edit(lines):
        fields = lines[row].split()
        fields[column] = text
        return lines[:row] + [" ".join(fields)] + lines[row + 1:]
    return edit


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
], ids=["empty", "no_dump", "garbled", "nan", "inf", "short_line", "repeated", "weight", "one_point",
        "no_weight", "no_isum_n", "steady_garbled"])
def test_charge_bad_edit(tmp_path, name, edit, message):
    folder = write_charge_folder(tmp_path)
    path = folder / name
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(measure.MeasureError, match=message):
        measure.charge_folder(folder)


def test_charge_pwm_flat(tmp_path):
    folder = write_charge_folder(tmp_path)
    path = folder / "charge_0.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for fields in rows:
        fields[2] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(fields) for fields in rows]) + "\n")
    with pytest.raises(measure.MeasureError, match="pwm never rises"):
        measure.charge_folder(folder)


@pytest.mark.parametrize("name", [measure.STEADY_FILE, "charge_100.txt", "charge_0.txt", "charge_-100.txt"])
def test_charge_file_missing(tmp_path, name):
    folder = write_charge_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(measure.MeasureError, match="No such file"):
        measure.charge_folder(folder)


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
    length = measure.CONVERSION_PERIODS * PERIOD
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
    assert spice_number(tran[1]) == pytest.approx(len(SEQUENCE) * measure.CONVERSION_PERIODS * PERIOD)


def test_charge_files_match_measure():
    _, control = deck_lines("charge.sp")
    (sweep,) = [line.split()[1:] for line in control if line.startswith("dc ")]
    start, stop, step = (spice_number(field) for field in sweep[1:])
    points = np.arange(start, stop + step / 2, step)
    assert sweep[0] == "vw"
    assert sorted(np.round(points * 1e3).astype(int)) == sorted(measure.CHARGE_WEIGHTS)

    (loop,) = [line.split()[1:] for line in control if line.startswith("foreach ")]
    assert loop[0] == "weight_mv" and [int(value) for value in loop[1:]] == list(measure.CHARGE_WEIGHTS)

    written = {line.split()[1]: line.split()[2:] for line in control if line.startswith("wrdata ")}
    assert written == {
        measure.STEADY_FILE: list(measure.STEADY_COLUMNS),
        "charge_{$weight_mv}.txt": list(measure.CHARGE_COLUMNS[1:]),
    }


def test_charge_against_ngspice(tmp_path):
    """The bench at tt on the schematic gm_cell, read here and measured by ngspice in the same run."""
    bench = (ROOT / "benches" / "charge.sp").read_text().splitlines()
    netlist = schematics("charge.sp", "gm_cell")

    # code 16 at -100 mV, the last transient of the loop
    begin = (4 * measure.CONVERSION_PERIODS + measure.RESET_PERIODS) * PERIOD
    check = [
        "let q_diff = q_p - q_n",
        f"meas tran q_start find q_diff at={begin * 1e9:.0f}n",
        f"meas tran q_stop find q_diff at={(begin + measure.WINDOW_PERIODS * PERIOD) * 1e9:.0f}n",
        "let window_fc = (q_stop - q_start) * 1e15",
        "print window_fc",
    ]
    end = bench.index(".endc")
    lines = [bench[0], ".lib cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".options abstol=1e-15", netlist]
    deck = "\n".join(lines + bench[1:end] + check + bench[end:]) + "\n"
    text = spice.run(deck, tmp_path, name="charge", keep=True)

    found = spice.values(text, ["window_fc"])
    (folder,) = tmp_path.glob("charge_*/")
    result = measure.charge_folder(folder)
    assert result.charges[-100, 16] * 1e15 == pytest.approx(found["window_fc"], rel=1e-5)
    assert result.error_counts < charge_limit()


# bias cell currents

def bias_file(path, tails=None, discharge=(0.0, 0.0), pedestal=(0.0, 0.0), fold=(0.0, 0.0), hold=(0.0, 0.0),
              extra=""):
    """A bias_currents.txt whose currents sit at their set values times 1 + the given errors."""
    currents = sizing.bias_design().currents(sizing.design())
    tails = tails or {}
    outputs = (("discharge", discharge), ("pedestal", pedestal), ("fold", fold), ("hold", hold))
    names = ["out"] + [f"tail{index}" for index in range(measure.BIAS_ROWS)] + [key for key, _ in outputs]
    lines = [" ".join(names)]
    for level, out in enumerate((0.3, 0.9)):
        values = [out] + [currents["tail"] * (1 + tails.get(index, (0.0, 0.0))[level])
                          for index in range(measure.BIAS_ROWS)]
        values += [currents[key] * (1 + errors[level]) for key, errors in outputs]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def figures_of(command, path):
    done = subprocess.run([sys.executable, "-m", "pleqo.measure", command, str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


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
    result = measure.bias_errors(bias_file(tmp_path / "bias.txt", tails={2: first, 5: second}))
    assert result.worst_tail[0] == row
    assert result.worst_tail[1] * 100 == pytest.approx(worst)


@pytest.mark.parametrize("levels, worst", [((0.01, -0.015), 1.5), ((-0.015, 0.01), 1.5), ((0.0201, 0.0), 2.01)])
def test_bias_discharge_worst_level(tmp_path, levels, worst):
    figures = bias_figures(bias_file(tmp_path / "bias.txt", discharge=levels, pedestal=levels[::-1]))
    assert figures["discharge_error_pct"] == pytest.approx(worst, abs=1e-4)
    assert figures["pedestal_error_pct"] == pytest.approx(worst, abs=1e-4)


def test_bias_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file|No such file"):
        measure.bias_errors(tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.bias_errors(bias_file(tmp_path / "garbled.txt", extra="0.5 " + "x " * 11 + "1\n"))
    short = tmp_path / "short.txt"
    short.write_text("out tail0 discharge\n0.3 1e-9 1e-9\n")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.bias_errors(short)
    done = subprocess.run([sys.executable, "-m", "pleqo.measure", "bias", str(tmp_path / "absent.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "bias" in done.stderr


def test_bias_rejects_reversed_current_and_one_level(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not sink"):
        measure.bias_errors(bias_file(tmp_path / "reversed.txt", fold=(0.0, -2.0)))
    single = tmp_path / "single.txt"
    single.write_text("\n".join(bias_file(tmp_path / "two.txt").read_text().splitlines()[:2]) + "\n")
    with pytest.raises(measure.MeasureError, match="at least two levels"):
        measure.bias_errors(single)


@pytest.mark.parametrize("levels", [(0.012, -0.0205), (-0.0205, 0.012)], ids=["second_worse", "first_worse"])
def test_bias_hold_error(tmp_path, levels):
    path = bias_file(tmp_path / "bias.txt", hold=levels)
    result = measure.bias_errors(path)
    assert result.worst(result.hold) * 100 == pytest.approx(-2.05)

    figures = bias_figures(path)
    assert figures["hold_error_pct"] == pytest.approx(2.05, abs=1e-4)
    assert figures["fold_error_pct"] == pytest.approx(0, abs=1e-6)


def test_bias_hold_required(tmp_path):
    path = bias_file(tmp_path / "bias.txt")
    path.write_text("\n".join(drop_column("hold")(path.read_text().splitlines())) + "\n")
    with pytest.raises(measure.MeasureError, match="no column hold"):
        measure.bias_errors(path)
    with pytest.raises(measure.MeasureError, match="hold does not sink"):
        measure.bias_errors(bias_file(tmp_path / "reversed.txt", hold=(-2.0, 0.0)))


# dump holder

DUMP_TAIL = sizing.design().tail_current


def dump_file(path, offsets_p, offsets_n, extra=""):
    """A dump_levels.txt with idump at 8 - k tails, sum_p at 1 V and dump offset from each sum as given (V, by k)."""
    lines = ["v-sweep k idump dump sum_p sum_n"]
    for rows_on in range(measure.DUMP_ROWS + 1):
        dump = 1.0 + offsets_p.get(rows_on, 0.0)
        values = [rows_on, rows_on, (measure.DUMP_ROWS - rows_on) * DUMP_TAIL, dump, 1.0,
                  dump - offsets_n.get(rows_on, 0.0)]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def set_idump(path, tails):
    """Rewrites the idump column of a dump file, in tails by k."""
    lines = path.read_text().splitlines()
    index = lines[0].split().index("idump")
    rows = [line.split() for line in lines[1:]]
    for fields, count in zip(rows, tails):
        fields[index] = f"{count * DUMP_TAIL:.12e}"
    path.write_text("\n".join([lines[0]] + [" ".join(fields) for fields in rows]) + "\n")
    return path


def dump_figures(path):
    return figures_of("dump", path)


def test_dump_at_level(tmp_path):
    figures = dump_figures(dump_file(tmp_path / "dump.txt", {}, {}))
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["dump_na_max"] == pytest.approx(8 * DUMP_TAIL * 1e9, abs=1e-4)


# the holder must keep dump within 10 mV of both sums
@pytest.mark.parametrize("offsets_p, offsets_n, offset, rows_on, net_p", [
    ({4: 0.01001}, {}, 10.01, 4, 1),
    ({}, {7: -0.00999}, -9.99, 7, 0),
], ids=["past", "inside"])
def test_dump_near_limit(tmp_path, offsets_p, offsets_n, offset, rows_on, net_p):
    figures = dump_figures(dump_file(tmp_path / "dump.txt", offsets_p, offsets_n))
    assert figures["offset_mv"] == pytest.approx(abs(offset), abs=1e-6)
    assert figures["offset_signed_mv"] == pytest.approx(offset, abs=1e-6)
    assert (figures["offset_mv"] > 10) == (abs(offset) > 10)
    assert figures["worst_rows_on"] == rows_on
    assert figures["worst_net_p"] == net_p


TIE = 2.0 ** -8


@pytest.mark.parametrize("offsets_p, offsets_n, worst", [
    ({2: 0.004}, {6: -0.007}, (6, "n", -0.007)),
    ({2: -0.007}, {6: 0.004}, (2, "p", -0.007)),
    ({5: 0.003}, {5: -0.006}, (5, "n", -0.006)),
    ({5: -0.006}, {5: 0.003}, (5, "p", -0.006)),
    ({3: TIE}, {1: -TIE}, (1, "n", -TIE)),
    ({4: -TIE}, {4: TIE}, (4, "p", -TIE)),
], ids=["n_later", "p_earlier", "n_same_point", "p_same_point", "tie_earlier", "tie_same_point"])
def test_dump_worst_in_both_orders(tmp_path, offsets_p, offsets_n, worst):
    rows_on, net, offset = measure.dump_levels(dump_file(tmp_path / "dump.txt", offsets_p, offsets_n)).worst
    assert (rows_on, net) == worst[:2]
    assert offset == pytest.approx(worst[2], abs=1e-12)


@pytest.mark.parametrize("offsets_p, offsets_n, empty, full", [
    ({0: 0.002, 8: -0.001}, {0: -0.003, 8: 0.0005}, -3.0, -1.0),
    ({0: -0.003, 8: 0.0005}, {0: 0.002, 8: -0.001}, -3.0, -1.0),
])
def test_dump_ends(tmp_path, offsets_p, offsets_n, empty, full):
    figures = dump_figures(dump_file(tmp_path / "dump.txt", offsets_p, offsets_n))
    assert figures["offset_empty_mv"] == pytest.approx(empty, abs=1e-6)
    assert figures["offset_full_mv"] == pytest.approx(full, abs=1e-6)


def test_dump_missing_and_garbled(tmp_path):
    absent = tmp_path / "absent.txt"
    garbled = dump_file(tmp_path / "garbled.txt", {}, {}, extra="8 8 x 1.0 1.0 1.0\n")
    with pytest.raises(measure.MeasureError, match="No such file"):
        measure.dump_levels(absent)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.dump_levels(garbled)
    headless = dump_file(tmp_path / "headless.txt", {}, {})
    headless.write_text("\n".join(drop_column("sum_n")(headless.read_text().splitlines())) + "\n")
    with pytest.raises(measure.MeasureError, match="no column sum_n"):
        measure.dump_levels(headless)

    for path in (absent, garbled):
        done = subprocess.run([sys.executable, "-m", "pleqo.measure", "dump", str(path)], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode == 1 and done.stdout == ""
        assert "dump" in done.stderr


def drop_last_row(path):
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    return path


def shift_k(path, old, new):
    lines = path.read_text().splitlines()
    fields = lines[old + 1].split()
    fields[0] = fields[1] = f"{new:.12e}"
    lines[old + 1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


def swap_middle_rows(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + [lines[5], lines[4]] + lines[6:]) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (drop_last_row, "k must rise from 0 to 8, not 0 1 2 3 4 5 6 7$"),
    (swap_middle_rows, "k must rise from 0 to 8"),
    (lambda path: shift_k(path, 3, 3.5), "k must pass every whole value from 0 to 8"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 5, 3, 2, 1, 0]), "does not fall from k = 3 to k = 4"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 4, 3, 2, -0.1, -0.2]), "-0.305 nA at k = 7"),
    (lambda path: set_idump(path, [6, 5.25, 4.5, 3.75, 3, 2.25, 1.5, 0.75, 0]), "only 6 tails"),
    (lambda path: set_idump(path, [7.49, 7, 6, 5, 4, 3, 2, 1, 0]), "only 7.49 tails"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 4, 3, 2, 1, 0.51]), "at k = 8, it must stay below half a tail"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 4, 3, 2, 1, -0.51]), "-1.556 nA at k = 8"),
], ids=["short", "unsorted", "no_three", "flat", "reversed", "six_tails", "just_short", "full_high", "full_low"])
def test_dump_bad_sweep(tmp_path, edit, message):
    path = edit(dump_file(tmp_path / "dump.txt", {}, {}))
    with pytest.raises(measure.MeasureError, match=message):
        measure.dump_levels(path)


def test_dump_reads_whole_rows_of_a_fine_sweep(tmp_path):
    lines = dump_file(tmp_path / "dump.txt", {2: 0.004}, {6: -0.006}).read_text().splitlines()
    fine = [lines[0]]
    for count, line in enumerate(lines[1:]):
        fine.append(line)
        if count < measure.DUMP_ROWS:
            values = [float(field) for field in line.split()]
            values[0] = values[1] = count + 0.5
            values[3] += 0.05
            fine.append(" ".join(f"{value:.12e}" for value in values))
    path = tmp_path / "fine.txt"
    path.write_text("\n".join(fine) + "\n")
    result = measure.dump_levels(path)
    assert result.rows_on.tolist() == list(range(measure.DUMP_ROWS + 1))
    assert result.worst == (6, "n", pytest.approx(-0.006))


@pytest.mark.parametrize("tails", [[7.51, 7, 6, 5, 4, 3, 2, 1, 0.49], [8, 7, 6, 5, 4, 3, 2, 1, -0.49]])
def test_dump_sweep_just_inside(tmp_path, tails):
    result = measure.dump_levels(set_idump(dump_file(tmp_path / "dump.txt", {}, {}), tails))
    assert result.idump.max() == pytest.approx(tails[0] * DUMP_TAIL)


# subtractor

SUBTRACTOR_HEADER = "v-sweep case out ip in iout chop vsum_p vsum_n"
OUT_LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)

# as the bench drives them: zero weight with 0 to 8 rows, then 8 rows and 1 row at either full weight
ROW_CURRENTS = {case: (case * 3.05e-9, case * 3.05e-9) for case in range(5)}
ROW_CURRENTS.update({5: (18.04e-9, 6.36e-9), 6: (6.36e-9, 18.04e-9), 7: (2.255e-9, 0.795e-9), 8: (0.795e-9, 2.255e-9)})

# error current of 1 % of the full-scale span
PERCENT = sizing.SPAN * sizing.INTEGRATION_CAPACITANCE / (measure.WINDOW_PERIODS * sizing.COUNT_PERIOD) / 100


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
    assert measure.span_pct(198.125e-12) == pytest.approx(1.0)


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
    chopped, case, out, error = measure.subtractor_folder(subtractor_run(tmp_path, errors)).worst
    assert (chopped, case) == worst[:2]
    assert out == pytest.approx(worst[2])
    assert error == pytest.approx(worst[3], abs=1e-15)


@pytest.mark.parametrize("errors", [
    {(0, 0, 0.6): -30e-12, (1, 0, 0.3): 50e-12, (1, 3, 0.5): 120e-12},
    {(0, 0, 0.6): 50e-12, (1, 0, 0.3): -30e-12, (0, 3, 0.5): -120e-12},
], ids=["chop_high", "chop_low"])
def test_subtractor_offset_takes_case_zero(tmp_path, errors):
    figures = subtractor_figures(subtractor_run(tmp_path, errors))
    assert figures["offset_pct"] == pytest.approx(measure.span_pct(50e-12), abs=1e-4)
    assert figures["error_pct"] == pytest.approx(measure.span_pct(120e-12), abs=1e-4)
    assert figures["worst_case"] == 3


def swapped_mirror(cases):
    """Errors that turn iout into in - ip with chop high in the given cases."""
    return {(1, case, out): -2 * (ROW_CURRENTS[case][0] - ROW_CURRENTS[case][1])
            for case in cases for out in OUT_LEVELS}


def test_subtractor_counts_wrong_sign(tmp_path):
    result = measure.subtractor_folder(subtractor_run(tmp_path, swapped_mirror(range(9))))
    assert result.wrong_sign == 4 * len(OUT_LEVELS)
    assert measure.span_pct(result.worst[3]) > 100


@pytest.mark.parametrize("currents, count", [((1.5e-9, 0.51e-9), 0), ((1.51e-9, 0.5e-9), 1)], ids=["inside", "past"])
def test_subtractor_wrong_sign_threshold(tmp_path, currents, count):
    error = -2 * (currents[0] - currents[1])
    folder = subtractor_run(tmp_path, {(0, 7, 0.5): error}, currents={7: currents})
    assert measure.subtractor_folder(folder).wrong_sign == count


@pytest.mark.parametrize("errors, change", [
    ({(0, 6, 0.4): 40e-12, (1, 6, 0.4): -60e-12, (0, 2, 0.8): -45e-12, (1, 2, 0.8): 45e-12}, 100e-12),
    ({(0, 6, 0.4): 45e-12, (1, 6, 0.4): -45e-12, (0, 2, 0.8): -40e-12, (1, 2, 0.8): 60e-12}, 100e-12),
], ids=["later_case", "earlier_case"])
def test_subtractor_chop_change(tmp_path, errors, change):
    folder = subtractor_run(tmp_path, errors)
    lines = (folder / "subtractor_1.txt").read_text().splitlines()
    (folder / "subtractor_1.txt").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")

    figures = subtractor_figures(folder)
    assert figures["chop_pct"] == pytest.approx(measure.span_pct(change), abs=1e-4)
    assert figures["error_pct"] == pytest.approx(measure.span_pct(60e-12), abs=1e-4)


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
        with pytest.raises(measure.MeasureError, match=message):
            measure.subtractor_folder(folder)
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
], ids=["out_low_top", "out_high_bottom", "no_case", "case_nine", "half_case", "negative_ip", "negative_in",
        "chop_high_in_low", "chop_low_in_high", "point_missing", "point_moved"])
def test_subtractor_bad_run(tmp_path, chopped, change, message):
    folder = subtractor_run(tmp_path)
    edit_points(folder / f"subtractor_{chopped}.txt", change)
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.subtractor_folder(folder)


def test_subtractor_just_inside(tmp_path):
    folder = subtractor_run(tmp_path, {(1, 6, 0.8): 20e-12})
    for change in (at(4, 0.9, out=0.9 - 0.5e-6), at(3, 0.6, case=3 + 0.5e-6), at(0, 0.5, ip=-0.5e-12),
                   at(1, 0.4, chop=0.1)):
        edit_points(folder / "subtractor_0.txt", change)
    for change in (at(2, 0.3, out=0.3 + 0.5e-6), at(0, 0.9, **{"in": -0.5e-12}), at(8, 0.9, chop=0.6)):
        edit_points(folder / "subtractor_1.txt", change)

    result = measure.subtractor_folder(folder)
    assert result.worst[:2] == (1, 6)
    assert result.chop_change == pytest.approx(20e-12, abs=1e-15)


# reset switch

COUNT = sizing.count_charge() / sizing.INTEGRATION_CAPACITANCE
VRESET = 0.32
RST_HIGH = 1.2
RST_PULSE = ((0.0, 0.0), (95e-9, 0.0), (105e-9, RST_HIGH), (895e-9, RST_HIGH), (905e-9, 0.0))
RST_LOW = ((0.0, 0.0),)


def rst_falling_at(instant):
    return ((0.0, 0.0), (95e-9, 0.0), (105e-9, RST_HIGH), (instant - 5e-9, RST_HIGH), (instant + 5e-9, 0.0))


def wave(time, corners):
    return np.interp(time, [instant for instant, _ in corners], [level for _, level in corners])


def write_reset(path, time, out, vreset, rst):
    names = ("time", "out", "vreset", "rst", "vdd")
    rows = zip(time, out, vreset, rst, np.full(time.size, RST_HIGH))
    lines = [" ".join(names)] + [" ".join(f"{value:.17e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def reset_run(folder, settle=0.0, injection=0.0, drift_cycle=0.0, drift_hold=0.0, end=30e-6,
              rst_cycle=RST_PULSE, rst_hold=RST_LOW, spread=0.0):
    """Both reset files sampled every 10 ns, errors in volts.

    In the cycle out settles to vreset + settle, steps by injection as rst falls at 900 ns and drifts by
    drift_cycle from 1.1 us to the end. In the hold out drifts by drift_hold from 0.9 V.
    """
    time = np.linspace(0.0, end, round(end / 10e-9) + 1)
    vreset = wave(time, ((0.0, VRESET), (end, VRESET + spread)))
    level = VRESET + settle
    opened = level + injection
    out = wave(time, ((0.0, 0.9), (100e-9, 0.9), (500e-9, level), (900e-9, level), (910e-9, opened),
                      (1.1e-6, opened), (end, opened + drift_cycle)))
    write_reset(folder / measure.RESET_CYCLE_FILE, time, out, vreset, wave(time, rst_cycle))
    out = wave(time, ((0.0, 0.9), (end, 0.9 + drift_hold)))
    write_reset(folder / measure.RESET_HOLD_FILE, time, out, vreset, wave(time, rst_hold))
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
    result = measure.reset_folder(reset_run(tmp_path, drift_cycle=drift_cycle, drift_hold=drift_hold))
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


@pytest.mark.parametrize("rst_cycle, rst_hold, message", [
    (RST_PULSE[:3], RST_LOW, "rising 1 and falling 0 times"),
    (RST_PULSE + ((2e-6, 0.0), (2.01e-6, RST_HIGH), (2.5e-6, RST_HIGH), (2.51e-6, 0.0)), RST_LOW,
     "rising 2 and falling 2 times"),
    (((0.0, RST_HIGH), (895e-9, RST_HIGH), (905e-9, 0.0)), RST_LOW, "starts high"),
    (RST_LOW, RST_LOW, "rst never rises"),
    (RST_PULSE, RST_PULSE, "reset_hold.txt: rst is above 600 mV at 0.11 us, the switch must stay open"),
], ids=["never_falls", "twice", "starts_high", "never_rises", "hold_pulse"])
def test_reset_bad_rst(tmp_path, rst_cycle, rst_hold, message):
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.reset_folder(reset_run(tmp_path, rst_cycle=rst_cycle, rst_hold=rst_hold))


def thin(rows):
    """Keeps the header and that many rows spread over the run."""
    return lambda lines: lines[:1] + lines[1::3000 // (rows - 1)][:rows]


@pytest.mark.parametrize("options, edit, message", [
    ({"end": 28.99e-6}, None, "the run covers 28.99 us, at least 29 us"),
    ({"rst_cycle": rst_falling_at(29.91e-6)}, None, "rst falls at 29.91 us and the data ends at 30 us"),
    ({"spread": 1.001e-3}, None, "vreset moves by 1.001 mV"),
    ({}, (measure.RESET_CYCLE_FILE, lambda lines: lines[:50] + [lines[49]] + lines[50:]),
     "the time is not rising at point 50"),
    ({}, (measure.RESET_HOLD_FILE, thin(9)), "9 time points, at least 10"),
], ids=["short_run", "fall_near_end", "vreset_moves", "time_repeated", "nine_points"])
def test_reset_bad_run(tmp_path, options, edit, message):
    folder = reset_run(tmp_path, **options)
    if edit:
        edit_reset(folder, *edit)
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.reset_folder(folder)


@pytest.mark.parametrize("options, edit", [
    ({"end": 29e-6}, None),
    ({"rst_cycle": rst_falling_at(29.89e-6)}, None),
    ({"spread": 0.999e-3}, None),
    ({"rst_hold": ((0.0, 0.0), (10e-6, 0.0), (10.01e-6, 0.59), (10.02e-6, 0.0))}, None),
    ({}, (measure.RESET_HOLD_FILE, thin(10))),
], ids=["run_29us", "fall_inside", "vreset_inside", "hold_bump", "ten_points"])
def test_reset_just_inside(tmp_path, options, edit):
    folder = reset_run(tmp_path, drift_hold=0.1 * COUNT, **options)
    if edit:
        edit_reset(folder, *edit)
    assert measure.reset_folder(folder).leakage_hold == pytest.approx(0.1 * COUNT, rel=0.01)


def test_reset_missing_and_garbled(tmp_path):
    folders = [tmp_path / name for name in ("absent", "garbled", "headless")]
    for folder in folders:
        folder.mkdir()
        reset_run(folder)
    (folders[0] / measure.RESET_HOLD_FILE).unlink()
    edit_reset(folders[1], measure.RESET_CYCLE_FILE, replace_field(40, 1, "0.3x"))
    edit_reset(folders[2], measure.RESET_HOLD_FILE, drop_column("vreset"))

    for folder, message in zip(folders, ["No such file", "not a number", "no column vreset"]):
        with pytest.raises(measure.MeasureError, match=message):
            measure.reset_folder(folder)
    for folder in folders[:2]:
        done = subprocess.run([sys.executable, "-m", "pleqo.measure", "reset", str(folder)], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode == 1 and done.stdout == ""
        assert "reset" in done.stderr
