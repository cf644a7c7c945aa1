import os
import shutil
import subprocess
import sys
from dataclasses import replace

import pytest

from pleqo import sizing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")

# keeps the header lines and writes the diff again from the current sizing.py. diff exits with 1
# when the files differ, so the steps are joined with ; and not &&.
REGENERATE = (
    "{ sed -n '1,/^--- /p' tests/faults/degeneration_one.patch | sed '$d'; "
    "sed 's/^    ratio: float = .*/    ratio: float = 1.0/' pleqo/sizing.py | "
    "diff -u --label a/pleqo/sizing.py --label b/pleqo/sizing.py pleqo/sizing.py -; } > tests/faults/degeneration_one.patch.new; "
    "mv tests/faults/degeneration_one.patch.new tests/faults/degeneration_one.patch"
)

PROBE = ("from pleqo import sizing; row = sizing.design(); "
         "print(sizing.__file__); print(row.ratio); print(row.degeneration_width)")


def _apply(patch, folder, regenerate=REGENERATE):
    if shutil.which("patch") is None:
        pytest.fail("the patch program is not on PATH, so the fault cannot be applied")
    with open(patch) as handle:
        # no fuzz, so a patch whose context has moved on fails here instead of applying loosely
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0"], stdin=handle,
                                cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{os.path.basename(patch)} does not apply to the current pleqo/:\n{result.stdout}"
                    f"{result.stderr}\nRegenerate it from the repository root with:\n{regenerate}")


