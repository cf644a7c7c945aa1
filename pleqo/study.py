import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

from . import sizing, spice
from .circuit import Circuit

CORNERS = spice.CORNERS
POINTS = (-0.1, 0.0, 0.1)
RATIOS = (0.5, 0.75, 1.0, 2.5)
ASYMMETRIES = (2.5, 3.0, 3.2, 3.5)
WORKERS = 3


@dataclass(frozen=True)
class Form:
    key: str
    label: str
    row: sizing.Row
    diodes: int
    doublet: bool = True


def forms(row=None):
    row = row or sizing.design()
    plan = replace(row, ratio=2.5, asymmetry=2.5)
    single = replace(row, asymmetry=1.0)
    return [
        Form("a", "plain pair", single, 0, doublet=False),
        Form("b", "one diode per leg", single, 1, doublet=False),
        Form("c", "two diodes per leg", single, 2, doublet=False),
        Form("d", "doublet of the plan", plan, 2),
        Form("e", "chosen doublet", row, 2),
        Form("f", "doublet, three diodes per leg", row, 3),
    ]


def grid(row=None):
    row = row or sizing.design()
    return [Form(f"g{i}{j}", f"doublet L={ratio:g} A={asymmetry:g}",
                 replace(row, ratio=ratio, asymmetry=asymmetry), 2)
            for i, ratio in enumerate(RATIOS) for j, asymmetry in enumerate(ASYMMETRIES)]


def _leg(circuit, name, gate, drain, tail, width, units, row, diodes):
    nodes = ([f"{name}s"] + [f"{name}m{k}" for k in range(1, diodes)])[:diodes] + [tail]
    circuit.add("nmos", name, dict(w=width, l=row.pair_length, m=units), d=drain, g=gate, s=nodes[0], b="vss")
    for k in range(diodes):
        top, bottom = nodes[k], nodes[k + 1]
        circuit.add("nmos", f"{name}d{k + 1}", dict(w=width, l=row.diode_length, m=units),
                    d=top, g=top, s=bottom, b="vss")


