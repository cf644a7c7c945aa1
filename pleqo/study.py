import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

from . import doublet, rows, sizing, spice
from .report import table
from .rows import Form

CORNERS = spice.CORNERS
RATIOS = (0.5, 0.75, 1.0, 2.5)
ASYMMETRIES = (2.5, 3.0, 3.2, 3.5)
WORKERS = 3


def forms(row=None):
    row = row or doublet.doublet()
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
    row = row or doublet.doublet()
    return [Form(f"g{i}{j}", f"doublet L={ratio:g} A={asymmetry:g}",
                 replace(row, ratio=ratio, asymmetry=asymmetry), 2)
            for i, ratio in enumerate(RATIOS) for j, asymmetry in enumerate(ASYMMETRIES)]


def calibrate(candidates, folder=None, target=None, steps=2):
    """Tail current per pair that puts G_m(0) of each form at the target, at tt.

    The first guess comes from the equation. G_m is close to proportional to the tail current
    in weak inversion, so each step rescales the current by target / G_m(0).
    """
    target = target or sizing.gm_target()
    entries = [(form, doublet.tail_for_gm(target, sizing.SLOPE_FACTOR, form.row.asymmetry, form.diodes,
                                          pairs=2 if form.doublet else 1))
               for form in candidates]
    return rows.calibrate(entries, target, folder, steps)


def run_study(folder=None, row=None, workers=WORKERS):
    candidates = forms(row) + grid(row)
    entries = calibrate(candidates, folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {corner: pool.submit(rows.measure, entries, corner, folder) for corner in CORNERS}
        results = {corner: job.result() for corner, job in runs.items()}
    return candidates, results


def deviation(result):
    return 100 * sizing.flatness(result["gm"])


def worst(results, key):
    corner = max(CORNERS, key=lambda name: deviation(results[name][key]))
    return corner, deviation(results[corner][key])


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
