import os
import re
import sys

from . import bench, cli, levels
from .measure import charge
from .measure.common import MeasureError

# the settings that the charge testbench ran at before, against which its own are held
REFERENCE_OPTIONS = ".options method=gear chgtol=1e-18"
REFERENCE_STEP = "100n"
# largest change of one window's charge, in counts
LIMIT = 0.05
SUMMARY = "settings.txt"


class SettingsError(ValueError):
    pass


def tighten(deck):
    """The deck with its .options card and the step and largest step of every tran at the reference."""
    deck, options = re.subn(r"(?im)^\.options\b.*$", REFERENCE_OPTIONS, deck)
    if options != 1:
        raise SettingsError(f"the deck has {options} .options cards, 1 is needed")
    deck, runs = re.subn(r"(?im)^(\s*tran\s+)\S+(\s+\S+\s+\S+\s+)\S+\s*$", rf"\g<1>{REFERENCE_STEP}\g<2>{REFERENCE_STEP}",
                         deck)
    if not runs:
        raise SettingsError("the deck has no tran with a start time and a largest step")
    return deck


def differences(reference, trial, count):
    """{(weight in mV, code): trial - reference} of each window's charge in counts."""
    if set(reference) != set(trial):
        extra = sorted(set(reference) ^ set(trial))
        raise SettingsError(f"the two runs hold different windows: {extra[:4]}")
    return {key: (trial[key] - reference[key]) / count for key in sorted(reference)}


def worst(found):
    """(window, difference) of the largest magnitude, the first in window order on a tie."""
    key = max(sorted(found), key=lambda window: abs(found[window]))
    return key, found[key]


def write_summary(path, reference, trial, count, corner):
    lines = [f"# written by python3 -m pleqo.settings at {corner}, charge in counts of {count * 1e15:.4f} fC",
             "weight_mv code reference trial"]
    lines += [f"{weight} {code} {reference[weight, code] / count:.6f} {trial[weight, code] / count:.6f}"
              for weight, code in sorted(reference)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_summary(path):
    """(reference, trial) charges in counts, by (weight in mV, code), from a summary file."""
    reference, trial = {}, {}
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise SettingsError(f"{path}: {error.strerror or error}") from None
    if not rows or rows[0] != ["weight_mv", "code", "reference", "trial"]:
        raise SettingsError(f"{path}: the first line must name weight_mv code reference trial")
    for number, fields in enumerate(rows[1:], start=2):
        try:
            weight, code, first, second = int(fields[0]), int(fields[1]), float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise SettingsError(f"{path}: row {number} is not two whole numbers and two charges") from None
        if len(fields) != 4 or (weight, code) in reference:
            raise SettingsError(f"{path}: row {number} is garbled or repeats window {weight} mV, code {code}")
        reference[weight, code], trial[weight, code] = first, second
    expected = {(weight, code) for weight in charge.CHARGE_WEIGHTS for code in charge.CHARGE_CODES}
    if set(reference) != expected:
        raise SettingsError(f"{path}: {len(reference)} windows, the charge testbench has {len(expected)}")
    return reference, trial


def report(found, limit=LIMIT):
    """Table lines of the differences and the verdict; True when every window is within limit."""
    key, value = worst(found)
    lines = [f"{weight:>6} mV  code {code:>3}  {difference:+.4f} counts" for (weight, code), difference in found.items()]
    verdict = abs(value) <= limit
    lines.append(f"largest change {value:+.4f} counts at {key[0]} mV, code {key[1]}, "
                 f"{'within' if verdict else 'over'} {limit} counts")
    return lines, verdict


def compare(folder, corner="tt"):
    """Runs the charge testbench at the reference settings beside signoff's run of it in folder, on the same
    header and cells, and returns the charges of both runs in coulombs."""
    header, cells = (os.path.abspath(os.path.join(folder, name)) for name in ("header.spice", "cells.spice"))
    for path in (header, cells):
        if not os.path.isfile(path):
            raise SettingsError(f"{path} is missing; make charge-settings runs signoff sim first")
    trial = charge.charge_folder(folder)
    place = os.path.join(folder, "reference")
    os.makedirs(place, exist_ok=True)
    text = bench.compose(tighten(bench.deck_text("charge")), corner, header, cells)
    bench.execute(text, place)
    reference = charge.charge_folder(place)
    return reference, trial


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo.settings",
                        description="the charge testbench at its own settings against gear, chgtol = 1e-18 and a "
                                    "100 ns step, each window's charge within 0.05 count")
    parser.add_argument("folder", help="signoff's run folder of the charge testbench (signoff sim ... --corner tt)")
    parser.add_argument("--corner", default="tt", choices=levels.CORNERS)
    args = parser.parse_args(argv)
    cli.check_simulator(parser)
    try:
        reference, trial = compare(args.folder, args.corner)
    except (SettingsError, MeasureError, bench.BenchError, levels.LevelsError, *cli.ERRORS) as error:
        cli.stop(parser, error)

    write_summary(os.path.join(args.folder, SUMMARY), reference.charges, trial.charges, reference.count, args.corner)
    lines, verdict = report(differences(reference.charges, trial.charges, reference.count))
    print("\n".join(lines))
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo.settings"))
