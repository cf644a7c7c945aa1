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


def check(log, path, refused=()):
    """Raises on an error line of ngspice, or on a line that matches one of refused."""
    problems = [line.strip() for line in log.splitlines() if any(pattern.search(line) for pattern in FAILURES + refused)]
    if problems:
        raise SpiceError(f"ngspice failed on {path}: {'; '.join(problems[:5])}")


def batch(deck, folder, name, env, refused=()):
    """Runs deck as folder/name with ngspice -b and returns its stdout; name's .log keeps stdout and stderr."""
    deck_path = os.path.join(folder, name)
    with open(deck_path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None

    log = result.stdout + "\n" + result.stderr
    with open(os.path.splitext(deck_path)[0] + ".log", "w") as handle:
        handle.write(log)
    check(log, deck_path, refused)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {deck_path}: exit status {result.returncode}")
    return result.stdout


def run(deck, folder=None, name="deck", keep=False):
    """Runs one deck with ngspice -b in a fresh run folder under folder and returns its stdout."""
    if folder is not None:
        os.makedirs(folder, exist_ok=True)
    run_folder = tempfile.mkdtemp(prefix=f"{name}_", dir=folder)
    try:
        write_init(run_folder)
        return batch(deck, run_folder, name + ".cir", environment())
    finally:
        if not keep:
            shutil.rmtree(run_folder, ignore_errors=True)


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