def row_circuit(row, diodes=2, doublet=True, name="gm_row"):
    """Schematic of one row with ideal tails left open at ta (and tb for a doublet).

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


def _tag(point):
    millivolts = round(point * 1000)
    return ("m" if millivolts < 0 else "p") + str(abs(millivolts))


def deck(entries, corner, points=POINTS):
    """One testbench for every (form, tail current) entry, all driven by the one differential source vw."""
    lines = [f"* pleqo gm study {corner}", f".lib cornerMOSlv.lib {CORNERS[corner]}", "vw w 0 dc 0 ac 1"]
    for form, current in entries:
        circuit = row_circuit(form.row, form.diodes, form.doublet, name=f"row_{form.key}")
        lines.append(circuit.spice().rstrip())
        k, row = form.key, form.row
        lines += [
            f"vcm_{k} cm_{k} 0 {row.vcm}",
            f"ep_{k} wp_{k} cm_{k} w 0 0.5",
            f"en_{k} wn_{k} cm_{k} w 0 -0.5",
            f"vdp_{k} dp_{k} 0 {row.vsum}",
            f"vdn_{k} dn_{k} 0 {row.vsum}",
            f"ita_{k} ta_{k} 0 {current:.6g}",
        ]
        tails = f"ta_{k}"
        if form.doublet:
            lines.append(f"itb_{k} tb_{k} 0 {current:.6g}")
            tails += f" tb_{k}"
        lines.append(f"x{k} wp_{k} wn_{k} dp_{k} dn_{k} {tails} 0 row_{form.key}")

    lines += [".control", "op"]
    for form, _ in entries:
        k = form.key
        source = f"x{k}.a1s" if form.diodes else f"ta_{k}"
        lines += [f"let vta_{k} = v(ta_{k})", f"let vsource_{k} = v({source})", f"print vta_{k} vsource_{k}"]
    for point in points:
        lines += [f"alter vw dc = {point}", "ac lin 1 1 1"]
        for form, _ in entries:
            name = f"gm_{form.key}_{_tag(point)}"
            lines += [f"let {name} = real(i(vdn_{form.key}) - i(vdp_{form.key}))", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(entries, corner, folder=None, points=POINTS):
    """G_m at each point and the stack voltages at zero weight, per form key."""
    text = spice.run(deck(entries, corner, points), folder, name=f"gm_{corner}")
    results = {}
    for form, current in entries:
        k = form.key
        names = [f"vta_{k}", f"vsource_{k}"] + [f"gm_{k}_{_tag(point)}" for point in points]
        found = spice.values(text, names)
        results[k] = dict(
            tail=current,
            gm={point: found[f"gm_{k}_{_tag(point)}"] for point in points},
            tail_node=found[f"vta_{k}"],
            source=found[f"vsource_{k}"],
            drain=form.row.vsum,
            common_mode=form.row.vcm,
        )
    return results


def calibrate(candidates, folder=None, target=None, steps=2):
    """Tail current per pair that puts G_m(0) of each form at the target, at tt.

    The first guess comes from the equation. G_m is close to proportional to the tail current
    in weak inversion, so each step rescales the current by target / G_m(0).
    """
    target = target or sizing.gm_target()
    entries = [(form, sizing.tail_for_gm(target, sizing.SLOPE_FACTOR, form.row.asymmetry, form.diodes,
                                         pairs=2 if form.doublet else 1))
               for form in candidates]
    for _ in range(steps):
        found = measure(entries, "tt", folder, points=(0.0,))
        entries = [(form, current * target / found[form.key]["gm"][0.0]) for form, current in entries]
    return entries


def run_study(folder=None, row=None, workers=WORKERS):
    candidates = forms(row) + grid(row)
    entries = calibrate(candidates, folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {corner: pool.submit(measure, entries, corner, folder) for corner in CORNERS}
        results = {corner: job.result() for corner, job in runs.items()}
    return candidates, results


def deviation(result):
    return 100 * sizing.flatness(result["gm"])


def worst(results, key):
    corner = max(CORNERS, key=lambda name: deviation(results[name][key]))
    return corner, deviation(results[corner][key])


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def report(candidates, results):
    shown = [form for form in candidates if not form.key.startswith("g")]
    rows = []
    for form in shown:
        for corner in CORNERS:
            result = results[corner][form.key]
            gm = result["gm"]
            rows.append([
                form.key,
                corner,
                f"{result['tail'] * 1e9:.2f}",
                f"{gm[0.0] * 1e9:.2f}",
                f"{gm[0.1] / gm[0.0]:.3f}",
                f"{gm[-0.1] / gm[0.0]:.3f}",
                f"{result['tail_node']:.3f}",
                f"{result['source']:.3f}",
                f"{result['drain']:.2f}",
                f"{result['common_mode']:.2f}",
            ])
    forms_table = table(["Form", "Corner", "I_t (nA)", "G_m(0) (nS)", "G(+100)/G(0)", "G(-100)/G(0)",
                         "V(ta) (V)", "V(a1s) (V)", "V(dp) (V)", "V_cm (V)"], rows)

    summary = []
    for form in shown:
        corner, value = worst(results, form.key)
        summary.append([form.key, form.label, f"{value:.1f}", corner])
    summary_table = table(["Form", "Description", "Worst deviation (%)", "Corner"], summary)

    grid_rows, current_rows = [], []
    for ratio in RATIOS:
        deviations, currents = [f"{ratio:g}"], [f"{ratio:g}"]
        for asymmetry in ASYMMETRIES:
            form = next(f for f in candidates if f.key.startswith("g")
                        and f.row.ratio == ratio and f.row.asymmetry == asymmetry)
            corner, value = worst(results, form.key)
            deviations.append(f"{value:.1f} ({corner})")
            currents.append(f"{results['tt'][form.key]['tail'] * 1e9:.3f}")
        grid_rows.append(deviations)
        current_rows.append(currents)
    header = ["L"] + [f"A = {a:g}" for a in ASYMMETRIES]
    grid_table = table(header, grid_rows)
    current_table = table(header, current_rows)

    return "\n\n".join([forms_table, summary_table, grid_table, current_table]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pleqo.study",
                                     description="G_m flatness of the row forms at the five process corners")
    parser.add_argument("--out", help="write the RST tables to this file as well")
    parser.add_argument("--folder", help="parent of the ngspice run folders (a temporary folder by default)")
    args = parser.parse_args(argv)

    candidates, results = run_study(args.folder)
    text = report(candidates, results)
    sys.stdout.write(text)
    if args.out:
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        with open(args.out, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