def _design(path):
    env = dict(os.environ, PYTHONPATH=str(path))
    result = subprocess.run([sys.executable, "-c", PROBE], cwd=path, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    module, ratio, width = result.stdout.split()
    return module, float(ratio), float(width)


def test_degeneration_one(tmp_path):
    source = os.path.join(ROOT, "pleqo", "sizing.py")
    with open(source) as handle:
        before = handle.read()
    shutil.copytree(os.path.join(ROOT, "pleqo"), tmp_path / "pleqo", ignore=shutil.ignore_patterns("__pycache__"))

    _apply(os.path.join(FAULTS, "degeneration_one.patch"), tmp_path)

    module, ratio, width = _design(tmp_path)
    assert module.startswith(str(tmp_path))
    assert ratio == 1.0
    assert width == replace(sizing.design(), ratio=1.0).degeneration_width

    with open(source) as handle:
        assert handle.read() == before
    module, ratio, width = _design(ROOT)
    assert module == source
    assert (ratio, width) == (sizing.design().ratio, sizing.design().degeneration_width)
    assert ratio != 1.0


def test_stale_patch_fails(tmp_path):
    shutil.copytree(os.path.join(ROOT, "pleqo"), tmp_path / "pleqo", ignore=shutil.ignore_patterns("__pycache__"))
    path = tmp_path / "pleqo" / "sizing.py"
    text = path.read_text()
    default = f"    ratio: float = {sizing.Row().ratio!r}\n"
    assert default in text
    path.write_text(text.replace(default, "    ratio: float = 1.7\n"))
    with pytest.raises(pytest.fail.Exception, match="Regenerate"):
        _apply(os.path.join(FAULTS, "degeneration_one.patch"), tmp_path)


def test_missing_patch_program(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        _apply(os.path.join(FAULTS, "degeneration_one.patch"), tmp_path)


def test_garbled_patch(tmp_path):
    shutil.copytree(os.path.join(ROOT, "pleqo"), tmp_path / "pleqo", ignore=shutil.ignore_patterns("__pycache__"))
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("--- a/pleqo/sizing.py\n+++ b/pleqo/sizing.py\n@@ -1,x +1 @@\n-ratio\n")
    with pytest.raises(pytest.fail.Exception, match="missing line number"):
        _apply(str(garbled), tmp_path)


def _copy(folder):
    shutil.copytree(os.path.join(ROOT, "pleqo"), folder / "pleqo", ignore=shutil.ignore_patterns("__pycache__"))


def _layout_check(folder):
    env = dict(os.environ, PYTHONPATH=str(folder))
    built = subprocess.run([sys.executable, "-m", "pleqo", "build", "--out", "build"], cwd=folder, env=env,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return subprocess.run([sys.executable, "-m", "pleqo.checks.layout", "build/gds/gm_cell.gds",
                           "build/gds/gm_doublet.gds"], cwd=folder, env=env, capture_output=True, text=True)


def test_off_centroid(tmp_path):
    _copy(tmp_path)
    _apply(os.path.join(FAULTS, "off_centroid.patch"), tmp_path,
           "diff -u the edited pleqo/primitives/quad.py against the current one, below the patch's header")
    done = _layout_check(tmp_path)
    assert done.returncode == 1
    faults = [line for line in done.stderr.splitlines() if ": FAIL " in line]
    assert all(line.startswith("gm_cell: FAIL gm_cell_pair at") for line in faults)
    assert any("off-centroid" in line for line in faults)
    assert any("dummy missing above" in line for line in faults)


def test_unjoined_bars(tmp_path):
    _copy(tmp_path)
    _apply(os.path.join(FAULTS, "unjoined_bars.patch"), tmp_path,
           "diff -u the edited pleqo/primitives/quad.py against the current one, below the patch's header")
    done = _layout_check(tmp_path)
    assert done.returncode == 1
    faults = [line for line in done.stderr.splitlines() if ": FAIL " in line]
    assert [line.split(" at ")[0] for line in faults] == ["gm_cell: FAIL gm_cell"] * 2 + ["gm_doublet: FAIL gm_doublet"] * 2
    assert all("M1.e: Metal1 0.200 um" in line for line in faults)


def test_off_centroid_clean_copy_passes(tmp_path):
    _copy(tmp_path)
    done = _layout_check(tmp_path)
    assert done.returncode == 0, done.stdout


def test_hold_double(tmp_path):
    _copy(tmp_path)
    _apply(os.path.join(FAULTS, "hold_double.patch"), tmp_path,
           "diff -u the edited pleqo/sizing.py against the current one, below the patch's header")
    probe = "from pleqo import sizing; print(sizing.__file__); print(sizing.bias_design().hold_units)"
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    module, units = done.stdout.split()
    assert module.startswith(str(tmp_path))
    assert int(units) == 2 * sizing.bias_design().hold_units


def _stacks(folder):
    """Columns of the subtractor's stacks in a patched copy, by name, and the module that gave them."""
    probe = ("from pleqo.cells import subtractor; from pleqo import sizing; "
             "pmos, nmos = subtractor.stacks(sizing.subtractor_design(), sizing.holder_design()); "
             "print(subtractor.__file__); print(*[stack.name + ':' + ' '.join(stack.cols) for stack in pmos + nmos], "
             "sep=','); print(*subtractor.TRUNK_NETS)")
    env = dict(os.environ, PYTHONPATH=str(folder))
    done = subprocess.run([sys.executable, "-c", probe], cwd=folder, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    module, stacks, trunks = done.stdout.split("\n")[:3]
    assert module.startswith(str(folder))
    return dict(item.split(":") for item in stacks.split(",")), trunks.split()


def test_swapped_mirror(tmp_path):
    _copy(tmp_path)
    _apply(os.path.join(FAULTS, "swapped_mirror.patch"), tmp_path,
           "diff -u the edited pleqo/cells/subtractor.py against the current one, below the patch's header")
    stacks, _ = _stacks(tmp_path)
    assert stacks["cascp"] == "mp sum_n"
    assert stacks["steerp"] == "sop sum_p sqp"


def test_residue_wire(tmp_path):
    _copy(tmp_path)
    _apply(os.path.join(FAULTS, "residue_wire.patch"), tmp_path,
           "diff -u the edited pleqo/cells/subtractor.py against the current one, below the patch's header")
    stacks, trunks = _stacks(tmp_path)
    assert "son" in trunks
    assert stacks["caso"] == "out son"
