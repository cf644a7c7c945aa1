from dataclasses import dataclass

from . import spice
from .circuit import Circuit

POINTS = (-0.1, 0.0, 0.1)


@dataclass(frozen=True)
class Form:
    """One candidate row for a G_m deck: a sizing.Row (voltage-controlled degeneration) or a
    doublet.Doublet, with the doublet's diode count and whether both of its pairs are drawn."""

    key: str
    label: str
    row: object
    diodes: int = 2
    doublet: bool = True

    @property
    def degenerated(self):
        return hasattr(self.row, "arrangement")


# voltage-controlled degeneration

def degeneration_circuit(row, name="gm_row", tails=False):
    """Schematic of one row in row.arrangement, with ideal tails left open at ta (and tb for the
    bridge), or with its tail chains on vbn and vcn."""
    tail_ports = ["ta"] if row.arrangement == "series" else ["ta", "tb"]
    ports = ["wp", "wn", "vc", "dp", "dn"] + (["vbn", "vcn"] if tails else tail_ports) + ["vss"]
    circuit = Circuit(name, ports)
    pair = dict(w=row.pair_width, l=row.pair_length, m=row.units)
    degeneration = dict(w=row.degeneration_width, l=row.degeneration_length, m=row.units)
    if row.arrangement == "series":
        circuit.add("nmos", "p", pair, d="dp", g="wp", s="sp", b="vss")
        circuit.add("nmos", "n", pair, d="dn", g="wn", s="sn", b="vss")
        circuit.add("nmos", "dp", degeneration, d="sp", g="vc", s="ta", b="vss")
        circuit.add("nmos", "dn", degeneration, d="sn", g="vc", s="ta", b="vss")
    else:
        circuit.add("nmos", "p", pair, d="dp", g="wp", s="ta", b="vss")
        circuit.add("nmos", "n", pair, d="dn", g="wn", s="tb", b="vss")
        circuit.add("nmos", "bridge", degeneration, d="ta", g="vc", s="tb", b="vss")
    if tails:
        for node in tail_ports:
            add_chain(circuit, f"tail_{node}", row.tail_chain(), node)
    return circuit


def add_chain(circuit, name, chain, drain, source="vss"):
    """The tail chain in series from drain down to source, gates as tail_chain gives them."""
    nodes = [drain] + [f"{name}_{index}" for index in range(1, len(chain))] + [source]
    for index, (gate, width, length) in enumerate(chain):
        circuit.add("nmos", f"{name}{index}", dict(w=width, l=length), d=nodes[index], g=gate,
                    s=nodes[index + 1], b="vss")


def reference_chain(row, bias=None, name="tail_reference"):
    """Copies of the tail chain fed by a current into vcn, with every gate on its own drain: the
    cascode units on vcn and the mirror units on vbn. Without bias one copy as wide as the tail,
    with it the bias cell's reference branch, doubled cascodes included."""
    units, doubled, width = (1, 0, None) if bias is None else (bias.reference_units, bias.doubled_cascodes,
                                                                bias.unit_width)
    chain = [(gate, width or unit_width, length) for gate, unit_width, length in row.tail_chain()]
    top = [link for link in chain if link[0] == "vcn"]
    bottom = [link for link in chain if link[0] == "vbn"]
    circuit = Circuit(name, ["vcn", "vbn", "vss"])
    for unit in range(units):
        add_chain(circuit, f"c{unit}_", top, "vcn", "vbn")
        if unit < doubled:
            add_chain(circuit, f"d{unit}_", top, "vcn", "vbn")
        add_chain(circuit, f"m{unit}_", bottom, "vbn")
    return circuit


def source_node(row):
    """Net of the p leg's pair source, relative to the row's subcircuit."""
    return "sp" if row.arrangement == "series" else "ta"


# doublet

def _leg(circuit, name, gate, drain, tail, width, units, row, diodes):
    nodes = ([f"{name}s"] + [f"{name}m{k}" for k in range(1, diodes)])[:diodes] + [tail]
    circuit.add("nmos", name, dict(w=width, l=row.pair_length, m=units), d=drain, g=gate, s=nodes[0], b="vss")
    for k in range(diodes):
        top, bottom = nodes[k], nodes[k + 1]
        circuit.add("nmos", f"{name}d{k + 1}", dict(w=width, l=row.diode_length, m=units),
                    d=top, g=top, s=bottom, b="vss")


