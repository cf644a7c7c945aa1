import math
import statistics
import sys
from dataclasses import dataclass

from . import cli, rows, spice
from .report import table
from .sizing import (AVT_NMOS, WEIGHT, flatness, gain_error, gate_capacitance, gm_target, offset_error,
                     figures_of, thermal_voltage, time_constant)


@dataclass(frozen=True)
class Doublet:
    """Sizes of one doublet row (gm_doublet); lengths in um, currents in A, voltages in V."""

    vcm: float = 0.7
    vsum: float = 1.0
    tail_current: float = 2.33e-9
    asymmetry: float = 3.2
    ratio: float = 0.75
    pair_length: float = 1.5
    unit_width: float = 2.4
    tail_width: float = 2.0
    tail_length: float = 5.0
    inverter_width: float = 0.3
    inverter_length: float = 0.13
    steer_width: float = 1.0
    steer_length: float = 0.13

    @property
    def diode_length(self):
        """L = beta_pair / beta_degeneration at equal width sets the diode length."""
        return round(self.ratio * self.pair_length, 3)

    @property
    def wide_width(self):
        """Width of each of the two folded halves of a wide-leg unit."""
        return round(self.unit_width * self.asymmetry / 2, 3)

    @property
    def narrow_area(self):
        """Gate area of a narrow leg's pair device (two units), um2."""
        return 2 * self.unit_width * self.pair_length

    @property
    def tail_area(self):
        """Gate area of one tail (two units), um2."""
        return 2 * self.tail_width * self.tail_length


def doublet():
    return Doublet()


def leg_slope(n, diodes=2, n_diode=None):
    """n_eff of a pair device over diodes diode-connected devices, all bodies at vss.

    Each device obeys I = I_s exp(V_G / (n U_T) - V_S / U_T). Chaining the pair device and its
    diodes gives I proportional to exp(V_G / (n (1 + n + ... + n^diodes) U_T)). A diode whose
    V_DS is only a few U_T has a smaller slope factor of its own, n_diode, which replaces n
    inside the sum.
    """
    n_diode = n_diode or n
    return n * sum(n_diode ** k for k in range(diodes + 1))


def leg_scale(width, ratio, n_diode, diodes=2):
    """Prefactor of a leg's exponential for a pair device of this width and diodes of length L x pair length.

    The diodes' I_s is 1/L of the pair's, and it enters with the exponent
    (n_d + ... + n_d^k) / (1 + n_d + ... + n_d^k).
    """
    weights = [n_diode ** k for k in range(diodes + 1)]
    return width * ratio ** (-sum(weights[1:]) / sum(weights))


def pair_offset(asymmetry, ratio, n, diodes=2, n_diode=None):
    """Built-in offset V_o of a pair whose legs differ in width by asymmetry."""
    n_diode = n_diode or n
    wide = leg_scale(asymmetry, ratio, n_diode, diodes)
    narrow = leg_scale(1.0, ratio, n_diode, diodes)
    return leg_slope(n, diodes, n_diode) * thermal_voltage() * math.log(wide / narrow)


def _sech2(x):
    return 1.0 / math.cosh(x) ** 2


def doublet_gm(v, tail_current, n, asymmetry, ratio, diodes=2, n_diode=None):
    """G_m(v) = I_t / (2 n_eff U_T) [sech^2((v + V_o) / (2 n_eff U_T)) + sech^2((v - V_o) / (2 n_eff U_T))].

    L cancels from V_o = n_eff U_T ln A because both legs of a pair carry the same L, so in this
    equation neither G_m nor its flatness depends on L.
    """
    slope = leg_slope(n, diodes, n_diode) * thermal_voltage()
    offset = pair_offset(asymmetry, ratio, n, diodes, n_diode)
    return tail_current / (2 * slope) * (_sech2((v + offset) / (2 * slope)) + _sech2((v - offset) / (2 * slope)))


