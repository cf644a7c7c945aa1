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

BENCHES = {"gm.sp": "gm_cell", "gm_doublet.sp": "gm_doublet", "idle.sp": "gm_cell"}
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


@pytest.mark.parametrize("deck", BENCHES)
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
    trimmed = {line.split()[1] for line in control if line.startswith("alter ")}
    assert trimmed == {source_on(found, "vbn")}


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


def test_idle_solver_and_step():
    netlist, tran, _, _ = idle_timing()
    assert not any("klu" in line.lower() for line in netlist if not line.startswith("*"))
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

def against_ngspice(tmp_path, deck, cell):
    """The bench's sweep at tt on the schematic cell, measured here and by deriv() in the same run."""
    module = importlib.import_module(f"pleqo.cells.{cell}")
    bench = (ROOT / "benches" / deck).read_text().splitlines()
    netlist = module.build(pdk.new_layout()).circuit.spice().rstrip()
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