def doublet_circuit(row, diodes=2, doublet=True, name="gm_row"):
    """Schematic of one doublet row with ideal tails left open at ta (and tb for a doublet).

    With doublet False and an asymmetry other than 1 the circuit is pair a alone.
    """
    narrow = (row.unit_width, 2)
    # keep the layout's finger widths. The kit's narrow-width effect gives the wide fingers more
    # current per um, so the wide leg carries well over A times the narrow leg's current.
    wide = (row.wide_width, 4)
    if not doublet:
        circuit = Circuit(name, ["wp", "wn", "dp", "dn", "ta", "vss"])
        _leg(circuit, "a1", "wp", "dp", "ta", *(narrow if row.asymmetry == 1 else wide), row, diodes)
        _leg(circuit, "a2", "wn", "dn", "ta", *narrow, row, diodes)
        return circuit

    circuit = Circuit(name, ["wp", "wn", "dp", "dn", "ta", "tb", "vss"])
    _leg(circuit, "a1", "wp", "dp", "ta", *wide, row, diodes)
    _leg(circuit, "a2", "wn", "dn", "ta", *narrow, row, diodes)
    _leg(circuit, "b1", "wp", "dp", "tb", *narrow, row, diodes)
    _leg(circuit, "b2", "wn", "dn", "tb", *wide, row, diodes)
    return circuit


# G_m decks

def tag(point):
    millivolts = round(point * 1000)
    return ("m" if millivolts < 0 else "p") + str(abs(millivolts))


def _tails(form):
    if form.degenerated:
        return ["ta"] if form.row.arrangement == "series" else ["ta", "tb"]
    return ["ta", "tb"] if form.doublet else ["ta"]


