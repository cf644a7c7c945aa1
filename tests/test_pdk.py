import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pleqo import pdk, tech

ROOT = Path(__file__).parents[1]

DEVICES = [
    ("nmos", {"w": "1u", "l": "0.13u"}),
    ("pmos", {"w": "2u", "l": "0.5u", "ng": "2"}),
    ("cmim", {"w": "4.72u", "l": "4.72u"}),
    ("ptap1", {"w": "0.78u", "l": "0.78u"}),
    ("ntap1", {"w": "0.78u", "l": "0.78u"}),
]


@pytest.fixture
def layout():
    return pdk.new_layout()


def gate_area(layout, cell):
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))

    return (region("Activ") & region("GatPoly")).area() * layout.dbu ** 2


# loading

@pytest.mark.parametrize("kind, params", DEVICES, ids=[kind for kind, _ in DEVICES])
def test_pcell_variant(layout, kind, params):
    cell = pdk.instantiate(layout, kind, **params)
    assert cell.is_pcell_variant()
    assert not cell.bbox().empty()
    drawn = cell.pcell_parameters_by_name()
    assert {key: drawn[key] for key in params} == params


@pytest.mark.parametrize("kind, params, area", [
    ("nmos", {"w": "1u", "l": "0.13u"}, 0.13),
    ("nmos", {"w": "2u", "l": "0.5u", "ng": "2"}, 1.0),
    ("pmos", {"w": "3u", "l": "1u", "ng": "3"}, 3.0),
])
def test_gate_area(layout, kind, params, area):
    cell = pdk.instantiate(layout, kind, **params)
    assert gate_area(layout, cell) == pytest.approx(area)


def test_same_parameters_share_a_variant(layout):
    first = pdk.instantiate(layout, "nmos", w="1u", l="1u")
    second = pdk.instantiate(layout, "nmos", w="1u", l="1u")
    other = pdk.instantiate(layout, "nmos", w="2u", l="1u")
    assert first.cell_index() == second.cell_index()
    assert other.cell_index() != first.cell_index()


def test_um():
    assert pdk.um(2) == "2u"
    assert pdk.um(0.13) == "0.13u"
    assert pdk.um(0.1234) == "0.125u"


# kit errors

def test_pdk_root_unset(monkeypatch, layout):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        tech.kit_root()
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        pdk.library()
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        pdk.instantiate(layout, "nmos", w="1u", l="1u")


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not installed"):
        pdk.library()


def test_wrong_kit():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit_root("nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        pdk.library("nokit")


# pcell errors

@pytest.mark.parametrize("params", [
    {"w": 1.0, "l": "1u"},
    {"w": "1u", "l": 1e-6},
    {"w": "1u", "l": "1u", "ng": 2},
])
def test_parameter_not_a_string(layout, params):
    with pytest.raises(pdk.PCellError, match="string"):
        pdk.instantiate(layout, "nmos", **params)


def test_unknown_kind(layout):
    with pytest.raises(pdk.PCellError, match="unknown"):
        pdk.instantiate(layout, "rppd", w="1u", l="1u")


def test_unknown_parameter(layout):
    with pytest.raises(pdk.PCellError, match="width"):
        pdk.instantiate(layout, "nmos", width="1u", l="1u")


def test_cmim_of_zero_size(layout):
    # the kit's cmim code prints its own traceback and returns an empty cell
    with pytest.raises(pdk.PCellError, match="drew nothing"):
        pdk.instantiate(layout, "cmim", w="0u", l="0u")


# registration folder

# records every preprocessed module the kit imports, from two threads that register at once
REGISTER = """
import importlib.util, json, os, sys, tempfile, threading
from pleqo import pdk

seen = []
load = importlib.util.spec_from_file_location

def spy(name, location=None, *args, **kwargs):
    if str(location).endswith("_pre.py"):
        seen.append([str(location), os.path.isfile(location)])
    return load(name, location, *args, **kwargs)

importlib.util.spec_from_file_location = spy
found = []
threads = [threading.Thread(target=lambda: found.append(pdk.library() is not None)) for _ in range(2)]
for thread in threads:
    thread.start()
for thread in threads:
    thread.join()
print(json.dumps({"seen": seen, "found": found, "tempdir": tempfile.gettempdir()}))
"""

# a kit whose library writes a preprocessed module like the real one and then fails
BROKEN = """
import os, tempfile
path = os.path.join(tempfile.gettempdir(), "broken_code_pre.py")
open(path, "w").close()
with open(os.environ["PLEQO_PROBE"], "w") as handle:
    handle.write(path)
raise RuntimeError("broken kit")
"""


def python(code, temp, **env_changes):
    env = dict(os.environ, PYTHONPATH=str(ROOT), TMPDIR=str(temp), **env_changes)
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True)