def doublet_flatness(n, asymmetry, ratio, diodes=2, n_diode=None, weight=WEIGHT):
    gm = {v: doublet_gm(v, 1.0, n, asymmetry, ratio, diodes, n_diode) for v in (-weight, 0.0, weight)}
    return flatness(gm, weight)


def tail_for_gm(target, n, asymmetry=1.0, diodes=2, pairs=2, n_diode=None):
    """Tail current per pair for G_m(0) = target, from pairs x I_t / (2 n_eff U_T) x 4A / (1 + A)^2."""
    share = 4 * asymmetry / (1 + asymmetry) ** 2
    return target * 2 * leg_slope(n, diodes, n_diode) * thermal_voltage() / (pairs * share)


# time constants

def node_time_constants(row, n, current_ratio=None):
    """tau of the pair source node of each leg and of a drain at zero weight.

    The legs split the tail by current_ratio (effective_asymmetry), by default by A. The source
    node carries the gate of the leg's first diode. The drain node carries the two steering
    devices, and its junctions are left to extraction, so its tau is a lower bound.
    """
    narrow_current = row.tail_current / (1 + (current_ratio or row.asymmetry))
    wide_current = row.tail_current - narrow_current
    diode = 2 * row.unit_width * row.diode_length
    steer = 2 * row.steer_width * row.steer_length
    return {
        "source_narrow": time_constant(gate_capacitance(diode), narrow_current, n),
        "source_wide": time_constant(gate_capacitance(diode * row.asymmetry), wide_current, n),
        "drain": time_constant(gate_capacitance(steer), row.tail_current, n),
    }


# mismatch

def leg_offset_sigma(area, ratio, n_diode, diodes=2, avt=AVT_NMOS):
    """Input-referred sigma of one leg; the diode k steps down the stack counts n_d^k times its own dV_T."""
    pair = avt / math.sqrt(area)
    diode = avt / math.sqrt(area * ratio)
    return math.sqrt(pair ** 2 + sum((n_diode ** k * diode) ** 2 for k in range(1, diodes + 1)))


def offset_sigma(row, n_diode, diodes=2, avt=AVT_NMOS):
    """Input offset sigma of a doublet row: each pair adds its two legs, the row averages the two pairs."""
    narrow = leg_offset_sigma(row.narrow_area, row.ratio, n_diode, diodes, avt)
    wide = leg_offset_sigma(row.narrow_area * row.asymmetry, row.ratio, n_diode, diodes, avt)
    return math.sqrt(narrow ** 2 + wide ** 2) / math.sqrt(2)


def tail_sigma(row, n, avt=AVT_NMOS):
    """sigma(dI/I) of one tail and of the row, whose G_m at zero weight takes half from each tail."""
    single = avt / math.sqrt(row.tail_area) / (n * thermal_voltage())
    return single, single / math.sqrt(2)


# simulation

def slope_factor(width=2.0, length=5.0, units=2, current=None, corner="tt", source=0.0, diode=False,
                 folder=None):
    """n of sg13_lv_nmos at current from its subthreshold slope, body at 0 V.

    The drain sits 0.5 V above the source, or on the gate for a diode-connected device.
    """
    current = current or doublet().tail_current
    drain = "g" if diode else "d"
    probe = "vg" if diode else "vd"
    deck = "\n".join([
        "* pleqo slope factor",
        f".lib cornerMOSlv.lib {spice.CORNERS[corner]}",
        f"vs s 0 {source}",
        f"vd d 0 {source + 0.5}",
        f"vg g 0 {source}",
        f"x1 {drain} g s 0 sg13_lv_nmos w={width}u l={length}u ng=1 m={units}",
        ".control",
        f"dc vg {source - 0.2:.4f} {source + 0.6:.4f} 0.0005",
        f"let id = -i({probe})",
        f"meas dc vlow when id={current / 1.1:.6g}",
        f"meas dc vhigh when id={current * 1.1:.6g}",
        ".endc",
        ".end",
    ]) + "\n"
    found = spice.values(spice.run(deck, folder, name="slope"), ["vlow", "vhigh"])
    return (found["vhigh"] - found["vlow"]) / (2 * math.log(1.1) * thermal_voltage())


