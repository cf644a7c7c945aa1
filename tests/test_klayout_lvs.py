import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from pleqo import __main__ as entry
from pleqo import tech

LIMIT = 600
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


class LvsError(RuntimeError):
    pass


@dataclass
class Run:
    folder: Path
    name: str
    returncode: int
    seconds: float
    output: str


def deck():
    return Path(tech.klayout_dir(), "tech", "lvs", "run_lvs.py")


def run_lvs(gds, cdl, folder, limit=LIMIT):
    """The kit's LVS deck in deep mode on gds against cdl, with its outputs in folder."""
    gds = Path(gds)
    command = [sys.executable, str(deck()), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={gds.stem}",
               f"--run_dir={folder}", "--run_mode=deep"]
    start = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        # the deck starts klayout through a shell, so the whole session is killed and not only the launcher
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise LvsError(f"{gds.stem}: the deck ran past {limit} s")
    return Run(Path(folder), gds.stem, process.returncode, time.monotonic() - start, output)


def verdict(run):
    """True when the log and the cross-reference both report a match, False when both report a mismatch."""
    tail = run.output[-2000:]
    if run.returncode != 0:
        raise LvsError(f"{run.name}: the deck ended with exit status {run.returncode}\n{tail}")

    log = run.folder / f"{run.name}.log"
    report = run.folder / f"{run.name}.lvsdb"
    for path in (log, report):
        if not path.is_file():
            raise LvsError(f"{run.name}: the deck wrote no {path.name}\n{tail}")

    # verdict line of the log
    text = log.read_text()
    said = [MATCH in text, MISMATCH in text]
    if said.count(True) != 1:
        raise LvsError(f"{run.name}: {log.name} holds {said.count(True)} verdicts, not one")
    logged = said[0]

    # cross-reference of the report
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise LvsError(f"{run.name}: {report.name} does not read: {error}") from error
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if not any(pair.first() is not None and pair.first().name == run.name for pair in pairs):
        raise LvsError(f"{run.name}: {report.name} cross-references no layout circuit {run.name}")
    compared = all(pair.status() == db.NetlistCrossReference.Match for pair in pairs)

    if compared != logged:
        raise LvsError(f"{run.name}: the log says {'match' if logged else 'mismatch'},"
                       f" {report.name} says {'match' if compared else 'mismatch'}")
    return compared


def widened(text):
    """The netlist with its first MOS device one grid step wider."""
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if not line.startswith("M"):
            continue
        width = re.search(r"\bw=([0-9.]+)u\b", line)
        if width is None:
            raise ValueError(f"no width in {line.strip()!r}")
        wider = f"{round(float(width.group(1)) + tech.GRID, 6):g}"
        lines[index] = line[:width.start(1)] + wider + line[width.end(1):]
        return "".join(lines)
    raise ValueError("no MOS device in the netlist")


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    entry.build(out)
    return out


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("lvs")


@pytest.fixture(scope="module")
def built_run(views, runs):
    """The deck on one built cell against its CDL, run once for each cell."""
    done = {}

    def run(name):
        if name not in done:
            done[name] = run_lvs(views / "gds" / f"{name}.gds", views / "cdl" / f"{name}.cdl", runs / name)
        return done[name]
    return run


@pytest.fixture(scope="module")
def gm_cell_run(built_run):
    return built_run("gm_cell")


@pytest.fixture(scope="module")
def gm_doublet_run(built_run):
    return built_run("gm_doublet")


@pytest.fixture(scope="module")
def widened_run(views, runs):
    cdl = runs / "gm_cell_widened.cdl"
    cdl.write_text(widened((views / "cdl" / "gm_cell.cdl").read_text()))
    return run_lvs(views / "gds" / "gm_cell.gds", cdl, runs / "widened")


# built cells

def test_gm_cell_matches(gm_cell_run):
    assert verdict(gm_cell_run)


def test_gm_doublet_matches(gm_doublet_run):
    assert verdict(gm_doublet_run)


