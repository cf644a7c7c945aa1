import os
import shutil
import subprocess
import sys
import venv
from pathlib import Path

import pytest

from pleqo import __main__ as entry
from pleqo import doublet, sizing, spice
from pleqo.cells import gm_cell

ROOT = Path(__file__).parents[1]
VIEWS = [f"{view}/{name}.{view}" for name in ("gm_cell", "gm_doublet", "bias", "dump_holder", "subtractor", "reset") for view in ("gds", "spice", "cdl")]


def run(args, cwd, **env_changes):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    for key, value in env_changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run([sys.executable, "-m", *args], cwd=cwd, env=env, capture_output=True, text=True)


def snapshot(folder):
    """Every path under folder with the bytes of each file."""
    found = {}
    for path in sorted(Path(folder).rglob("*")):
        found[str(path.relative_to(folder))] = path.read_bytes() if path.is_file() else None
    return found


def one_line_failure(done):
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0
    assert len(lines) == 1, done.stderr
    assert "Traceback" not in done.stderr
    return lines[0]


def old_views(out):
    for relative in VIEWS:
        path = out / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"old {relative}\n")
    (out / "keep.txt").write_text("not a view\n")


# kit errors

@pytest.mark.parametrize("root", [None, "", "nokit"])
def test_build_without_the_kit(tmp_path, root):
    if root == "nokit":
        (tmp_path / "kits" / "nokit").mkdir(parents=True)
        root = str(tmp_path / "kits")
    out = tmp_path / "out"
    old_views(out)
    before = snapshot(tmp_path)

    line = one_line_failure(run(["pleqo", "build", "--out", "out"], tmp_path, PDK_ROOT=root))

    assert "PDK_ROOT" in line or "ihp-sg13g2" in line
    assert snapshot(tmp_path) == before


def test_build_without_the_kit_makes_no_folder(tmp_path):
    one_line_failure(run(["pleqo", "build", "--out", "new/out"], tmp_path, PDK_ROOT=None))

    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command", [["pleqo.sizing", "--samples", "2"], ["pleqo.doublet", "--samples", "2"],
                                     ["pleqo.study"]])
def test_simulations_without_the_kit_make_no_run_folder(tmp_path, command):
    (tmp_path / "kits" / "nokit").mkdir(parents=True)

    line = one_line_failure(run([*command, "--folder", "runs"], tmp_path, PDK_ROOT=str(tmp_path / "kits")))

    assert "ihp-sg13g2" in line
    assert not (tmp_path / "runs").exists()


def test_simulations_without_ngspice(tmp_path):
    python = Path(sys.executable).parent
    line = one_line_failure(run(["pleqo.sizing", "--folder", "runs"], tmp_path, PATH=str(python)))

    assert "ngspice" in line
    assert not (tmp_path / "runs").exists()


# bad arguments, all refused before anything is drawn or simulated

@pytest.mark.parametrize("args, cause", [
    (["pleqo", "build"], "--out"),
    (["pleqo", "build", "--out", ""], "--out"),
    (["pleqo", "build", "--out", "a_file"], "not a folder"),
    (["pleqo", "build", "--out", "a_file/out"], "not a folder"),
    (["pleqo.sizing", "--samples", "two"], "--samples"),
    (["pleqo.sizing", "--folder", "a_file"], "not a folder"),
    (["pleqo.study", "--workers", "0"], "--workers"),
    (["pleqo.study", "--out", "a_folder"], "is a folder"),
    (["pleqo.study", "--out", "a_file/study.rst"], "not a folder"),
    (["pleqo.study", "--folder", "a_file"], "not a folder"),
])
def test_bad_arguments(tmp_path, args, cause):
    (tmp_path / "a_file").write_text("a file\n")
    (tmp_path / "a_folder").mkdir()
    before = snapshot(tmp_path)

    line = one_line_failure(run(args, tmp_path))

    assert cause in line
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("command", [sizing.main, doublet.main])
def test_one_sample_stops_before_any_simulation(monkeypatch, capsys, command):
    def refuse(*args, **kwargs):
        raise AssertionError("a simulation was started")

    monkeypatch.setattr(spice, "run", refuse)
    with pytest.raises(SystemExit) as stopped:
        command(["--samples", "1"])

    assert stopped.value.code == 2
    error = capsys.readouterr().err
    assert "--samples" in error and len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("content", [bytes(range(256)) * 4, b"\xff\xfe w isum_p isum_n\n"])
def test_measure_binary_input(tmp_path, content):
    (tmp_path / "sweep.bin").write_bytes(content)

    line = one_line_failure(run(["pleqo.measure", "gm", "sweep.bin"], tmp_path))

    assert "not a text file" in line


def test_measure_missing_input(tmp_path):
    assert "No such file" in one_line_failure(run(["pleqo.measure", "gm", "missing.txt"], tmp_path))


# all views or none

def test_build_replaces_every_view(tmp_path):
    out = tmp_path / "out"
    old_views(out)

    done = run(["pleqo", "build", "--out", "out"], tmp_path)

    assert done.returncode == 0, done.stderr
    for relative in VIEWS:
        assert not (out / relative).read_bytes().startswith(b"old"), relative
    assert (out / "keep.txt").read_text() == "not a view\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]


