import math
import statistics
import sys
from dataclasses import dataclass

from . import cli, rows, spice
from .circuit import Circuit
from .report import table

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPERATURE = 27.0

# column budgets
SPAN = 0.5
INTEGRATION_CAPACITANCE = 634e-15
COUNT_PERIOD = 50e-9
FULL_SCALE = 408.0
WEIGHT = 0.1
# the plan's i_dis, which sets one count, until the discharge cell is sized
DISCHARGE_CURRENT = 28e-9

# kit figures in weak inversion (F/um2, V.um)
GATE_CAPACITANCE = 1.57e-15
AVT_NMOS = 3.9e-3
AVT_PMOS = 2.2e-3

# row budgets
OFFSET_LIMIT = 4e-3
GAIN_LIMIT = 0.03
FLATNESS_LIMIT = 0.15
CELL_WIDTH = 30.0
CELL_HEIGHT = 40.0

# n of sg13_lv_nmos in weak inversion at tt, only for first guesses of tail currents
SLOPE_FACTOR = 1.22


def require_positive(sizes, names):
    """Raises ValueError naming the first of names that is not positive on sizes."""
    for name in names:
        if getattr(sizes, name) <= 0:
            raise ValueError(f"{name} must be positive, not {getattr(sizes, name)}")


@dataclass(frozen=True)
class Row:
    """Sizes of one row in the voltage-controlled degeneration form (gm_cell).

    Lengths and widths in um (widths per unit), currents in A, voltages in V. Each pair and
    degeneration device is drawn as units in parallel.
    """

    vcm: float = 0.7
    vsum: float = 1.0
    tail_current: float = 3.05e-9
    arrangement: str = "series"
    ratio: float = 2.0
    pair_width: float = 4.0
    pair_length: float = 3.0
    degeneration_length: float = 4.5
    units: int = 2
    tail_width: float = 2.7
    tail_length: float = 5.0
    tail_units: int = 4
    tail_cascodes: int = 1
    inverter_width: float = 0.3
    inverter_length: float = 0.13
    steer_width: float = 1.0
    steer_length: float = 0.13

    def __post_init__(self):
        if self.arrangement not in ("series", "bridge"):
            raise ValueError(f"arrangement must be series or bridge, not {self.arrangement!r}")
        for name in ("ratio", "pair_width", "pair_length", "degeneration_length", "tail_current",
                     "tail_width", "tail_length", "units", "tail_units"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        if self.arrangement == "bridge" and self.tail_units % 2:
            raise ValueError(f"a bridge row splits its tail in two, so tail_units must be even, not {self.tail_units}")
        if not 0 < self.tail_cascodes < self.tail_units:
            raise ValueError(f"tail_cascodes must leave at least one of the {self.tail_units} tail units to the "
                             f"mirror, not {self.tail_cascodes}")

    @property
    def degeneration_width(self):
        """Width per unit that puts beta of the pair device over beta of its degeneration at L.

        The bridge stands for two series devices in one, so it is half as wide.
        """
        width = self.pair_width * self.degeneration_length / (self.pair_length * self.ratio)
        if self.arrangement == "bridge":
            width /= 2
        return round(width, 2)

    @property
    def pair_area(self):
        return self.units * self.pair_width * self.pair_length

    @property
    def degeneration_area(self):
        return self.units * self.degeneration_width * self.degeneration_length

    @property
    def tail_area(self):
        """Gate area of the tail's mirror units, which set its matching; the cascode units barely move it."""
        return (self.tail_units - self.tail_cascodes) * self.tail_width * self.tail_length

    def tail_chain(self):
        """(gate, width, length) of each tail unit from the tail node down to vss, all in series.

        Every tail is one chain, so that the mirror is long enough for its gate to sit well above
        vss at every corner. A bridge row has one chain per side, each half as wide.
        """
        width = self.tail_width / self.tail_count
        return [("vcn" if index < self.tail_cascodes else "vbn", width, self.tail_length)
                for index in range(self.tail_units)]

    @property
    def tail_count(self):
        return 1 if self.arrangement == "series" else 2


def design():
    return Row()


@dataclass(frozen=True)
class Bias:
    """Sizes of the bias cell's NMOS cascode mirror. Every unit is a chain like a row's tail, cascode
    units on vcn above mirror units on vbn, unit_width wide.

    The reference branch carries ibias with its cascode gates and its mirror gates on their own drains
    (vcn and vbn). Its cascode runs at V_DS = V_GS and so needs more gate voltage than a saturated
    output cascode, which puts every output's mirror drain above vbn where that matters most, at ff.
    doubled_cascodes of its units therefore carry a second cascode strip, which lowers vcn by about
    as much. The units are wider than the tail's so that i_dis comes to about 9.3 tail currents with
    whole units.

    vcp, the gate of the summing nets' PMOS cascodes, is a PMOS diode of level_width by the sum of
    level_lengths on level_units of the mirror's current. Its long gate puts it about 0.2 V further
    from vdd than a cascode unit at the summing nets' current, so the summing nets sit near 1 V.
    hold_units sink the dump holder's sense current. Both sit in a mirror of their own, side_rows row
    pairs high.
    """

    unit_width: float = 2.8
    reference_units: int = 16
    doubled_cascodes: int = 8
    discharge_units: int = 9
    pedestal_units: int = 9
    fold_units: int = 10
    hold_units: int = 8
    level_units: int = 4
    level_width: float = 0.3
    level_lengths: tuple = (10.0, 10.0, 10.0, 10.0)
    rows: int = 4
    side_rows: int = 4

    def __post_init__(self):
        require_positive(self, ("unit_width", "reference_units", "discharge_units", "pedestal_units", "fold_units",
                                "hold_units", "level_units", "level_width", "rows", "side_rows"))
        if not 0 <= self.doubled_cascodes <= self.reference_units:
            raise ValueError(f"doubled_cascodes must lie from 0 to the {self.reference_units} reference units, "
                             f"not {self.doubled_cascodes}")

    def unit_current(self, row):
        """Current of one unit when a row's tail carries row.tail_current, scaled by width alone."""
        return row.tail_current * self.unit_width / row.tail_width

    def currents(self, row):
        """Set values in A of ibias and of each output of the bias cell."""
        unit = self.unit_current(row)
        return dict(ibias=self.reference_units * unit, tail=row.tail_current,
                    discharge=self.discharge_units * unit, pedestal=self.pedestal_units * unit,
                    fold=self.fold_units * unit, hold=self.hold_units * unit, level=self.level_units * unit)


def bias_design():
    return Bias()


@dataclass(frozen=True)
class Holder:
    """Sizes of the dump holder, a flipped voltage follower on the dump net.

    The sense device is a summing-net cascode unit on vcp and carries the bias cell's hold current,
    which lies between the cascode currents of the summing nets with no row and with every row on
    them. The source device feeds the sense current and the dump current from vdd, and its long gate
    keeps the sense device's drain at least 0.2 V below dump.
    """

    cascode_width: float = 4.0
    cascode_length: float = 1.0
    source_width: float = 0.3
    source_length: float = 10.0

    def __post_init__(self):
        require_positive(self, ("cascode_width", "cascode_length", "source_width", "source_length"))


def holder_design():
    return Holder()


@dataclass(frozen=True)
class Subtractor:
    """Sizes of the folded subtractor.

    A fold unit is one long PMOS on ifold, fold_lengths in series, and each fold source and the fold
    diode take fold_units of them. An NMOS mirror unit is one long device on the mirror gate,
    mirror_lengths in series, and each side takes mirror_units; its long narrow units lift the mirror
    gate above the leakage floor at ff. The mirror's cascodes sit in the switch row: a diode on the
    input node above the mirror's diode and, on the mirror's output, one cascode to out and one to
    park. sum_n's cascode, the dump holder's sense unit like sum_p's, is split the same way. Steering
    switches of minimum size join the mirror's output and sum_n to the source of one cascode of each
    pair. The NMOS cascodes are long for their gain, because the mirror's output node carries the
    long wire to the mirror and follows out by the inverse of that gain. The chop switches are PMOS,
    off with their gates at vdd.
    """

    fold_width: float = 2.8
    fold_lengths: tuple = (5.0, 5.0, 5.0, 5.0)
    fold_units: int = 4
    fold_rows: int = 2
    mirror_width: float = 2.1
    mirror_lengths: tuple = (10.0,) * 4
    mirror_units: int = 4
    mirror_rows: int = 4
    cascode_width: float = 0.5
    cascode_length: float = 2.0
    steer_width: float = 0.3
    steer_length: float = 0.13
    switch_width: float = 1.0
    switch_length: float = 0.13
    inverter_width: float = 0.3
    inverter_length: float = 0.13

    def __post_init__(self):
        require_positive(self, ("fold_width", "fold_units", "fold_rows", "mirror_width", "mirror_units",
                                "mirror_rows", "cascode_width", "cascode_length", "steer_width", "steer_length",
                                "switch_width", "switch_length", "inverter_width", "inverter_length"))

    @property
    def fold_area(self):
        return self.fold_units * self.fold_width * sum(self.fold_lengths)

    @property
    def mirror_area(self):
        return self.mirror_units * self.mirror_width * sum(self.mirror_lengths)


def subtractor_design():
    return Subtractor()


@dataclass(frozen=True)
class Reset:
    """Sizes of the reset switch, a transmission gate from out to vreset, and of its inverter. The
    gate is of minimum size, because its channel charge lands on out when rst falls."""

    switch_width: float = 0.3
    switch_length: float = 0.13
    inverter_width: float = 0.3
    inverter_length: float = 0.13

    def __post_init__(self):
        require_positive(self, ("switch_width", "switch_length", "inverter_width", "inverter_length"))


def reset_design():
    return Reset()


def thermal_voltage(celsius=TEMPERATURE):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def gm_target(span=SPAN, capacitance=INTEGRATION_CAPACITANCE, period=COUNT_PERIOD, full_scale=FULL_SCALE):
    """Row G_m that puts the +FS to -FS difference at span on the integration capacitor."""
    return span * capacitance / (full_scale * period)


def count_charge(current=DISCHARGE_CURRENT, period=COUNT_PERIOD):
    """Charge of one count of the column: i_dis for one T_u."""
    return current * period


def flatness(gm, weight=WEIGHT):
    """Worst of |G_m(+-weight) / G_m(0) - 1| for a mapping of weight to G_m."""
    return max(abs(gm[sign * weight] / gm[0.0] - 1) for sign in (1, -1))


def gate_capacitance(area):
    """Weak-inversion gate capacitance of area um2."""
    return GATE_CAPACITANCE * area


def time_constant(capacitance, current, n):
    """tau = C n U_T / I of a node driven by a weak-inversion device carrying current."""
    return capacitance * n * thermal_voltage() / current


def offset_error(sigma, rows=8, code=255, full_scale=FULL_SCALE):
    """sigma of the +FS vector's error as a fraction of FS, from independent row offsets of sigma volts."""
    return math.sqrt(rows) * code * sigma / full_scale


def gain_error(sigma, rows=8, weight=WEIGHT, code=255, full_scale=FULL_SCALE):
    """sigma of the +FS vector's error as a fraction of FS, from independent relative G_m errors of sigma."""
    return math.sqrt(rows) * weight * code * sigma / full_scale


# weak-inversion equations of the degenerated row

def _y(weight, n):
    return weight / (2 * n * thermal_voltage())


def differential_current(weight, tail_current, ratio, n):
    """I_dp - I_dn = I_t sinh(y) / (L + cosh y) with y = w / (2 n U_T)."""
    y = _y(weight, n)
    return tail_current * math.sinh(y) / (ratio + math.cosh(y))


def transconductance(weight, tail_current, ratio, n):
    """G_m(w) = I_t / (2 n U_T) (L cosh y + 1) / (L + cosh y)^2."""
    y = _y(weight, n)
    shape = (ratio * math.cosh(y) + 1) / (ratio + math.cosh(y)) ** 2
    return tail_current / (2 * n * thermal_voltage()) * shape


def gm_ratio(weight, ratio, n):
    return transconductance(weight, 1.0, ratio, n) / transconductance(0.0, 1.0, ratio, n)


def tail_for_gm(target, ratio, n):
    """Tail current that puts G_m(0) at target, I_t = 2 n U_T (L + 1) G_m."""
    return 2 * n * thermal_voltage() * (ratio + 1) * target


# kit figures at the row's operating point

def device_probe(row, source, tail_node, corner="tt", folder=None):
    """Small-signal figures of single sg13_lv_nmos devices biased as in the row at zero weight.

    The pair device has its gate at vcm, its source at source and its drain at vsum. The
    degeneration device has its gate at vcm, its drain at source and its source at tail_node (both
    at the same voltage in a bridge). Each copy is driven by ac on one terminal. Conductances are in
    S, capacitances in F at the node of the terminal. The tail's n comes from the subthreshold slope
    of its mirror units in series over +-10 % of its own current, with the drain at tail_node.
    """
    pair = f"sg13_lv_nmos w={row.pair_width}u l={row.pair_length}u ng=1 m={row.units}"
    degeneration = f"sg13_lv_nmos w={row.degeneration_width}u l={row.degeneration_length}u ng=1 m={row.units}"
    tail_current = row.tail_current / row.tail_count
    tail = Circuit("probe_tail", ["d", "vbn", "vss"])
    rows.add_chain(tail, "t", [link for link in row.tail_chain() if link[0] == "vbn"], "d")
    frequency = 1e3
    omega = 2 * math.pi * frequency
    lines = [
        "* pleqo row device probe",
        f".lib cornerMOSlv.lib {spice.CORNERS[corner]}",
        f"vgate_a g_a 0 dc {row.vcm} ac 1",
        f"vsource_a s_a 0 {source:.6g}",
        f"vdrain_a d_a 0 {row.vsum}",
        f"xpair_a d_a g_a s_a 0 {pair}",
        f"vgate_b g_b 0 {row.vcm}",
        f"vsource_b s_b 0 dc {source:.6g} ac 1",
        f"vdrain_b d_b 0 {row.vsum}",
        f"xpair_b d_b g_b s_b 0 {pair}",
        f"vgate_c g_c 0 {row.vcm}",
        f"vsource_c s_c 0 {tail_node:.6g}",
        f"vdrain_c d_c 0 dc {source:.6g} ac 1",
        f"xdegeneration_c d_c g_c s_c 0 {degeneration}",
        f"vgate_d g_d 0 {row.vcm}",
        f"vsource_d s_d 0 dc {tail_node:.6g} ac 1",
        f"vdrain_d d_d 0 {source:.6g}",
        f"xdegeneration_d d_d g_d s_d 0 {degeneration}",
        f"vgate_e g_e 0 dc {row.vcm} ac 1",
        f"vsource_e s_e 0 {tail_node:.6g}",
        f"vdrain_e d_e 0 {source:.6g}",
        f"xdegeneration_e d_e g_e s_e 0 {degeneration}",
        "vgate_t g_t 0 0",
        f"vdrain_t d_t 0 {tail_node:.6g}",
        tail.spice().rstrip(),
        "xtail d_t g_t 0 probe_tail",
        ".control",
        "op",
        "let pair_current = -i(vdrain_a)",
        "print pair_current",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let gm_pair = -real(i(vdrain_a))",
        "let gs_pair = -real(i(vsource_b))",
        f"let cs_pair = -imag(i(vsource_b)) / {omega:.6g}",
        "let gd_degeneration = -real(i(vdrain_c))",
        f"let cd_degeneration = -imag(i(vdrain_c)) / {omega:.6g}",
        "let gs_degeneration = -real(i(vsource_d))",
        f"let cs_degeneration = -imag(i(vsource_d)) / {omega:.6g}",
        "let gm_degeneration = -real(i(vdrain_e))",
        "print gm_pair gs_pair cs_pair gd_degeneration cd_degeneration gs_degeneration cs_degeneration",
        "print gm_degeneration",
        "dc vgate_t 0 0.6 0.0005",
        "let tail = -i(vdrain_t)",
        f"meas dc vlow when tail={tail_current / 1.1:.6g}",
        f"meas dc vhigh when tail={tail_current * 1.1:.6g}",
        ".endc",
        ".end",
    ]
    names = ["pair_current", "gm_pair", "gs_pair", "cs_pair", "gd_degeneration", "cd_degeneration",
             "gs_degeneration", "cs_degeneration", "gm_degeneration", "vlow", "vhigh"]
    found = spice.values(spice.run("\n".join(lines) + "\n", folder, name="row_devices"), names)
    probe = {name: found[name] for name in names if name not in ("vlow", "vhigh")}
    probe["n_tail"] = (found["vhigh"] - found["vlow"]) / (2 * math.log(1.1) * thermal_voltage())
    return probe


def effective_ratio(row, probe):
    """L_eff = g_s of the pair over g_d of its degeneration, which counts twice in a bridge."""
    return probe["gs_pair"] / (probe["gd_degeneration"] * (1 if row.arrangement == "series" else 2))


def slope_factor(probe):
    """n = g_s / g_m of the pair device."""
    return probe["gs_pair"] / probe["gm_pair"]


def operating_point(row=None, corner="tt", folder=None):
    """Node voltages and simulated G_m of the row with an ideal tail of row.tail_current, with the
    device probe at those voltages and the L_eff and n it gives."""
    row = row or design()
    found = rows.measure([(rows.Form("r", "row", row), row.tail_current)], corner, folder)["r"]
    probe = device_probe(row, found["source"], found["tail_node"], corner, folder)
    return dict(found, **probe, ratio=effective_ratio(row, probe), n=slope_factor(probe))


def gate_shift_offset(row=None, shift=1e-3, corner="tt", folder=None):
    """Input offset per volt of a shift of the p leg's degeneration gate, series rows only.

    The weak-inversion model gives L_eff, because a leg's current follows its degeneration gate L
    times as strongly as its pair gate.
    """
    row = row or design()
    if row.arrangement != "series":
        raise ValueError("a bridge row has no degeneration gate of its own per leg")
    circuit = rows.degeneration_circuit(row, name="shifted_row")
    circuit.ports.insert(circuit.ports.index("vc") + 1, "vcp")
    next(device for device in circuit.devices if device.name == "dp").pins["g"] = "vcp"
    lines = [
        "* pleqo degeneration gate shift",
        f".lib cornerMOSlv.lib {spice.CORNERS[corner]}",
        circuit.spice().rstrip(),
        f"vcm cm 0 {row.vcm}",
        "vw w 0 dc 0 ac 1",
        "ep wp cm w 0 0.5",
        "en wn cm w 0 -0.5",
        f"vc vc 0 {row.vcm}",
        f"vcp vcp 0 {row.vcm + shift:.6g}",
        f"vdp dp 0 {row.vsum}",
        f"vdn dn 0 {row.vsum}",
        f"ita ta 0 {row.tail_current:.6g}",
        "x1 wp wn vc vcp dp dn ta 0 shifted_row",
        ".control",
        "op",
        "let idiff = i(vdn) - i(vdp)",
        "print idiff",
        "ac lin 1 1 1",
        "let gm = real(i(vdn) - i(vdp))",
        "print gm",
        ".endc",
        ".end",
    ]
    found = spice.values(spice.run("\n".join(lines) + "\n", folder, name="gate_shift"), ["idiff", "gm"])
    return found["idiff"] / found["gm"] / shift


def node_ratio(point):
    """The large-signal ratio exp((V_s - V_ta) / U_T) - 1 of a series row, which the flatness does not follow."""
    return math.exp((point["source"] - point["tail_node"]) / thermal_voltage()) - 1


# time constants

def node_conductances(row, ratio):
    """Conductance of the pair source node and of the tail node at zero weight, each with its
    neighbours held.

    The source node sees g_s of the pair device, I_leg / U_T, and g_d of the degeneration device,
    I_leg / (L U_T), so I_leg (1 + 1/L) / U_T. The tail node sees the degeneration sources, each
    carrying its forward current I_leg (1 + 1/L), so I_t (1 + 1/L) / U_T. If the source nodes are
    left free, the tail node sees only I_t / U_T at low frequency. In a bridge the source node is
    also the tail node, and the bridge counts twice in differential mode, which gives the same
    I_leg (1 + 1/L) / U_T.
    """
    leg = row.tail_current / 2
    source = leg * (1 + 1 / ratio) / thermal_voltage()
    if row.arrangement == "bridge":
        return dict(source=source, tail=source)
    return dict(source=source, tail=row.tail_current * (1 + 1 / ratio) / thermal_voltage())


def node_capacitances(row):
    """Gate capacitance at the pair source node and at the tail node, from GATE_CAPACITANCE.

    Half of each degeneration gate is counted at each of its terminals, since that device runs
    near V_DS = 0. The pair gate is left out, because in weak inversion it couples almost only to
    the bulk. Junctions and wiring are left to extraction. The device probe puts about a tenth of
    each gate on each terminal, so these figures are upper estimates.
    """
    half = gate_capacitance(row.degeneration_area) / 2
    if row.arrangement == "bridge":
        return dict(source=half, tail=half)
    return dict(source=half, tail=2 * half)


def node_time_constants(row, ratio):
    """tau = C / G of the pair source node and of the tail node.

    Both nodes are driven through device sources, whose conductance carries no n, so tau = C n U_T / I
    turns into the node capacitance over the conductance of node_conductances.
    """
    conductances = node_conductances(row, ratio)
    capacitances = node_capacitances(row)
    return {node: capacitances[node] / conductances[node] for node in conductances}


def probe_conductances(row, point):
    if row.arrangement == "bridge":
        source = point["gs_pair"] + 2 * point["gd_degeneration"]
        return dict(source=source, tail=source)
    return dict(source=point["gs_pair"] + point["gd_degeneration"], tail=2 * point["gs_degeneration"])


def probe_time_constants(row, point):
    """tau of the same nodes from the device probe's conductances and terminal capacitances."""
    conductances = probe_conductances(row, point)
    source = point["cs_pair"] + point["cd_degeneration"]
    capacitances = dict(source=source, tail=source if row.arrangement == "bridge" else 2 * point["cs_degeneration"])
    return {node: capacitances[node] / conductances[node] for node in conductances}


# mismatch

def threshold_sigma(area, avt=AVT_NMOS):
    """sigma of V_T of a device of area um2, all its units together."""
    return avt / math.sqrt(area)


def offset_sigma(row, ratio, avt=AVT_NMOS):
    """Input offset sigma of the pair and degeneration devices, ideal tails.

    A threshold shift of a degeneration device moves the input by L times as much. The bridge
    carries no current at zero weight, so it adds no offset.
    """
    pair = threshold_sigma(row.pair_area, avt)
    if row.arrangement == "bridge":
        return math.sqrt(2) * pair
    degeneration = threshold_sigma(row.degeneration_area, avt)
    return math.sqrt(2 * (pair ** 2 + ratio ** 2 * degeneration ** 2))


def tail_offset_sigma(row, ratio, n, n_tail, avt=AVT_NMOS):
    """Input offset sigma of a bridge row from the mismatch of its two tails, zero for a series row.

    A relative difference e of the two tail currents shifts the input by L n U_T e.
    """
    if row.arrangement == "series":
        return 0.0
    side = threshold_sigma(row.tail_area / 2, avt) / (n_tail * thermal_voltage())
    return math.sqrt(2) * ratio * n * thermal_voltage() * side


def gm_sigma(row, ratio, n, avt=AVT_NMOS):
    """Relative sigma of G_m(0) from the pair and degeneration devices, ideal tails.

    A series row gives L / ((1 + L) sqrt 2) sqrt(sigma_p^2 + sigma_d^2) / (n U_T), because
    d ln G_m(0) = L / (2 (1 + L)) (dV_p + dV_n - dV_dp - dV_dn) / (n U_T). A bridge row gives
    L / (1 + L) sqrt(sigma_p^2 / 2 + sigma_b^2) / (n U_T), with its single bridge device.
    """
    pair = threshold_sigma(row.pair_area, avt)
    degeneration = threshold_sigma(row.degeneration_area, avt)
    scale = ratio / (1 + ratio) / (n * thermal_voltage())
    if row.arrangement == "bridge":
        return scale * math.sqrt(pair ** 2 / 2 + degeneration ** 2)
    return scale * math.sqrt((pair ** 2 + degeneration ** 2) / 2)


def tail_sigma(row, n_tail, avt=AVT_NMOS):
    """sigma(dI/I) of the row's whole tail current, which G_m(0) follows. The two tails of a
    bridge average to the same figure."""
    return threshold_sigma(row.tail_area, avt) / (n_tail * thermal_voltage())


def row_gain_sigma(row, ratio, n, n_tail, avt=AVT_NMOS):
    return math.hypot(gm_sigma(row, ratio, n, avt), tail_sigma(row, n_tail, avt))


def reference_sigma(row, bias, n_tail, avt=AVT_NMOS):
    """sigma(dI/I) that the bias cell's reference branch gives every current mirrored from it."""
    mirror = (row.tail_units - row.tail_cascodes) * bias.unit_width * row.tail_length
    return threshold_sigma(bias.reference_units * mirror, avt) / (n_tail * thermal_voltage())


def tail_error_sigma(row, bias, n_tail, avt=AVT_NMOS):
    """sigma of one tail's current against its set value: its own mirror units and the reference."""
    return math.hypot(tail_sigma(row, n_tail, avt), reference_sigma(row, bias, n_tail, avt))


def budget_misses(offset, gain):
    """Names of the row budgets that offset (V) and gain (relative) sigmas exceed."""
    misses = []
    for name, value, limit in (("offset", offset, OFFSET_LIMIT), ("gain", gain, GAIN_LIMIT)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} sigma must be a finite non-negative number, not {value!r}")
        if value > limit:
            misses.append(name)
    return misses


def spread(samples):
    """Offset sigma (V) and relative G_m(0) sigma of rows.monte_carlo samples."""
    offsets = [offset for offset, _ in samples]
    gms = [gm for _, gm in samples]
    return statistics.stdev(offsets), statistics.stdev(gms) / statistics.mean(gms)


# summary

def summary(folder=None, samples=40, row=None):
    row = row or design()
    target = gm_target()
    point = operating_point(row, folder=folder)
    ratio, n, n_tail = point["ratio"], point["n"], point["n_tail"]
    simulated = point["gm"]

    equation = transconductance(0.0, row.tail_current, ratio, n)
    taus = node_time_constants(row, ratio)
    probed = probe_time_constants(row, point)
    offset = math.hypot(offset_sigma(row, ratio), tail_offset_sigma(row, ratio, n, n_tail))
    gm_spread = gm_sigma(row, ratio, n)
    gain = row_gain_sigma(row, ratio, n, n_tail)
    ideal_offset, ideal_gm = spread(rows.monte_carlo(row, samples, folder=folder, tails=False))
    tail_offset, tail_gain = spread(rows.monte_carlo(row, samples, folder=folder, tails=True))
    bias = bias_design()
    tail_errors = rows.tail_monte_carlo(row, bias, samples, folder=folder)

    def mv(value):
        return f"{value * 1e3:.2f} mV"

    def percent(value):
        return f"{100 * value:.2f} %"

    def ns(value):
        return f"{value * 1e9:.0f} ns"

    source_name = "V(sp)" if row.arrangement == "series" else "V(ta)"
    lines = [
        ("G_m target", f"{target * 1e9:.2f} nS", ""),
        ("Tail current for the G_m target", f"{tail_for_gm(target, ratio, n) * 1e9:.2f} nA",
         f"{row.tail_current * target / simulated[0.0] * 1e9:.2f} nA"),
        ("Tail current of the row", f"{row.tail_current * 1e9:.2f} nA", ""),
        (f"V(ta) and {source_name} at zero weight", "", f"{point['tail_node']:.3f} V, {point['source']:.3f} V"),
        ("n of the pair device, g_s / g_m", "", f"{n:.3f}"),
        ("n of the tail device", "", f"{n_tail:.3f}"),
        ("L drawn", f"{row.ratio:.2f}", ""),
        ("L_eff = g_s(pair) / g_d(degeneration)", "", f"{ratio:.3f}"),
    ]
    if row.arrangement == "series":
        lines += [
            ("Input offset per mV on one degeneration gate", f"{ratio:.2f} mV",
             f"{gate_shift_offset(row, folder=folder):.2f} mV"),
            ("exp((V(sp) - V(ta)) / U_T) - 1", "", f"{node_ratio(point):.2f}"),
        ]
    lines += [
        ("G_m(0)", f"{equation * 1e9:.2f} nS", f"{simulated[0.0] * 1e9:.2f} nS"),
        ("G_m(+100 mV) / G_m(0)", f"{gm_ratio(WEIGHT, ratio, n):.3f}",
         f"{simulated[WEIGHT] / simulated[0.0]:.3f}"),
        ("G_m(-100 mV) / G_m(0)", f"{gm_ratio(-WEIGHT, ratio, n):.3f}",
         f"{simulated[-WEIGHT] / simulated[0.0]:.3f}"),
        ("tau of the pair source node", ns(taus["source"]), ns(probed["source"])),
        ("tau of the tail node", ns(taus["tail"]), ns(probed["tail"])),
        ("Offset sigma, ideal tail", mv(offset_sigma(row, ratio)), mv(ideal_offset)),
        ("Offset sigma with the tail devices", mv(offset), mv(tail_offset)),
        ("G_m(0) sigma, ideal tail", percent(gm_spread), percent(ideal_gm)),
        ("Tail sigma(dI/I)", percent(tail_sigma(row, n_tail)), ""),
        ("Bias reference sigma(dI/I)", percent(reference_sigma(row, bias, n_tail)), ""),
        ("Tail against its set value, sigma", percent(tail_error_sigma(row, bias, n_tail)),
         percent(statistics.stdev(tail_errors))),
        ("Row gain sigma with the tail devices", percent(gain), percent(tail_gain)),
        ("+FS error from the offset, 8 rows", f"{100 * offset_error(offset):.2f} % of FS",
         f"{100 * offset_error(tail_offset):.2f} % of FS"),
        ("+FS error from the row gain, 8 rows", f"{100 * gain_error(gain):.2f} % of FS",
         f"{100 * gain_error(tail_gain):.2f} % of FS"),
    ]
    return lines


def figures_of(prog, description, summary, argv=None):
    """Options and figures of a sizing command; --samples and --folder are checked before any simulation."""
    parser = cli.Parser(prog=prog, description=description)
    parser.add_argument("--samples", type=int, default=40, help="Monte Carlo rows (40 by default, at least 2)")
    parser.add_argument("--folder", help="parent of the ngspice run folders (a temporary folder by default)")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.exit(2, f"{parser.prog}: --samples must be at least 2 for a sigma, not {args.samples}\n")
    cli.check_folder(parser, "--folder", args.folder)
    cli.check_simulator(parser)
    try:
        return args, summary(args.folder, args.samples)
    except cli.ERRORS as error:
        cli.stop(parser, error)


def main(argv=None):
    args, figures = figures_of("python3 -m pleqo.sizing",
                               "sizing figures of the degenerated row at tt, by equation and by simulation",
                               summary, argv)
    print(table(["Quantity", "Equation", "Simulation"], [list(line) for line in figures]))
    print(f"Simulations run at tt with an ideal tail of the row's current where no tail devices are named. "
          f"Simulated sigmas come from {args.samples} rows on mos_tt_mismatch with seed {spice.SEED}, and "
          f"simulated time constants from the terminal capacitances and conductances of single devices.")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo.sizing"))