def tail_slope_factor(row=None, corner="tt", folder=None):
    row = row or doublet()
    return slope_factor(row.tail_width, row.tail_length, 2, row.tail_current, corner, folder=folder)


def effective_asymmetry(row=None, corner="tt", folder=None, diodes=2):
    """Current ratio of the wide leg to the narrow leg of pair a at zero weight."""
    row = row or doublet()
    deck = "\n".join([
        "* pleqo leg current ratio",
        f".lib cornerMOSlv.lib {spice.CORNERS[corner]}",
        rows.doublet_circuit(row, diodes, doublet=False, name="half").spice().rstrip(),
        f"vp wp 0 {row.vcm}",
        f"vn wn 0 {row.vcm}",
        f"vdp dp 0 {row.vsum}",
        f"vdn dn 0 {row.vsum}",
        f"ita ta 0 {row.tail_current:.6g}",
        "x1 wp wn dp dn ta 0 half",
        ".control",
        "op",
        "let ratio = i(vdp) / i(vdn)",
        "print ratio",
        ".endc",
        ".end",
    ]) + "\n"
    return spice.values(spice.run(deck, folder, name="legs"), ["ratio"])["ratio"]


def operating_point(row=None, corner="tt", folder=None, diodes=2):
    """Slope factors of the stack at its own bias and the effective leg ratio, for the equations.

    The pair device is taken at its source voltage and the diodes at the middle of the stack,
    each at the narrow leg's current at zero weight.
    """
    row = row or doublet()
    stack = rows.measure([(rows.Form("r", "row", row, diodes), row.tail_current)], corner, folder,
                         points=(0.0,))["r"]
    asymmetry = effective_asymmetry(row, corner, folder, diodes)
    current = row.tail_current / (1 + asymmetry)
    middle = (stack["tail_node"] + stack["source"]) / 2
    return dict(
        n=slope_factor(row.unit_width, row.pair_length, 2, current, corner, stack["source"], folder=folder),
        n_diode=slope_factor(row.unit_width, row.diode_length, 2, current, corner, middle, diode=True,
                             folder=folder),
        asymmetry=asymmetry,
        tail_node=stack["tail_node"],
        source=stack["source"],
    )


def simulated_gm(row=None, weights=(0.0,), corner="tt", folder=None, diodes=2):
    """G_m of the schematic doublet at each weight, ideal tails of row.tail_current."""
    row = row or doublet()
    form = rows.Form("r", "row", row, diodes)
    return rows.measure([(form, row.tail_current)], corner, folder, points=tuple(weights))["r"]["gm"]


def offset_monte_carlo(row=None, samples=40, seed=spice.SEED, folder=None, diodes=2):
    """Input offset of samples copies of the row on mos_tt_mismatch, each from I_diff(0) / G_m(0)."""
    row = row or doublet()
    lines = ["* pleqo row offset monte carlo", f".option seed={seed}", ".param mm_ok=1",
             ".lib cornerMOSlv.lib mos_tt_mismatch",
             rows.doublet_circuit(row, diodes, name="gm_row").spice().rstrip(),
             f"vcm cm 0 {row.vcm}", "ep wp cm w 0 0.5", "en wn cm w 0 -0.5", "vw w 0 dc 0 ac 1"]
    for k in range(samples):
        lines += [f"vdp{k} dp{k} 0 {row.vsum}", f"vdn{k} dn{k} 0 {row.vsum}",
                  f"ita{k} ta{k} 0 {row.tail_current:.6g}", f"itb{k} tb{k} 0 {row.tail_current:.6g}",
                  f"x{k} wp wn dp{k} dn{k} ta{k} tb{k} 0 gm_row"]
    return [offset for offset, _ in rows.run_samples(lines, samples, folder, "offset_mc")]