def test_build_into_a_new_nested_folder(tmp_path):
    done = run(["pleqo", "build", "--out", "a/b/out"], tmp_path)

    assert done.returncode == 0, done.stderr
    assert sorted(str(path.relative_to(tmp_path / "a/b/out")) for path in (tmp_path / "a/b/out").rglob("*.*")) \
        == sorted(VIEWS)
    assert sorted(path.name for path in (tmp_path / "a" / "b").iterdir()) == ["out"]


@pytest.mark.parametrize("blocked", ["cdl/gm_cell.cdl", "spice/gm_doublet.spice"])
def test_build_with_a_folder_in_the_way(tmp_path, blocked):
    out = tmp_path / "out"
    old_views(out)
    (out / blocked).unlink()
    (out / blocked).mkdir()
    before = snapshot(tmp_path)

    line = one_line_failure(run(["pleqo", "build", "--out", "out"], tmp_path))

    assert blocked in line
    assert snapshot(tmp_path) == before


def test_build_with_a_view_folder_that_is_a_file(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "spice").write_text("not a folder\n")
    before = snapshot(tmp_path)

    line = one_line_failure(run(["pleqo", "build", "--out", "out"], tmp_path))

    assert "not a folder" in line
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("failing", [1, 4, 12])
def test_failed_move_puts_the_old_views_back(tmp_path, monkeypatch, capsys, failing):
    out = tmp_path / "out"
    old_views(out)
    before = snapshot(tmp_path)
    replace = os.replace
    calls = []

    def flaky(source, target):
        calls.append(target)
        if len(calls) == failing:
            raise OSError(28, "No space left on device", str(target))
        replace(source, target)

    monkeypatch.setattr(os, "replace", flaky)
    with pytest.raises(SystemExit) as stopped:
        entry.main(["build", "--out", str(out)])

    assert stopped.value.code == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert snapshot(tmp_path) == before


def test_failed_move_into_a_new_folder_leaves_nothing(tmp_path, monkeypatch, capsys):
    replace = os.replace
    calls = []

    def flaky(source, target):
        calls.append(target)
        if len(calls) == 3:
            raise OSError(28, "No space left on device", str(target))
        replace(source, target)

    monkeypatch.setattr(os, "replace", flaky)
    with pytest.raises(SystemExit):
        entry.main(["build", "--out", str(tmp_path / "new" / "out")])

    assert list(tmp_path.iterdir()) == []


def test_parent_made_by_another_build_meanwhile(tmp_path, monkeypatch):
    mkdir = os.mkdir
    shared = tmp_path / "pair"

    def raced(path, *args):
        if Path(path) == shared and not shared.exists():
            mkdir(path)
        mkdir(path, *args)

    monkeypatch.setattr(os, "mkdir", raced)
    entry.build(shared / "a")

    assert sorted(str(path.relative_to(shared / "a")) for path in (shared / "a").rglob("*.*")) == sorted(VIEWS)


def test_parent_made_as_a_file_meanwhile(tmp_path, monkeypatch, capsys):
    mkdir = os.mkdir
    shared = tmp_path / "pair"

    def raced(path, *args):
        if Path(path) == shared and not shared.exists():
            shared.write_text("not a folder\n")
        mkdir(path, *args)

    monkeypatch.setattr(os, "mkdir", raced)
    with pytest.raises(SystemExit) as stopped:
        entry.main(["build", "--out", str(shared / "a")])

    assert stopped.value.code == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert shared.read_text() == "not a folder\n"


def test_failed_move_keeps_what_another_build_wrote(tmp_path, monkeypatch, capsys):
    replace = os.replace
    calls = []
    other = tmp_path / "new" / "b" / "gds" / "gm_cell.gds"

    def flaky(source, target):
        calls.append(target)
        if len(calls) == 3:
            other.parent.mkdir(parents=True)
            other.write_text("another build\n")
            raise OSError(28, "No space left on device", str(target))
        replace(source, target)

    monkeypatch.setattr(os, "replace", flaky)
    with pytest.raises(SystemExit) as stopped:
        entry.main(["build", "--out", str(tmp_path / "new" / "a")])

    assert stopped.value.code == 1
    assert "No space left on device" in capsys.readouterr().err
    assert not (tmp_path / "new" / "a").exists()
    assert other.read_text() == "another build\n"


def test_build_prints_the_drawn_box(tmp_path):
    done = run(["pleqo", "build", "--out", "out"], tmp_path)

    lines = dict(line.split(" ", 1) for line in done.stdout.splitlines())
    width, height = gm_cell.outline(sizing.design())
    assert lines["gm_cell"] == f"{width:.2f} um x {height:.2f} um, 54 transistors"


# install

