import os
import stat

import pytest

from pleqo import doublet, sizing, spice


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return str(tmp_path_factory.mktemp("ngspice"))


# budgets

def test_gm_target():
    # 500 mV x 634 fF / (408 V.counts x 50 ns) = 317 fC / 20.4 us
    assert sizing.gm_target() == pytest.approx(15.539e-9, rel=1e-4)


def test_offset_error_per_volt():
    # sqrt(8) rows x 255 counts x 1 mV over FS = 408 V.counts, not over half of it
    assert sizing.offset_error(1e-3) == pytest.approx(1.768e-3, rel=1e-3)


# ngspice failures

def _fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* empty\n.end\n", str(tmp_path / "runs"))


def test_ngspice_exit_status(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, "exit 3\n") + os.pathsep + os.environ["PATH"])
    with pytest.raises(spice.SpiceError, match="exit status 3"):
        spice.run("* empty\n.end\n", str(tmp_path / "runs"))


def test_garbled_ngspice_output(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, "echo 'gm_r_p0 = 1.2.3e-9x'\n") + os.pathsep
                       + os.environ["PATH"])
    with pytest.raises(spice.SpiceError, match="no value for"):
        doublet.simulated_gm(folder=str(tmp_path / "runs"))


def test_ngspice_error_line(tmp_path):
    deck = "* unknown device\nx1 d g 0 0 no_such_model w=1u l=1u\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(deck, str(tmp_path))