def test_kit_writes_into_a_folder_of_its_own(tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    done = python(REGISTER, shared)
    assert done.returncode == 0, done.stderr
    record = json.loads(done.stdout.splitlines()[-1])

    assert record["found"] == [True, True]
    assert record["seen"], "the kit preprocessed no module"
    folders = {os.path.dirname(path) for path, _ in record["seen"]}
    assert len(folders) == 1
    folder = folders.pop()
    assert Path(folder) != shared and Path(folder).parent == shared
    assert all(existed for _, existed in record["seen"])
    assert not os.path.exists(folder)
    assert list(shared.iterdir()) == []
    assert record["tempdir"] == str(shared)


def test_failed_registration_leaves_no_folder(tmp_path):
    kit = tmp_path / "pdk" / tech.KIT / "libs.tech" / "klayout" / "python"
    (kit / "sg13g2_pycell_lib").mkdir(parents=True)
    (kit / "pycell4klayout-api" / "source" / "python").mkdir(parents=True)
    (kit / "sg13g2_pycell_lib" / "__init__.py").write_text(BROKEN)
    shared, probe = tmp_path / "shared", tmp_path / "probe"
    shared.mkdir()

    done = python("from pleqo import pdk; pdk.library()", shared,
                  PDK_ROOT=str(tmp_path / "pdk"), PLEQO_PROBE=str(probe))
    assert done.returncode != 0
    assert "broken kit" in done.stderr
    written = Path(probe.read_text())
    assert written.parent.parent == shared
    assert not written.parent.exists()
    assert list(shared.iterdir()) == []


def test_builds_at_once_in_one_temporary_folder(tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    env = dict(os.environ, PYTHONPATH=str(ROOT), TMPDIR=str(shared))
    outs = {(pair, side): tmp_path / f"pair{pair}" / side for pair in range(3) for side in "ab"}
    started = {key: subprocess.Popen([sys.executable, "-m", "pleqo", "build", "--out", str(out)], cwd=ROOT,
                                     env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
               for key, out in outs.items()}
    try:
        errors = {key: process.communicate(timeout=300)[1] for key, process in started.items()}
    finally:
        for process in started.values():
            process.kill()

    assert {key: process.returncode for key, process in started.items()} == dict.fromkeys(outs, 0), errors
    assert list(shared.iterdir()) == []
    for pair in range(3):
        first, second = outs[pair, "a"], outs[pair, "b"]
        files = sorted(path.relative_to(first) for path in first.rglob("*") if path.is_file())
        assert files == sorted(path.relative_to(second) for path in second.rglob("*") if path.is_file())
        assert len(files) == 18
        for path in files:
            if path.suffix == ".gds":
                # the GDS header holds the time of writing, so the layouts are compared
                left, right = db.Layout(), db.Layout()
                left.read(str(first / path))
                right.read(str(second / path))
                assert db.LayoutDiff().compare(left, right), path
            else:
                assert (first / path).read_bytes() == (second / path).read_bytes(), path
