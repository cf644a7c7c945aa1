import importlib
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pleqo import doublet, pdk, sizing

ROOT = Path(__file__).parents[1]


# the benches

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

BENCHES = {"gm.sp": "gm_cell", "gm_doublet.sp": "gm_doublet", "idle.sp": "gm_cell", "charge.sp": "gm_cell"}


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


# the charge testbench's step is held against 100 ns by make charge-settings
@pytest.mark.parametrize("deck, step", [("idle.sp", 100e-9), ("charge.sp", 2e-6)])
def test_solver_and_step(deck, step):
    netlist, control = deck_lines(deck)
    (tran,) = [[spice_number(field) for field in line.split()[1:]] for line in control if line.startswith("tran ")]
    assert not any("klu" in line.lower() for line in netlist + control)
    assert len(tran) == 4 and tran[2] == 0
    assert tran[3] == pytest.approx(step)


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


# schematic netlists

def schematics(deck, cell):
    """Schematic netlists of the cell under test and of the bias cell where the bench places one."""
    cells = [cell] + (["bias"] if "xbias" in cards(deck) else [])
    return "\n".join(importlib.import_module(f"pleqo.cells.{name}").build(pdk.new_layout()).circuit.spice().rstrip()
                     for name in cells)


# data files

def figures_of(command, path):
    done = subprocess.run([sys.executable, "-m", "pleqo.measure", command, str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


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