@pytest.mark.parametrize("name", ["bias", "dump_holder", "subtractor", "reset"])
def test_cell_matches(built_run, name):
    assert verdict(built_run(name))


def test_wider_device_is_a_mismatch(widened_run):
    assert verdict(widened_run) is False


# inputs the deck cannot take

def test_garbled_netlist_fails(views, tmp_path):
    cdl = tmp_path / "garbled.cdl"
    lines = (views / "cdl" / "gm_cell.cdl").read_text().splitlines()
    cdl.write_text("\n".join(lines[:3] + ["Mbroken dp wp"] + lines[3:]) + "\n")
    run = run_lvs(views / "gds" / "gm_cell.gds", cdl, tmp_path / "run")
    with pytest.raises(LvsError, match="exit status"):
        verdict(run)


def test_missing_netlist_fails(views, tmp_path):
    run = run_lvs(views / "gds" / "gm_cell.gds", tmp_path / "gm_cell.cdl", tmp_path / "run")
    with pytest.raises(LvsError, match="exit status"):
        verdict(run)


def test_run_past_the_time_limit_fails(views, tmp_path):
    with pytest.raises(LvsError, match="ran past 1 s"):
        run_lvs(views / "gds" / "gm_cell.gds", views / "cdl" / "gm_cell.cdl", tmp_path / "run", limit=1)


# reading the verdict

def copied(run, folder, **changes):
    shutil.copytree(run.folder, folder)
    values = dict(vars(run), folder=folder)
    values.update(changes)
    return Run(**values)


def test_nonzero_exit_status_fails(gm_cell_run, tmp_path):
    with pytest.raises(LvsError, match="exit status 1"):
        verdict(copied(gm_cell_run, tmp_path / "run", returncode=1))


@pytest.mark.parametrize("suffix", [".log", ".lvsdb"])
def test_missing_output_fails(gm_cell_run, tmp_path, suffix):
    run = copied(gm_cell_run, tmp_path / "run")
    (run.folder / f"gm_cell{suffix}").unlink()
    with pytest.raises(LvsError, match=f"wrote no gm_cell\\{suffix}"):
        verdict(run)


def test_garbled_report_fails(gm_cell_run, tmp_path):
    run = copied(gm_cell_run, tmp_path / "run")
    report = run.folder / "gm_cell.lvsdb"
    text = report.read_text()
    report.write_text(text[:len(text) // 2])
    with pytest.raises(LvsError, match="does not read"):
        verdict(run)


def test_report_of_another_cell_fails(gm_cell_run, gm_doublet_run, tmp_path):
    run = copied(gm_cell_run, tmp_path / "run")
    shutil.copy(gm_doublet_run.folder / "gm_doublet.lvsdb", run.folder / "gm_cell.lvsdb")
    with pytest.raises(LvsError, match="no layout circuit gm_cell"):
        verdict(run)


@pytest.mark.parametrize("lines", [[], [MATCH, MISMATCH]])
def test_log_without_one_verdict_fails(gm_cell_run, tmp_path, lines):
    run = copied(gm_cell_run, tmp_path / "run")
    log = run.folder / "gm_cell.log"
    kept = [line for line in log.read_text().splitlines() if MATCH not in line and MISMATCH not in line]
    log.write_text("\n".join(kept + lines) + "\n")
    with pytest.raises(LvsError, match=f"holds {len(lines)} verdicts"):
        verdict(run)


@pytest.mark.parametrize("order", ["match log", "mismatch log"])
def test_log_and_report_disagreeing_fails(gm_cell_run, widened_run, tmp_path, order):
    matched, mismatched = copied(gm_cell_run, tmp_path / "matched"), copied(widened_run, tmp_path / "mismatched")
    source, target = (matched, mismatched) if order == "match log" else (mismatched, matched)
    shutil.copy(source.folder / "gm_cell.log", target.folder / "gm_cell.log")
    with pytest.raises(LvsError, match="the log says"):
        verdict(target)
