import ast
import functools
import math
import os
import re
import sys
from dataclasses import dataclass

from . import cli, levels, sizing, spice, tech
from .cells import steering, subtractor
from .measure import residue
from .primitives.stack import GATE_OFFSET, PITCH_EXTRA, Stack
from .report import table

# column figures, those of the residue testbench
INTEGRATION_CAPACITANCE = sizing.INTEGRATION_CAPACITANCE
COUNT_PERIOD = sizing.COUNT_PERIOD
DISCHARGE_CURRENT = residue.DISCHARGE
VRESET = residue.VRESET
VREF = residue.VREF
SUPPLY = 1.2
ROWS = levels.ROWS
CODE = 255

# ideal counts of the three vectors
COUNTS = {"-FS": 32.0, "zero": 137.0, "+FS": 241.6}

# The first subtractor layout steered its output node so between out and park. Its RC extraction
# carried 214.65 fF on so.
FIRST_LAYOUT_CAPACITANCE = 214.65e-15

# Wiring capacitance of the reduced extraction of the subtractor drawn with this table (make reduced),
# in F. These are the nets alone, without the devices on them.
WIRING = {
    "mx": 22.28e-15,
    "son": 1.34e-15,
    "sop": 1.59e-15,
    "sum_n": 11.46e-15,
    "out": 6.76e-15,
}

# current of each out cascode at zero input, and the two currents at full scale
ZERO_INPUT_CURRENT = 30e-9
FULL_SCALE_CURRENTS = (12e-9, 24e-9)

# Difference current of one row at 100 mV weight, (dI(+100 mV) - dI(-100 mV)) / 2 with
# dI = isum_p - isum_n, read from build/signoff/column8.sim.gm/spec/gm/CORNER/gm_sweep.txt after
# `signoff sim signoff/column8.toml gm --samples 0 -j 5` on build/reduced.
ROW_CURRENTS = {
    "tt": 1.4437e-9,
    "ss_wcs": 1.4564e-9,
    "ff_bcs": 1.4598e-9,
    "sf_wcs": 1.4496e-9,
    "fs_bcs": 1.4470e-9,
}
TAIL_ERROR = 0.02
# cap_cpara of cornerCAP.lib, which scales the MIM capacitor
CAP_FACTORS = {"tt": 1.0, "ss_wcs": 1.1, "ff_bcs": 0.9, "sf_wcs": 1.1, "fs_bcs": 0.9}
SPAN_LIMIT = 0.4

# kit model files
MODEL_FOLDER = ("libs.tech", "ngspice", "models")
PARAMETER_FILE = "sg13g2_moslv_parm.lib"
CORNER_FILE = "cornerMOSlv.lib"
MODELS = {"nmos": "sg13g2_lv_nmos_psp", "pmos": "sg13g2_lv_pmos_psp"}
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
# instance parameters as the stacks place the kit's subcircuits
INSTANCE = {"pre_layout": 1.0, "ng": 1.0, "rfmode": 0.0}
PARAMETERS = ("cjorbot", "cjorsti", "cjorgat", "lov", "toxovo", "epsroxo", "cfrw")
EPSILON_0 = 8.8541878128e-12

# nodes of the switched-capacitance estimate and the nets each one holds
NODES = {
    "out": ("out",),
    "sop": ("sop",),
    "son": ("son",),
    "mx": ("mx",),
    # with chop low, sum_n reaches the fold output fb through chopb (fa takes its place with chop high)
    "sum_n": ("sum_n", "fb"),
}
NMOS_SIDE = ("mx", "son")
PMOS_SIDE = ("sum_n", "sop")


class SpanError(ValueError):
    pass


# terminal capacitance from the kit's models

@dataclass(frozen=True)
class Terminal:
    """Capacitance of source/drain diffusion of one device kind: per um2 of area, per um of STI edge and
    per um of gate edge, and gate overlap with outer fringe per um of width, all in F."""

    area: float
    sti: float
    gate_edge: float
    overlap: float