def summary(folder=None, samples=40):
    row = doublet()
    target = gm_target()
    point = operating_point(row, folder=folder)
    n, n_diode, asymmetry = point["n"], point["n_diode"], point["asymmetry"]
    n_tail = tail_slope_factor(row, folder=folder)
    simulated = simulated_gm(row, (-WEIGHT, 0.0, WEIGHT), folder=folder)
    ideal = doublet_gm(0.0, row.tail_current, n_tail, row.asymmetry, row.ratio)
    equation = doublet_gm(0.0, row.tail_current, n, asymmetry, row.ratio, n_diode=n_diode)
    equation_plus = doublet_gm(WEIGHT, row.tail_current, n, asymmetry, row.ratio, n_diode=n_diode)
    taus = node_time_constants(row, n, asymmetry)
    offset = offset_sigma(row, n_diode)
    offsets = offset_monte_carlo(row, samples, folder=folder)
    tail_single, tail_row = tail_sigma(row, n_tail)
    slope = leg_slope(n, n_diode=n_diode) * thermal_voltage()
    return [
        ("G_m target", f"{target * 1e9:.2f} nS"),
        ("Tail current per pair (Doublet)", f"{row.tail_current * 1e9:.2f} nA"),
        ("V(ta) and V(a1s) at zero weight", f"{point['tail_node']:.3f} V, {point['source']:.3f} V"),
        ("n of the tail device", f"{n_tail:.3f}"),
        ("n of a pair device at its source voltage", f"{n:.3f}"),
        ("n_d of a diode-connected device in the stack", f"{n_diode:.3f}"),
        ("Leg current ratio at zero weight (effective A)", f"{asymmetry:.2f}"),
        ("n_eff U_T = n (1 + n_d + n_d^2) U_T", f"{slope * 1e3:.1f} mV"),
        ("V_o = n_eff U_T ln A", f"{pair_offset(asymmetry, row.ratio, n, n_diode=n_diode) * 1e3:.1f} mV"),
        ("G_m(0), equation with n of the tail and geometric A", f"{ideal * 1e9:.2f} nS"),
        ("G_m(0), equation with the stack's n, n_d and effective A", f"{equation * 1e9:.2f} nS"),
        ("G_m(0), simulated", f"{simulated[0.0] * 1e9:.2f} nS"),
        ("G_m(+100 mV) / G_m(0), equation with the stack's figures",
         f"{equation_plus / equation:.3f}"),
        ("G_m(+100 mV) / G_m(0), simulated", f"{simulated[WEIGHT] / simulated[0.0]:.3f}"),
        ("tau of a narrow-leg source node", f"{taus['source_narrow'] * 1e9:.0f} ns"),
        ("tau of a wide-leg source node", f"{taus['source_wide'] * 1e9:.0f} ns"),
        ("tau of a drain, steering gates only", f"{taus['drain'] * 1e9:.1f} ns"),
        ("Offset sigma, equation", f"{offset * 1e3:.2f} mV"),
        (f"Offset sigma, Monte Carlo of {samples} rows, seed {spice.SEED}",
         f"{statistics.stdev(offsets) * 1e3:.2f} mV"),
        ("+FS error from the equation's offset, 8 rows", f"{100 * offset_error(offset):.2f} % of FS"),
        ("Tail sigma(dI/I), one tail", f"{100 * tail_single:.2f} %"),
        ("Tail sigma(dI/I), row", f"{100 * tail_row:.2f} %"),
        ("+FS error from the row tails, 8 rows", f"{100 * gain_error(tail_row):.2f} % of FS"),
    ]


def main(argv=None):
    _, figures = figures_of("python3 -m pleqo.doublet",
                            "sizing figures of the doublet row at tt and the runs that check them", summary, argv)
    print(table(["Quantity", "Value"], [list(row) for row in figures]))
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo.doublet"))
