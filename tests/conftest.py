import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

from pleqo import tech

DRC_TABLES = ("activ", "cont", "metal1", "metaln", "psd", "nwell", "nbulay")


def run_kit_drc(cell, folder):
    """Names of the rules that the kit's KLayout DRC (tables DRC_TABLES) reports on cell."""
    gds = folder / f"{cell.name}.gds"
    cell.write(str(gds))
    deck = Path(tech.klayout_dir(), "tech", "drc", "run_drc.py")
    done = subprocess.run([sys.executable, str(deck), f"--path={gds}", f"--topcell={cell.name}",
                           f"--run_dir={folder / 'drc'}", "--mp=1", "--no_density", "--disable_extra_rules",
                           *[f"--table={name}" for name in DRC_TABLES]], capture_output=True, text=True)
    reports = list((folder / "drc").glob("*.lyrdb"))
    assert len(reports) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    report = rdb.ReportDatabase("")
    report.load(str(reports[0]))
    failed = {category.name() for category in report.each_category() if category.num_items()}
    assert (done.returncode == 0) == (not failed), done.stderr[-2000:]
    return failed


@pytest.fixture
def kit_drc():
    return run_kit_drc