def model_folder():
    return os.path.join(tech.kit_root(), *MODEL_FOLDER)


def read_model_file(folder, name):
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise tech.KitError(f"{path}: {error.strerror or error}") from None


def model_parameters(text, model):
    """{name: expression} of one .model card, its continuation lines included, names in lower case."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.model\s+{re.escape(model)}\s", line, re.I)), None)
    if start is None:
        raise tech.KitError(f"no .model {model} in the model file")
    card = [lines[start]]
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped.startswith("+"):
            card.append(stripped[1:])
        elif stripped and not stripped.startswith("*"):
            break
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", " ".join(card))}


def corner_parameters(text, section):
    """{name: expression} of the .param lines of one .LIB section."""
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.I | re.M | re.S)
    if match is None:
        raise tech.KitError(f"no .LIB {section} in the corner file")
    return {name.lower(): value for name, value in
            re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", match.group(1), re.I | re.M)}


def evaluate(expression, names):
    """Value of a model expression: numbers, + - * / ** and names from names."""
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                 ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return float(names[node.id.lower()])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) if isinstance(node.op, ast.UAdd) else -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        raise ValueError(f"unknown name {node.id}" if isinstance(node, ast.Name) else f"no {type(node).__name__}")

    try:
        return value(ast.parse(expression.strip().strip("'"), mode="eval").body)
    except (SyntaxError, ValueError, ZeroDivisionError, OverflowError) as error:
        raise tech.KitError(f"cannot evaluate {expression!r}: {error}") from None


@functools.lru_cache(maxsize=None)
def terminal(kind, corner="tt", folder=None):
    """Terminal figures of sg13_lv_nmos or sg13_lv_pmos at a corner, from the kit's PSP cards.

    The junctions are taken at zero bias from CJORBOT, CJORSTI and CJORGAT, which overstates a
    reverse-biased junction by 10 to 20 %. The overlap is the oxide value EPSROXO LOV / TOXOVO of
    PSP's CGOV, with no depletion of the overlap region, plus the outer fringe CFRW, which the kit
    gives per um of width.
    """
    if kind not in MODELS:
        raise ValueError(f"kind must be nmos or pmos, not {kind!r}")
    if corner not in spice.CORNERS:
        raise ValueError(f"unknown corner {corner!r}, not one of {', '.join(spice.CORNERS)}")
    folder = folder or model_folder()
    names = corner_parameters(read_model_file(folder, CORNER_FILE), spice.CORNERS[corner])
    names = {name: evaluate(text, INSTANCE) for name, text in names.items()}
    names.update(INSTANCE)
    card = model_parameters(read_model_file(folder, PARAMETER_FILE), MODELS[kind])
    missing = [name for name in PARAMETERS if name not in card]
    if missing:
        raise tech.KitError(f"{MODELS[kind]} has no {', '.join(missing)} in {PARAMETER_FILE}")
    found = {name: evaluate(card[name], names) for name in PARAMETERS}
    for name, number in found.items():
        if not math.isfinite(number) or number < 0 or (name in ("toxovo", "epsroxo") and number <= 0):
            raise tech.KitError(f"{MODELS[kind]} {name} = {number!r} in {PARAMETER_FILE} is not a usable value")

    # F/m2 and F/m to F/um2 and F/um
    overlap = EPSILON_0 * found["epsroxo"] * found["lov"] / found["toxovo"]
    return Terminal(area=found["cjorbot"] * 1e-12, sti=found["cjorsti"] * 1e-6, gate_edge=found["cjorgat"] * 1e-6,
                    overlap=overlap * 1e-6 + found["cfrw"])


def column_capacitance(device, width, length, gates, overlaps):
    """Capacitance of one source/drain column, width um wide and length um along the channel, with
    gates gate edges, of which overlaps face a gate on another net."""
    sti = 2 * length + (2 - gates) * width
    return (device.area * width * length + device.sti * sti + device.gate_edge * gates * width
            + device.overlap * overlaps * width)


def stack_capacitance(stack, net, corner="tt", folder=None):
    """Capacitance of the columns of a stack on net.

    End columns reach GATE_OFFSET from their gate to the PCell's Activ edge, and an inner column spans
    PITCH_EXTRA between its two gates. Contacts, wells and the channel charge of on switches are left out.
    """
    device = terminal(stack.kind, corner, folder)
    total = 0.0
    for index, column in enumerate(stack.cols):
        if column != net:
            continue
        neighbours = [gate for position, gate in enumerate(stack.gates) if position in (index - 1, index)]
        end = index in (0, len(stack.cols) - 1)
        total += column_capacitance(device, stack.width, GATE_OFFSET if end else PITCH_EXTRA, len(neighbours),
                                    sum(gate != net for gate in neighbours))
    return total


def node_stacks(sub=None, holder=None, row=None):
    """(stack, copies) of the strips with a column on out or behind its cascodes: the subtractor's switch
    row, the mirror's output units on mx, the fold units on fb and each row's steering strip on sum_n.

    WIRING covers the subtractor alone, so the wiring of fb and of sum_n outside the cell is left out.
    """
    sub = sub or sizing.subtractor_design()
    holder = holder or sizing.holder_design()
    row = row or sizing.design()
    pmos, nmos = subtractor.stacks(sub, holder)
    mirror = Stack("mirror_out", "nmos", sub.mirror_width, list(sub.mirror_lengths[-1:]), ["mg"], ["out_x", "mx"],
                   "sub")
    fold = Stack("fold_b", "pmos", sub.fold_width, list(sub.fold_lengths[-1:]), ["ifold"], ["fb_x", "fb"], "nw")
    return ([(stack, 1) for stack in pmos + nmos]
            + [(mirror, sub.mirror_units), (fold, sub.fold_units), (steering.stacks(row)[0], ROWS)])


def device_capacitances(corner="tt", folder=None, stacks=None):
    """{node: F} of the device columns on each node of NODES."""
    stacks = stacks if stacks is not None else node_stacks()
    return {node: sum(copies * stack_capacitance(stack, net, corner, folder)
                      for stack, copies in stacks for net in nets)
            for node, nets in NODES.items()}


def check_wiring(wiring):
    for node in NODES:
        value = wiring.get(node)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise ValueError(f"the wiring of {node} must be a capacitance of 0 F or more, not {value!r}")


def node_capacitances(wiring=WIRING, corner="tt", folder=None, stacks=None):
    """{node: F} of devices and wiring together."""
    check_wiring(wiring)
    devices = device_capacitances(corner, folder, stacks)
    return {node: devices[node] + wiring[node] for node in NODES}


# cascode gain

def source_current(kind, node, current):
    """Nodes and value of a current source that draws current out of an nmos source or feeds it into a pmos one."""
    return f"{node} 0 {current:.6g}" if kind == "nmos" else f"0 {node} {current:.6g}"


def gain_deck(currents, corner="tt", table=None, sub=None, holder=None):
    """caso and casco alone, each carrying each of currents from an ideal source on its own source, gate at
    its levels voltage, drain at the middle of the out range. One copy takes ac on the gate, one on the
    drain, so the ratio of the source voltages is g_m / g_ds."""
    sub = sub or sizing.subtractor_design()
    holder = holder or sizing.holder_design()
    table = table if table is not None else levels.read()
    if corner not in table:
        raise levels.LevelsError(f"no levels for corner {corner!r}")
    gates = {"nmos": table[corner]["subtractor"]["mp"], "pmos": table[corner]["bias"]["vcp"]}
    sizes = {"nmos": (sub.cascode_width, sub.cascode_length), "pmos": (holder.cascode_width, holder.cascode_length)}
    lines = [
        "* pleqo cascode gain probe",
        f".lib cornerMOSlv.lib {spice.CORNERS[corner]}",
        f"vvdd vdd 0 {SUPPLY}",
        f"vout out 0 {levels.OUT}",
    ]
    names = []
    for kind in ("nmos", "pmos"):
        width, length = sizes[kind]
        body = "0" if kind == "nmos" else "vdd"
        gate = gates[kind]
        lines.append(f"vgate_{kind} g_{kind} 0 {gate:.6g}")
        for index, current in enumerate(currents):
            tag = f"{kind}{index}"
            device = f"{DEVICES[kind]} w={width}u l={length}u ng=1 m=1"
            lines += [
                f"vac_g{tag} ga_{tag} 0 dc {gate:.6g} ac 1",
                f"xg{tag} out ga_{tag} s_g{tag} {body} {device}",
                f"ig{tag} {source_current(kind, f's_g{tag}', current)}",
                f"vac_d{tag} da_{tag} 0 dc {levels.OUT} ac 1",
                f"xd{tag} da_{tag} g_{kind} s_d{tag} {body} {device}",
                f"id{tag} {source_current(kind, f's_d{tag}', current)}",
            ]
            names.append(f"gain_{tag}")
    lines += [".control", "op", "ac lin 1 1 1"]
    for kind in ("nmos", "pmos"):
        for index in range(len(currents)):
            tag = f"{kind}{index}"
            lines.append(f"let gain_{tag} = real(v(s_g{tag})) / real(v(s_d{tag}))")
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def cascode_gains(currents, corner="tt", folder=None, table=None):
    """{(kind, current): g_m / g_ds} of caso (nmos) and casco (pmos).

    The source of a cascode on an ideal current source follows its drain by g_ds / (g_m + g_mb + g_ds),
    so g_m / g_ds leaves out the body effect and overstates the follow by about n.
    """
    currents = list(currents)
    deck, names = gain_deck(currents, corner, table)
    found = spice.values(spice.run(deck, folder, name="cascode_gain"), names)
    gains = {}
    for kind in ("nmos", "pmos"):
        for index, current in enumerate(currents):
            gain = found[f"gain_{kind}{index}"]
            if not math.isfinite(gain) or gain <= 1:
                raise spice.SpiceError(f"the {kind} cascode gain at {current * 1e9:g} nA is {gain:g}")
            gains[kind, current] = gain
    return gains


def follow_capacitance(nodes, gain_n, gain_p):
    """Switched capacitance of the cascode sources: (C_mx + C_son) / A_n + (C_sum_n + C_sop) / A_p."""
    return (sum(nodes[node] for node in NMOS_SIDE) / gain_n
            + sum(nodes[node] for node in PMOS_SIDE) / gain_p)


# count error

def count_offset(capacitance=INTEGRATION_CAPACITANCE, vreset=VRESET, vref=VREF, current=DISCHARGE_CURRENT,
                 period=COUNT_PERIOD):
    """Counts of the pedestal from vreset down to vref, C_int (vreset - vref) / (i_dis T_u)."""
    return capacitance * (vreset - vref) / (current * period)


COUNT_OFFSET = count_offset()


def count_error(capacitance, count, offset=COUNT_OFFSET):
    """Counts lost by a conversion of ideal count to a switched node of capacitance F."""
    return -capacitance / (INTEGRATION_CAPACITANCE + capacitance) * (count - offset)


# span

def span(current, cap_factor, output_capacitance, tail_error=-TAIL_ERROR):
    """+FS to -FS span of out in V, for a row difference current at 100 mV."""
    charge = 2 * ROWS * CODE * current * (1 + tail_error) * COUNT_PERIOD
    return charge / (INTEGRATION_CAPACITANCE * cap_factor + output_capacitance)


def worst_corner(spans):
    """(corner, span) of the smallest span."""
    if not spans:
        raise ValueError("no spans to judge")
    return min(spans.items(), key=lambda item: item[1])


def check_spans(spans, limit=SPAN_LIMIT):
    corner, smallest = worst_corner(spans)
    if smallest < limit:
        raise SpanError(f"the span at {corner} is {smallest * 1e3:.1f} mV, below {limit * 1e3:.0f} mV")
    return corner, smallest


def output_capacitances(wiring=WIRING, folder=None, stacks=None):
    """{corner: F} on out besides C_int: the drains of casco and caso at the corner's models and the out
    wiring, which is taken as extracted at every corner."""
    check_wiring(wiring)
    return {corner: device_capacitances(corner, folder, stacks)["out"] + wiring["out"] for corner in ROW_CURRENTS}


def corner_spans(outputs, tail_error=-TAIL_ERROR, currents=None):
    currents = currents or ROW_CURRENTS
    return {corner: span(currents[corner], CAP_FACTORS[corner], outputs[corner], tail_error) for corner in currents}


# summary

def summary(folder=None, wiring=None, models=None):
    """Rows of the count error table and of the span table, the node capacitances at tt and the spans with
    the tails 2 % low."""
    wiring = WIRING if wiring is None else wiring
    nodes = node_capacitances(wiring, "tt", models)
    gains = cascode_gains((ZERO_INPUT_CURRENT, *FULL_SCALE_CURRENTS), "tt", folder)
    low, high = FULL_SCALE_CURRENTS

    # which cascode carries which current at full scale is not tracked, so take the larger capacitance
    zero = (gains["nmos", ZERO_INPUT_CURRENT], gains["pmos", ZERO_INPUT_CURRENT])
    full = max(((gains["nmos", low], gains["pmos", high]), (gains["nmos", high], gains["pmos", low])),
               key=lambda pair: follow_capacitance(nodes, *pair))

    def ff(value):
        return f"{value * 1e15:.2f} fF"

    counts = []
    for vector, count in COUNTS.items():
        counts.append(["first (so)", vector, f"{count:.1f}", "", "", ff(FIRST_LAYOUT_CAPACITANCE),
                       f"{count_error(FIRST_LAYOUT_CAPACITANCE, count):.2f}"])
    for vector, count in COUNTS.items():
        gain_n, gain_p = zero if vector == "zero" else full
        capacitance = follow_capacitance(nodes, gain_n, gain_p)
        counts.append(["current (cascode sources)", vector, f"{count:.1f}", f"{gain_n:.1f}", f"{gain_p:.0f}",
                       ff(capacitance), f"{count_error(capacitance, count):.2f}"])

    outputs = output_capacitances(wiring, models)
    low_spans = corner_spans(outputs, -TAIL_ERROR)
    high_spans = corner_spans(outputs, TAIL_ERROR)
    spans = []
    for corner in ROW_CURRENTS:
        spans.append([corner, f"{ROW_CURRENTS[corner] * 1e9:.4f} nA",
                      ff(INTEGRATION_CAPACITANCE * CAP_FACTORS[corner]), ff(outputs[corner]),
                      f"{low_spans[corner] * 1e3:.1f} mV", f"{high_spans[corner] * 1e3:.1f} mV"])
    return counts, spans, nodes, low_spans


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo.switching",
                        description="count error of the switched output nodes and the out span at each corner")
    parser.add_argument("--folder", help="parent of the ngspice run folders (a temporary folder by default)")
    args = parser.parse_args(argv)
    cli.check_folder(parser, "--folder", args.folder)
    cli.check_simulator(parser)
    try:
        counts, spans, nodes, low_spans = summary(args.folder)
    except (ValueError, *cli.ERRORS) as error:
        cli.stop(parser, error)

    print(table(["Layout", "Input", "Ideal count", "A_n", "A_p", "Switched C", "Count error"], counts))
    print(f"Count offset {COUNT_OFFSET:.2f} counts. Nodes at tt, devices and wiring: "
          + ", ".join(f"{node} {value * 1e15:.1f} fF" for node, value in nodes.items()) + ".")
    print()
    print(table(["Corner", "Row dI at 100 mV", "C_int", "C_out", "Span, tails -2 %", "Span, tails +2 %"], spans))
    try:
        corner, smallest = check_spans(low_spans)
    except SpanError as error:
        cli.stop(parser, error)
    print(f"Worst corner {corner} at {smallest * 1e3:.1f} mV, at least {SPAN_LIMIT * 1e3:.0f} mV.")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo.switching"))