def test_editable_install_runs_from_another_folder(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    for name in ("pyproject.toml", "README.md"):
        shutil.copy(ROOT / name, source / name)
    shutil.copytree(ROOT / "pleqo", source / "pleqo", ignore=shutil.ignore_patterns("__pycache__"))

    # the new environment sees this one's packages (klayout, numpy, pip and setuptools), not the repository
    environment = tmp_path / "env"
    venv.create(environment, with_pip=False)
    python = environment / "bin" / "python"
    purelib = subprocess.check_output([python, "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                                      text=True).strip()
    parents = [path for path in sys.path if path and os.path.isdir(path)
               and not os.path.exists(os.path.join(path, "pleqo"))]
    Path(purelib, "parent.pth").write_text("\n".join(parents) + "\n")

    # no build isolation, so nothing is fetched
    done = subprocess.run([python, "-m", "pip", "install", "--disable-pip-version-check", "-q", "--no-deps",
                           "--no-build-isolation", "-e", str(source)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    where = subprocess.run([python, "-c", "import pleqo; print(pleqo.__file__)"], cwd=elsewhere, env=env,
                           capture_output=True, text=True)
    assert where.stdout.strip() == str(source / "pleqo" / "__init__.py")

    done = subprocess.run([python, "-m", "pleqo", "build", "--out", "views"], cwd=elsewhere, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(str(path.relative_to(elsewhere / "views")) for path in (elsewhere / "views").rglob("*.*")) \
        == sorted(VIEWS)


# the kit given in other ways, and output folders on other file systems

def test_layout_check_with_an_empty_kit(tmp_path):
    import klayout.db as db

    (tmp_path / "kits" / "ihp-sg13g2").mkdir(parents=True)
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "top.gds"))
    before = snapshot(tmp_path)

    done = run(["pleqo.checks.layout", "top.gds"], tmp_path, PDK_ROOT=str(tmp_path / "kits"))

    assert done.returncode != 0
    assert "Traceback" not in done.stdout + done.stderr
    assert "sg13g2.lyp" in (done.stdout + done.stderr).strip().splitlines()[0]
    assert snapshot(tmp_path) == before
    line = one_line_failure(run(["pleqo", "build", "--out", "out"], tmp_path, PDK_ROOT=str(tmp_path / "kits")))
    assert "ihp-sg13g2" in line and snapshot(tmp_path) == before


DECK = "* pleqo kit path\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"


def test_relative_kit_root_reaches_the_simulator(tmp_path, monkeypatch):
    root = os.environ["PDK_ROOT"]
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", os.path.relpath(root, tmp_path))

    found = spice.values(spice.run(DECK, folder="runs"), ["v(a)"])

    assert found["v(a)"] == pytest.approx(1.0)
    assert os.path.isabs(os.environ["PDK_ROOT"]) and os.path.samefile(os.environ["PDK_ROOT"], root)
    assert list((tmp_path / "runs").iterdir()) == []


def test_failed_run_leaves_no_run_folder(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(DECK.replace("r1 a 0 1k", "r1 a 0 garbled"), folder=tmp_path / "runs")

    assert list((tmp_path / "runs").iterdir()) == []


def test_build_into_a_mount_point(tmp_path, monkeypatch):
    out = tmp_path / "mounted"
    out.mkdir()
    replace = os.replace

    def one_device(source, target):
        # a rename that leaves out is one across file systems
        if os.path.commonpath([str(out), os.fspath(source)]) != str(out):
            raise OSError(18, "Invalid cross-device link", os.fspath(source))
        replace(source, target)

    monkeypatch.setattr(os, "replace", one_device)
    entry.build(out)

    assert sorted(str(path.relative_to(out)) for path in out.rglob("*.*")) == sorted(VIEWS)
    assert list(tmp_path.iterdir()) == [out]


def test_build_into_a_folder_whose_parent_is_read_only(tmp_path, monkeypatch):
    parent = tmp_path / "read_only"
    out = parent / "out"
    out.mkdir(parents=True)
    mkdir = os.mkdir

    def guarded(path, *args):
        if Path(path).parent == parent:
            raise PermissionError(13, "Permission denied", os.fspath(path))
        mkdir(path, *args)

    monkeypatch.setattr(os, "mkdir", guarded)
    entry.build(out)

    assert [path.name for path in parent.iterdir()] == ["out"]
    assert sorted(str(path.relative_to(out)) for path in out.rglob("*.*")) == sorted(VIEWS)


def test_interrupted_sizing_leaves_no_run_folder(tmp_path):
    import signal
    import time

    env = dict(os.environ, PYTHONPATH=str(ROOT))
    runs = tmp_path / "runs"
    process = subprocess.Popen([sys.executable, "-m", "pleqo.sizing", "--samples", "2", "--folder", str(runs)],
                               cwd=tmp_path, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    # interrupt once the first ngspice run folder exists, as a Ctrl-C would
    for _ in range(600):
        if runs.is_dir() and any(runs.iterdir()):
            break
        time.sleep(0.05)
    process.send_signal(signal.SIGINT)
    _, error = process.communicate(timeout=60)

    assert process.returncode == 130
    assert error.strip().splitlines() == ["python3 -m pleqo.sizing: interrupted"]
    assert list(runs.iterdir()) == []
