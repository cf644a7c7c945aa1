import os
import re
import shutil
import subprocess
import tempfile

from . import tech

SEED = 12

CORNERS = {
    "tt": "mos_tt",
    "ss_wcs": "mos_ss",
    "ff_bcs": "mos_ff",
    "sf_wcs": "mos_sf",
    "fs_bcs": "mos_fs",
}

FAILURES = (
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"checkvalid|is not available|no such vector", re.I),
    re.compile(r"fatal error", re.I),
)

VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()#:]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    pass


def spiceinit():
    path = os.path.join(tech.kit_root(), "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise tech.KitError(f"{path} is missing from the kit")
    return path


def environment():
    env = dict(os.environ)
    env["PDK"] = tech.KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def ready():
    """Raises unless the kit's .spiceinit and ngspice are found."""
    spiceinit()
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")


def write_init(folder):
    """The kit's .spiceinit, which loads the OSDI models and must sit beside the deck, on one thread."""
    with open(spiceinit()) as handle:
        init = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init + "\nset num_threads=1\n")


def run(deck, folder=None, name="deck", keep=False):
    """Runs one deck with ngspice -b in a fresh run folder under folder and returns its stdout."""
    if folder is not None:
        os.makedirs(folder, exist_ok=True)
    run_folder = tempfile.mkdtemp(prefix=f"{name}_", dir=folder)
    write_init(run_folder)
    deck_path = os.path.join(run_folder, name + ".cir")
    with open(deck_path, "w") as handle:
        handle.write(deck)

    try:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=run_folder,
                                env=environment(), capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None

    with open(os.path.join(run_folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    problems = [line.strip() for line in (result.stdout + "\n" + result.stderr).splitlines()
                if any(pattern.search(line) for pattern in FAILURES)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed on {deck_path}: {detail}")

    if not keep:
        shutil.rmtree(run_folder, ignore_errors=True)
    return result.stdout


def values(text, names=()):
    """Numbers printed as 'name = value' lines; every name in names must be present."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"ngspice output has no value for {', '.join(missing)}")
    return found
