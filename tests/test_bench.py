import os
import subprocess
import sys
from pathlib import Path

import pytest

from pleqo import bench, levels, spice

ROOT = Path(__file__).parents[1]

HOLDER = """* a stand-in for the dump holder, resistors only
.subckt dump_holder vdd vcp ihold dump
r1 vdd dump 1meg
r2 dump 0 1meg
r3 vcp ihold 1k
.ends
"""

DECK = """* pleqo made-up bench
vvdd vdd 0 1.2
vcp vcp 0 0.6
xhold vdd vcp ihold dump dump_holder
.control
op
let dump = v(dump)
print dump
.endc
.end
"""


def test_statements_join_and_skip():
    text = "* title\nv1 a 0 pwl(0 0\n+ 1n 1)\n* note\n.control\nop\n.endc\nr1 a b 1k\n"
    assert bench.statements(text) == ["v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k"]


def test_driven_through_chains():
    deck = """* t
vvdd vdd 0 1.2
vout out 0 0.3
vdis out idis 0
vdi dump rows_dump 0
ewp wp cm w 0 0.5
vcm cm 0 0.7
bpwm pwm 0 v = 1.2 * v(k)
bip sp 0 i = pwl(v(case), 0, 0, 1, 1n)
iref vdd vcn 50n
"""
    held = bench.driven(deck)
    assert {"vdd", "out", "idis", "wp", "cm", "pwm"} <= held
    assert not {"dump", "rows_dump", "sp", "vcn", "w"} & held


def test_instances_map_ports():
    ports = bench.subcircuit_ports(HOLDER)
    assert ports == {"dump_holder": ["vdd", "vcp", "ihold", "dump"]}
    assert bench.instances(DECK, ports) == [("xhold", "dump_holder",
                                             dict(vdd="vdd", vcp="vcp", ihold="ihold", dump="dump"))]
    with pytest.raises(bench.BenchError, match="3 nodes"):
        bench.instances("* t\nxhold vdd vcp dump dump_holder\n", ports)


def test_compose(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HOLDER)
    text = bench.compose(DECK, "tt", "/h/header.spice", str(netlist))
    lines = text.splitlines()
    value = levels.read()["tt"]["dump_holder"]["dump"]
    assert lines[:4] == ["* pleqo made-up bench", '.include "/h/header.spice"', f'.include "{netlist}"',
                         f".nodeset v(dump)={value:.5f}"]
    assert lines[-1] == ".end" and text.count(".end\n") == 1
    with pytest.raises(bench.BenchError, match="title"):
        bench.compose("vvdd vdd 0 1.2\n", "tt", "h", str(netlist))
    with pytest.raises(levels.LevelsError):
        bench.compose(DECK, "nokit", "h", str(netlist))


@pytest.mark.parametrize("line", [
    "Warning : Nodeset on non-existent node - xdut.ta, ignored",
    "Note: Transient op started",
    "Error: unknown subckt: x1 a b nothing",
])
def test_check_refuses(line):
    with pytest.raises(spice.SpiceError, match="run.sp"):
        spice.check(f"Note: No compatibility mode selected!\n{line}\n", "run.sp", bench.REFUSED)


def test_check_passes_stepping():
    spice.check("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting source stepping\nNote: Source stepping completed\n", "run.sp", bench.REFUSED)


def test_run_needs_signoff(tmp_path):
    with pytest.raises(bench.BenchError, match="SIGNOFF_CORNER"):
        bench.run("bias", environment={"SIGNOFF_DIR": str(tmp_path)})


def signoff_run(tmp_path, deck):
    """The command as signoff starts it, on a made-up bench and header."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "idle.sp").write_text(deck)
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(HOLDER)
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_CORNER="ff_bcs", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "pleqo.bench", "idle"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    return done, folder


def test_command_prints_figures(tmp_path):
    done, folder = signoff_run(tmp_path, DECK)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["dump"]) == pytest.approx(0.6)
    assert figures["stepping_failed"] == "0"
    assert figures["nodesets_dropped"] == "0"
    assert ".nodeset v(dump)=" in (folder / "run.sp").read_text()


def fake_execute(falls_back):
    """An execute that writes run.log and fails as ngspice's transient fallback does when falls_back(text)."""
    calls = []

    def execute(text, folder, environment=None):
        calls.append(text)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(text)
        if falls_back(text):
            raise spice.SpiceError(f"ngspice failed on {folder}/run.sp: Note: Transient op started")
        return "stepping done"

    return execute, calls


def retry_environment(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "idle.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(HOLDER)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice",
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def test_run_drops_nodesets_after_the_fallback(tmp_path, monkeypatch):
    execute, calls = fake_execute(lambda text: ".nodeset" in text)
    monkeypatch.setattr(bench, "execute", execute)
    log, dropped = bench.run("idle", environment=retry_environment(tmp_path), root=str(tmp_path))
    assert dropped and log == "stepping done"
    assert [".nodeset" in text for text in calls] == [True, False]
    assert ".nodeset" in (tmp_path / "run_nodesets.log").read_text()


def test_run_keeps_nodesets_without_the_fallback(tmp_path, monkeypatch):
    execute, calls = fake_execute(lambda text: False)
    monkeypatch.setattr(bench, "execute", execute)
    _, dropped = bench.run("idle", environment=retry_environment(tmp_path), root=str(tmp_path))
    assert not dropped and len(calls) == 1


def test_run_fails_when_both_fall_back(tmp_path, monkeypatch):
    execute, calls = fake_execute(lambda text: True)
    monkeypatch.setattr(bench, "execute", execute)
    with pytest.raises(spice.SpiceError, match="Transient op started"):
        bench.run("idle", environment=retry_environment(tmp_path), root=str(tmp_path))
    assert len(calls) == 2


def test_run_does_not_retry_other_errors(tmp_path, monkeypatch):
    def execute(text, folder, environment=None):
        raise spice.SpiceError("ngspice failed on run.sp: Warning : Nodeset on non-existent node - xdut.ta")

    monkeypatch.setattr(bench, "execute", execute)
    with pytest.raises(spice.SpiceError, match="non-existent"):
        bench.run("idle", environment=retry_environment(tmp_path), root=str(tmp_path))


def test_command_fails_on_an_ngspice_error(tmp_path):
    done, folder = signoff_run(tmp_path, DECK.replace("xhold", "q9 a b c no_such_model\nxhold"))
    assert done.returncode != 0
    assert "ngspice" in done.stderr and (folder / "run.log").is_file()