def deck(entries, corner, points=POINTS, vc_offset=0.0):
    """One testbench for every (form, tail current) entry, all driven by the one differential source vw.

    The tail current is the row's total. A degenerated row has vc at vcm + vc_offset.
    """
    lines = [f"* pleqo gm study {corner}", f".lib cornerMOSlv.lib {spice.CORNERS[corner]}", "vw w 0 dc 0 ac 1"]
    for form, current in entries:
        k, row = form.key, form.row
        if form.degenerated:
            circuit = degeneration_circuit(row, name=f"row_{k}")
            # doublet entries give the current of each pair's tail
            share = current / len(_tails(form))
        else:
            circuit = doublet_circuit(row, form.diodes, form.doublet, name=f"row_{k}")
            share = current
        lines.append(circuit.spice().rstrip())
        lines += [
            f"vcm_{k} cm_{k} 0 {row.vcm}",
            f"ep_{k} wp_{k} cm_{k} w 0 0.5",
            f"en_{k} wn_{k} cm_{k} w 0 -0.5",
            f"vdp_{k} dp_{k} 0 {row.vsum}",
            f"vdn_{k} dn_{k} 0 {row.vsum}",
        ]
        nodes = []
        for tail in _tails(form):
            lines.append(f"i{tail}_{k} {tail}_{k} 0 {share:.6g}")
            nodes.append(f"{tail}_{k}")
        if form.degenerated:
            lines.append(f"vc_{k} vc_{k} 0 {row.vcm + vc_offset:.6g}")
            pins = f"wp_{k} wn_{k} vc_{k} dp_{k} dn_{k} {' '.join(nodes)}"
        else:
            pins = f"wp_{k} wn_{k} dp_{k} dn_{k} {' '.join(nodes)}"
        lines.append(f"x{k} {pins} 0 row_{k}")

    lines += [".control", "op"]
    for form, _ in entries:
        k = form.key
        if form.degenerated:
            source = f"x{k}.{source_node(form.row)}" if form.row.arrangement == "series" else f"ta_{k}"
        else:
            source = f"x{k}.a1s" if form.diodes else f"ta_{k}"
        lines += [f"let vta_{k} = v(ta_{k})", f"let vsource_{k} = v({source})", f"print vta_{k} vsource_{k}"]
    for point in points:
        lines += [f"alter vw dc = {point}", "ac lin 1 1 1"]
        for form, _ in entries:
            name = f"gm_{form.key}_{tag(point)}"
            lines += [f"let {name} = real(i(vdn_{form.key}) - i(vdp_{form.key}))", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(entries, corner, folder=None, points=POINTS, vc_offset=0.0):
    """G_m at each point and the stack voltages at zero weight, per form key."""
    text = spice.run(deck(entries, corner, points, vc_offset), folder, name=f"gm_{corner}")
    results = {}
    for form, current in entries:
        k = form.key
        names = [f"vta_{k}", f"vsource_{k}"] + [f"gm_{k}_{tag(point)}" for point in points]
        found = spice.values(text, names)
        results[k] = dict(
            tail=current,
            gm={point: found[f"gm_{k}_{tag(point)}"] for point in points},
            tail_node=found[f"vta_{k}"],
            source=found[f"vsource_{k}"],
            drain=form.row.vsum,
            common_mode=form.row.vcm,
        )
    return results


def calibrate(entries, target, folder=None, steps=2):
    """Rescales each entry's tail current so that G_m(0) meets target at tt.

    G_m is close to proportional to the tail current in weak inversion, so each step multiplies
    the current by target / G_m(0).
    """
    for _ in range(steps):
        found = measure(entries, "tt", folder, points=(0.0,))
        entries = [(form, current * target / found[form.key]["gm"][0.0]) for form, current in entries]
    return entries


# tail bias and mismatch

# tail node at zero weight and tt, as the extracted rows give it
TAIL_NODE = 0.59

def tail_bias(row, corner="tt", folder=None, steps=8):
    """vbn and vcn that give the row's own tail chain row.tail_current at zero weight, on nominal
    models. vcn comes from a reference chain carrying row.tail_current, and vbn is trimmed."""
    slope = 1.2 * 0.0259
    lines = [
        "* pleqo tail bias",
        f".lib cornerMOSlv.lib {spice.CORNERS[corner]}",
        degeneration_circuit(row, name="gm_row", tails=True).spice().rstrip(),
        reference_chain(row).spice().rstrip(),
        "vvdd vdd 0 1.2",
        f"iref vdd vcn {row.tail_current:.6g}",
        "xref vcn vref 0 tail_reference",
        f"vcm wp 0 {row.vcm}",
        f"vwn wn 0 {row.vcm}",
        f"vc vc 0 {row.vcm}",
        f"vdp dp 0 {row.vsum}",
        f"vdn dn 0 {row.vsum}",
        "vbias vbn 0 0.05",
        "x1 wp wn vc dp dn vbn vcn 0 gm_row",
        ".control",
        "set vbias_now = 0.05",
        f"repeat {steps}",
        "  alter vbias dc = $vbias_now",
        "  op",
        "  let tail = -i(vdp) - i(vdn)",
        f"  let next = $vbias_now + {slope:.4f} * ln({row.tail_current:.6g} / tail)",
        '  set vbias_now = "$&next"',
        "end",
        "alter vbias dc = $vbias_now",
        "op",
        "let vbn = v(vbn)",
        "let vcn = v(vcn)",
        "let tail = -i(vdp) - i(vdn)",
        "print vbn vcn tail",
        ".endc",
        ".end",
    ]
    found = spice.values(spice.run("\n".join(lines) + "\n", folder, name="tail_bias"), ["vbn", "vcn", "tail"])
    if abs(found["tail"] / row.tail_current - 1) > 1e-3:
        raise spice.SpiceError(f"tail bias did not converge: {found['tail'] * 1e9:.4g} nA at vbn = "
                               f"{found['vbn']:.4f} V")
    return found["vbn"], found["vcn"]


def monte_carlo(row, samples=40, seed=spice.SEED, folder=None, tails=True):
    """Input offset (V) and G_m(0) (S) of samples copies of the row on mos_tt_mismatch.

    With tails the rows carry their own tail devices at the nominal vbn, so G_m(0) includes the
    tail's mismatch. Without, each row has an ideal tail of row.tail_current. Offset is I_diff(0) / G_m(0).
    """
    lines = ["* pleqo row monte carlo", f".option seed={seed}", ".param mm_ok=1",
             ".lib cornerMOSlv.lib mos_tt_mismatch",
             degeneration_circuit(row, name="gm_row", tails=tails).spice().rstrip(),
             f"vcm cm 0 {row.vcm}", f"vc vc 0 {row.vcm}", "ep wp cm w 0 0.5", "en wn cm w 0 -0.5",
             "vw w 0 dc 0 ac 1"]
    if tails:
        vbn, vcn = tail_bias(row, folder=folder)
        lines += [f"vbias vbn 0 {vbn:.6f}", f"vcascode vcn 0 {vcn:.6f}"]
    for k in range(samples):
        lines += [f"vdp{k} dp{k} 0 {row.vsum}", f"vdn{k} dn{k} 0 {row.vsum}"]
        if tails:
            nodes = "vbn vcn"
        else:
            nodes = []
            for tail in ["ta"] if row.arrangement == "series" else ["ta", "tb"]:
                share = row.tail_current / (1 if row.arrangement == "series" else 2)
                lines.append(f"i{tail}{k} {tail}{k} 0 {share:.6g}")
                nodes.append(f"{tail}{k}")
            nodes = " ".join(nodes)
        lines.append(f"x{k} wp wn vc dp{k} dn{k} {nodes} 0 gm_row")
    return run_samples(lines, samples, folder, "row_mc")


def tail_monte_carlo(row, bias, samples=40, seed=spice.SEED, folder=None):
    """Relative error of a tail chain's current against its set value in samples copies of the
    bias cell's reference branch driving one tail, on mos_tt_mismatch, drain at the tail node."""
    currents = bias.currents(row)
    reference = reference_chain(row, bias, name="reference")
    tail = Circuit("tail", ["ta", "vbn", "vcn", "vss"])
    add_chain(tail, "t", row.tail_chain(), "ta")

    lines = ["* pleqo tail monte carlo", f".option seed={seed}", ".param mm_ok=1",
             ".lib cornerMOSlv.lib mos_tt_mismatch", reference.spice().rstrip(), tail.spice().rstrip(),
             "vvdd vdd 0 1.2"]
    for k in range(samples):
        lines += [f"iref{k} vdd vcn{k} {currents['ibias']:.6g}", f"xref{k} vcn{k} vbn{k} 0 reference",
                  f"vta{k} ta{k} 0 {TAIL_NODE}", f"xtail{k} ta{k} vbn{k} vcn{k} 0 tail"]
    lines += [".control", "op"]
    lines += [f"let error{k} = -i(vta{k}) / {currents['tail']:.6g} - 1" for k in range(samples)]
    lines += [f"print error{k}" for k in range(samples)]
    lines += [".endc", ".end"]
    names = [f"error{k}" for k in range(samples)]
    found = spice.values(spice.run("\n".join(lines) + "\n", folder, name="tail_mc"), names)
    return [found[name] for name in names]


def run_samples(lines, samples, folder=None, name="row_mc"):
    """Runs a deck of samples rows whose drain sources are vdp{k} and vdn{k}, and returns each row's
    (input offset, G_m(0)), the offset from I_diff(0) / G_m(0)."""
    lines = list(lines) + [".control", "op"]
    lines += [f"let idiff{k} = i(vdn{k}) - i(vdp{k})" for k in range(samples)]
    lines += [f"print idiff{k}" for k in range(samples)]
    lines.append("ac lin 1 1 1")
    lines += [f"let gm{k} = real(i(vdn{k}) - i(vdp{k}))" for k in range(samples)]
    lines += [f"print gm{k}" for k in range(samples)]
    lines += [".endc", ".end"]

    names = [f"idiff{k}" for k in range(samples)] + [f"gm{k}" for k in range(samples)]
    found = spice.values(spice.run("\n".join(lines) + "\n", folder, name=name), names)
    return [(found[f"idiff{k}"] / found[f"gm{k}"], found[f"gm{k}"]) for k in range(samples)]
