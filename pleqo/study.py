import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

from . import cli, doublet, rows, sizing, spice
from .cells import gm_cell
from .report import table
from .rows import Form

CORNERS = spice.CORNERS
RATIOS = (0.5, 0.75, 1.0, 2.5)
ASYMMETRIES = (2.5, 3.0, 3.2, 3.5)
WORKERS = 3


# doublet forms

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


# voltage-controlled degeneration

ARRANGEMENTS = ("series", "bridge")
LENGTHS = ((2.0, 3.0), (2.0, 4.0), (2.0, 4.5), (3.0, 4.5), (3.0, 5.61), (3.0, 7.0), (4.0, 6.0))
PAIR_WIDTHS = (3.0, 4.0)
DRAWN = tuple(round(1.0 + 0.05 * step, 2) for step in range(41))
SHARES = (0.5, 1.1, 1.5, 2.0, 3.0)
VC_OFFSETS = (-5e-3, -2e-3, 0.0, 2e-3, 5e-3)
SAMPLES = 40
CALIBRATION_TOLERANCE = 0.005
FIGURES = ("deviation", "offset", "gain", "width", "height")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """One row of a sweep, its tail current calibrated at tt, and rows.measure's result per corner."""

    key: str
    row: sizing.Row
    corners: dict

    def deviation(self, corner):
        return sizing.flatness(self.corners[corner]["gm"])

    def worst(self):
        corner = max(CORNERS, key=self.deviation)
        return corner, self.deviation(corner)

    def gm_range(self):
        values = [self.corners[corner]["gm"][0.0] for corner in CORNERS]
        return min(values), max(values)

    def lowest_tail_node(self):
        corner = min(CORNERS, key=lambda name: self.corners[name]["tail_node"])
        return corner, self.corners[corner]["tail_node"]


@dataclass(frozen=True)
class Mismatch:
    """Monte Carlo sigmas: offsets in V, G_m(0) as a fraction of its mean."""

    offset: float
    ideal_offset: float
    ideal_gain: float
    gain: float

    @property
    def budget_offset(self):
        """The larger offset of the two runs. They are separate draws of 40 rows, which fix sigma
        only to about 11 %, so both must meet the budget."""
        return max(self.offset, self.ideal_offset)


@dataclass(frozen=True)
class Candidate:
    """The flattest row of one sweep with the figures that choose() compares.

    deviation is the worst-corner gm_flatness, offset the input offset sigma (V, the larger of the
    runs with the row's own tails and with ideal tails), gain the G_m(0) sigma with the tails
    (fraction), width and height the cell outline (um).
    """

    key: str
    row: sizing.Row
    deviation: float
    offset: float
    gain: float
    width: float
    height: float

    @property
    def arrangement(self):
        return self.row.arrangement

    @property
    def margin(self):
        return sizing.FLATNESS_LIMIT - self.deviation


# sweep

def token(value):
    return f"{value:g}".replace(".", "p")


def group_key(arrangement, pair_length, degeneration_length, pair_width):
    return f"{arrangement[0]}_{token(pair_length)}_{token(degeneration_length)}_w{token(pair_width)}"


def length_sweep(arrangement, pair_length, degeneration_length, pair_width):
    group = group_key(arrangement, pair_length, degeneration_length, pair_width)
    return group, [Form(f"{group}_l{token(ratio)}", group,
                        sizing.Row(arrangement=arrangement, ratio=ratio, pair_width=pair_width,
                                   pair_length=pair_length, degeneration_length=degeneration_length))
                   for ratio in DRAWN]


def measure_group(group, folder=None):
    """Calibrates every row of a sweep at tt and measures it at the five corners, one deck per corner."""
    target = sizing.gm_target()
    entries = rows.calibrate([(form, sizing.tail_for_gm(target, form.row.ratio, sizing.SLOPE_FACTOR))
                               for form in group], target, folder)
    found = {corner: rows.measure(entries, corner, folder) for corner in CORNERS}

    points = []
    for form, current in entries:
        gm = found["tt"][form.key]["gm"][0.0]
        if not abs(gm / target - 1) <= CALIBRATION_TOLERANCE:
            raise StudyError(f"{form.key}: G_m(0) at tt is {gm * 1e9:.3f} nS after calibration, "
                             f"not {target * 1e9:.2f} nS")
        points.append(Point(form.key, replace(form.row, tail_current=current),
                            {corner: found[corner][form.key] for corner in CORNERS}))
    return points


def flattest(points):
    return min(points, key=lambda point: (point.worst()[1], point.row.ratio))


def mismatch(row, folder=None, samples=SAMPLES):
    """Offset and G_m(0) sigmas with ideal tails and with the row's own tail devices."""
    ideal = rows.monte_carlo(row, samples, spice.SEED, folder, tails=False)
    own = rows.monte_carlo(row, samples, spice.SEED, folder, tails=True)
    offset, gain = sizing.spread(own)
    ideal_offset, ideal_gain = sizing.spread(ideal)
    return Mismatch(offset=offset, ideal_offset=ideal_offset, ideal_gain=ideal_gain, gain=gain)


def outline(row):
    """Cell outline (width, height) in um from gm_cell, which sizes the cell without drawing it, or
    None for a row that gm_cell does not draw, such as a bridge."""
    if gm_cell.undrawn(row) is not None:
        return None
    width, height = gm_cell.outline(row)
    return float(width), float(height)


def parallel(function, jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *job) for job in jobs]
        return [future.result() for future in futures]


# choice

def check_record(candidate):
    if not isinstance(candidate, Candidate):
        raise StudyError(f"{candidate!r} is not a candidate record")
    if not isinstance(candidate.key, str) or not candidate.key:
        raise StudyError(f"a candidate record has no key ({candidate.key!r})")
    if not isinstance(candidate.row, sizing.Row):
        raise StudyError(f"candidate {candidate.key} has no row sizes")
    for name in FIGURES:
        value = getattr(candidate, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value < 0:
            raise StudyError(f"candidate {candidate.key} has no valid {name} ({value!r})")


def record(group, point, result, size):
    """Candidate of a sweep's flattest point with its Monte Carlo result and cell outline."""
    return Candidate(group, point.row, point.worst()[1], result.budget_offset, result.gain, *size)


def shortfalls(candidate):
    """Names of the budgets that the candidate misses."""
    budgets = (
        ("gm_flatness", candidate.deviation, sizing.FLATNESS_LIMIT),
        ("offset", candidate.offset, sizing.OFFSET_LIMIT),
        ("gain", candidate.gain, sizing.GAIN_LIMIT),
        ("width", candidate.width, sizing.CELL_WIDTH),
        ("height", candidate.height, sizing.CELL_HEIGHT),
    )
    return [name for name, value, limit in budgets if not value <= limit]


def choose(candidates):
    """The candidate with the largest gm_flatness margin among those that meet every budget.

    Equal margins go to the lower offset sigma, then to the lower key, so the order of the list
    does not matter.
    """
    candidates = list(candidates)
    if not candidates:
        raise StudyError("there are no candidates to choose from")
    for candidate in candidates:
        check_record(candidate)
    keys = [candidate.key for candidate in candidates]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise StudyError(f"candidate keys appear more than once: {', '.join(repeated)}")

    qualified = [candidate for candidate in candidates if not shortfalls(candidate)]
    if not qualified:
        misses = {}
        for candidate in candidates:
            for name in shortfalls(candidate):
                misses[name] = misses.get(name, 0) + 1
        counts = ", ".join(f"{name} {count}" for name, count in misses.items())
        raise StudyError(f"none of the {len(candidates)} candidates meets every budget (misses: {counts})")
    return min(qualified, key=lambda candidate: (-candidate.margin, candidate.offset, candidate.key))


# study

def split_sweep(chosen, share, index):
    """Sweep of L at the chosen arrangement, pair length and total gate area, with share of that area
    (degeneration over pair) given to the degeneration device.

    The degeneration area over the pair area is (L_d / L_p)^2 / L, or half of that for the bridge,
    so the degeneration length follows from the share at each L and the pair width from the total.
    """
    row = chosen.row
    total = row.pair_area + row.degeneration_area
    halves = 2 if row.arrangement == "bridge" else 1
    pair_width = round(total / ((1 + share) * row.units * row.pair_length), 2)
    group = f"a{index}"
    forms = []
    for ratio in DRAWN:
        length = round(row.pair_length * math.sqrt(share * ratio * halves), 2)
        forms.append(Form(f"{group}_l{token(ratio)}", group,
                          replace(row, ratio=ratio, pair_width=pair_width, degeneration_length=length)))
    return group, forms


def vc_sweep(row, folder=None, workers=WORKERS):
    form = Form("vc", "chosen row", row)
    jobs = [(offset, corner) for offset in VC_OFFSETS for corner in CORNERS]
    found = parallel(lambda offset, corner: rows.measure([(form, row.tail_current)], corner, folder,
                                                         rows.POINTS, offset)["vc"], jobs, workers)
    return dict(zip(jobs, found))


def run_degeneration(study, folder=None, workers=WORKERS):
    """Fills study step by step, so that a failure leaves what was found before it."""
    groups = {}
    for arrangement in ARRANGEMENTS:
        for pair_length, degeneration_length in LENGTHS:
            for pair_width in PAIR_WIDTHS:
                group, forms = length_sweep(arrangement, pair_length, degeneration_length, pair_width)
                groups[group] = forms
    measured = parallel(measure_group, [(forms, folder) for forms in groups.values()], workers)
    study["sweeps"] = dict(zip(groups, measured))

    best = {group: flattest(points) for group, points in study["sweeps"].items()}
    found = parallel(mismatch, [(point.row, folder) for point in best.values()], workers)
    study["best"] = best
    study["mismatch"] = dict(zip(best, found))

    drawn = {group: outline(point.row) for group, point in best.items()}
    study["outline"] = {group: size for group, size in drawn.items() if size is not None}
    candidates = [record(group, point, study["mismatch"][group], study["outline"][group])
                  for group, point in best.items() if group in study["outline"]]
    study["candidates"] = candidates
    chosen = choose(candidates)
    study["chosen"] = chosen

    study["vc"] = vc_sweep(chosen.row, folder, workers)

    splits = dict(split_sweep(chosen, share, index) for index, share in enumerate(SHARES))
    measured = parallel(measure_group, [(forms, folder) for forms in splits.values()], workers)
    split_best = {group: flattest(points) for group, points in zip(splits, measured)}
    found = parallel(mismatch, [(point.row, folder) for point in split_best.values()], workers)
    study["splits"] = [(share, split_best[group], result, outline(split_best[group].row))
                       for share, group, result in zip(SHARES, split_best, found)]
    return study


# degeneration report

def sizes(row):
    return (f"{row.pair_width:g}/{row.pair_length:g}", f"{row.degeneration_width:g}/{row.degeneration_length:g}")


def flattest_label(row):
    edge = " (edge)" if row.ratio in (DRAWN[0], DRAWN[-1]) else ""
    return f"{row.ratio:.2f}{edge}"


def candidate_table(study):
    lines = []
    chosen = study.get("chosen")
    for group, point in study["best"].items():
        row, result = point.row, study["mismatch"][group]
        corner, worst = point.worst()
        low, high = point.gm_range()
        pair, degeneration = sizes(row)
        if group in study.get("outline", {}):
            width, height = study["outline"][group]
            missed = shortfalls(record(group, point, result, (width, height)))
            meets = "no: " + ", ".join(missed) if missed else "yes"
            fit = [f"{width:.2f}", f"{height:.2f}"]
        else:
            meets, fit = "no: not drawn", ["", ""]
        if chosen is not None and chosen.key == group:
            meets += " (chosen)"
        lines.append([group, row.arrangement, pair, degeneration, flattest_label(row), f"{100 * worst:.1f}",
                      corner, f"{low * 1e9:.2f}-{high * 1e9:.2f}", f"{row.tail_current * 1e9:.2f}",
                      f"{point.lowest_tail_node()[1]:.3f}", f"{result.offset * 1e3:.2f}",
                      f"{result.ideal_offset * 1e3:.2f}", f"{100 * result.ideal_gain:.2f}",
                      f"{100 * result.gain:.2f}", *fit, meets])
    return table(["Key", "Arrangement", "Pair W/L (um)", "Degeneration W/L (um)", "Flattest L",
                  "Worst deviation (%)", "Corner", "G_m(0) over corners (nS)", "I_t (nA)", "Lowest V(ta) (V)",
                  "Offset σ, own tails (mV)", "Offset σ, ideal tail (mV)", "G_m(0) σ, ideal tail (%)",
                  "Gain σ, own tails (%)", "Width (um)", "Height (um)", "Meets budgets"], lines)


def sweep_table(study):
    row = study["chosen"].row
    sweeps = [study["sweeps"][group_key(arrangement, row.pair_length, row.degeneration_length, row.pair_width)]
              for arrangement in ARRANGEMENTS]
    lines = []
    for points in zip(*sweeps):
        line = [f"{points[0].row.ratio:.2f}"]
        for point in points:
            corner, worst = point.worst()
            line += [f"{100 * worst:.1f}", corner, f"{point.corners['tt']['gm'][0.0] * 1e9:.2f}",
                     f"{point.row.tail_current * 1e9:.3f}"]
        lines.append(line)
    header = ["L"]
    for arrangement in ARRANGEMENTS:
        header += [f"{arrangement.capitalize()} worst (%)", "Corner", "G_m(0) at tt (nS)", "I_t (nA)"]
    return table(header, lines)


def corner_line(point, corner):
    result = point.corners[corner]
    gm = result["gm"]
    return [corner, f"{result['tail'] * 1e9:.3f}", f"{gm[0.0] * 1e9:.2f}", f"{gm[0.1] / gm[0.0]:.3f}",
            f"{gm[-0.1] / gm[0.0]:.3f}", f"{result['tail_node']:.3f}", f"{result['source']:.3f}"]


CORNER_HEADER = ["Corner", "I_t (nA)", "G_m(0) (nS)", "G(+100)/G(0)", "G(-100)/G(0)", "V(ta) (V)"]


def corner_table(study):
    point = study["best"][study["chosen"].key]
    lines = [corner_line(point, corner) for corner in CORNERS]
    return table(CORNER_HEADER + [f"V({rows.source_node(point.row)}) (V)"], lines)


def sweep_corner_table(study):
    """Every point of the L sweep at the chosen lengths and width, both arrangements, at every corner."""
    row = study["chosen"].row
    lines = []
    for arrangement in ARRANGEMENTS:
        points = study["sweeps"][group_key(arrangement, row.pair_length, row.degeneration_length, row.pair_width)]
        for point in points:
            lines += [[arrangement, f"{point.row.ratio:.2f}"] + corner_line(point, corner) for corner in CORNERS]
    return table(["Arrangement", "L"] + CORNER_HEADER + ["V(source) (V)"], lines)


def vc_table(study):
    found = study["vc"]
    lines = []
    for offset in VC_OFFSETS:
        millivolts = round(offset * 1e3)
        line = [f"{millivolts:+d}" if millivolts else "0"]
        for corner in CORNERS:
            gm, reference = found[offset, corner]["gm"][0.0], found[0.0, corner]["gm"][0.0]
            line.append(f"{gm * 1e9:.2f} ({100 * (gm / reference - 1):+.1f} %)")
        corner = max(CORNERS, key=lambda name: sizing.flatness(found[offset, name]["gm"]))
        line += [f"{100 * sizing.flatness(found[offset, corner]['gm']):.1f}", corner]
        lines.append(line)
    return table(["vc - vcm (mV)"] + [f"G_m(0) {corner} (nS)" for corner in CORNERS]
                 + ["Worst deviation (%)", "Corner"], lines)


def split_table(study):
    lines = []
    for share, point, result, size in study["splits"]:
        row = point.row
        fit = [f"{value:.2f}" for value in size] if size is not None else ["not drawn", ""]
        corner, worst = point.worst()
        pair, degeneration = sizes(row)
        lines.append([f"{share:g}", f"{row.degeneration_area / row.pair_area:.2f}", pair, degeneration,
                      f"{row.pair_area + row.degeneration_area:.1f}", flattest_label(row), f"{100 * worst:.1f}",
                      corner, f"{row.tail_current * 1e9:.2f}", f"{result.offset * 1e3:.2f}",
                      f"{result.ideal_offset * 1e3:.2f}", f"{100 * result.ideal_gain:.2f}",
                      f"{100 * result.gain:.2f}", *fit])
    return table(["A_d / A_p", "Drawn A_d / A_p", "Pair W/L (um)", "Degeneration W/L (um)", "Total area (um2)",
                  "Flattest L", "Worst deviation (%)", "Corner", "I_t (nA)", "Offset σ, own tails (mV)",
                  "Offset σ, ideal tail (mV)", "G_m(0) σ, ideal tail (%)", "Gain σ, own tails (%)",
                  "Width (um)", "Height (um)"], lines)


def row_line(row):
    return (f"Row(tail_current={row.tail_current:.4g}, arrangement=\"{row.arrangement}\", ratio={row.ratio!r}, "
            f"pair_width={row.pair_width!r}, pair_length={row.pair_length!r}, "
            f"degeneration_length={row.degeneration_length!r})")


def section(title, body):
    return f"{title}\n{'-' * len(title)}\n\n{body}"


def degeneration_report(study):
    parts = []
    if "mismatch" in study:
        conditions = (f"Ideal tails set at tt for G_m(0) = {sizing.gm_target() * 1e9:.2f} nS, L swept from "
                      f"{DRAWN[0]:.2f} to {DRAWN[-1]:.2f}. Monte Carlo of {SAMPLES} rows on mos_tt_mismatch, "
                      f"seed {spice.SEED}, with ideal tails and with the row's own tail devices. The offset "
                      f"budget is held against the larger of the two runs.")
        parts.append(section("Candidates", f"{conditions}\n\n{candidate_table(study)}"))
    if "chosen" in study:
        row = study["chosen"].row
        parts.append(section(f"L sweep at pair {row.pair_length:g} um, degeneration {row.degeneration_length:g} um, "
                             f"pair width {row.pair_width:g} um", sweep_table(study)))
        parts.append(section(f"Chosen row {study['chosen'].key} at the five corners", corner_table(study)))
        parts.append(section(f"Every corner of the L sweep at pair {row.pair_length:g} um, degeneration "
                             f"{row.degeneration_length:g} um, pair width {row.pair_width:g} um",
                             sweep_corner_table(study)))
    if "vc" in study:
        parts.append(section("vc against the weight common mode", vc_table(study)))
    if "splits" in study:
        note = ("The total gate area of the pair device and its degeneration device is held, and A_d / A_p is "
                "the degeneration device's share of it. The bridge counts its one bridge device.")
        parts.append(section("Share of the gate area in the degeneration device", f"{note}\n\n{split_table(study)}"))
    if "chosen" in study:
        parts.append(section("Chosen sizes", f"::\n\n    {row_line(study['chosen'].row)}"))
    return "\n\n".join(parts) + "\n" if parts else ""


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo.study",
                        description="G_m flatness, mismatch and fit of the row's sizes at the five process corners")
    parser.add_argument("study", nargs="?", choices=("degeneration", "doublet"), default="degeneration",
                        help="the voltage-controlled degeneration (default) or the doublet forms")
    parser.add_argument("--out", help="write the RST tables to this file as well")
    parser.add_argument("--folder", help="parent of the ngspice run folders (a temporary folder by default)")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs ({WORKERS} by default)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.exit(2, f"{parser.prog}: --workers must be at least 1, not {args.workers}\n")
    cli.check_file(parser, "--out", args.out)
    cli.check_folder(parser, "--folder", args.folder)
    cli.check_simulator(parser)

    failure = None
    if args.study == "doublet":
        try:
            candidates, results = run_study(args.folder, workers=args.workers)
        except cli.ERRORS as error:
            cli.stop(parser, error)
        text = report(candidates, results)
    else:
        study = {}
        try:
            run_degeneration(study, args.folder, args.workers)
        except (StudyError, *cli.ERRORS) as error:
            failure = cli.reason(error)
        text = degeneration_report(study)
        if failure is not None:
            text += ("\n" if text else "") + f"The study stopped: {failure}\n"

    sys.stdout.write(text)
    if args.out:
        try:
            os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
            with open(args.out, "w") as handle:
                handle.write(text)
        except OSError as error:
            cli.stop(parser, error)
    if failure is not None:
        parser.exit(1, f"{parser.prog}: the study stopped: {failure}\n")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo.study"))
