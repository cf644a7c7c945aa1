import math
import os
import stat
from dataclasses import replace

import pytest

from pleqo import sizing, spice


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return str(tmp_path_factory.mktemp("ngspice"))


@pytest.fixture(scope="module")
def point(runs):
    return sizing.operating_point(sizing.design(), folder=runs)


# budgets

def test_gm_target():
    # 500 mV x 634 fF / (408 V.counts x 50 ns) = 317 fC / 20.4 us
    assert sizing.gm_target() == pytest.approx(15.539e-9, rel=1e-4)


def test_offset_sigma_by_hand():
    row = sizing.Row(unit_width=2.4, pair_length=1.5, ratio=0.75, asymmetry=3.0)

    # narrow leg: pair 7.2 um2 gives 1.4534 mV, each diode 5.4 um2 gives 1.6783 mV
    narrow = math.sqrt(1.4534 ** 2 + (1.05 * 1.6783) ** 2 + (1.05 ** 2 * 1.6783) ** 2)
    # wide leg: three times the area
    wide = narrow / math.sqrt(3)
    by_hand = math.sqrt(narrow ** 2 + wide ** 2) / math.sqrt(2)

    assert by_hand == pytest.approx(2.400, abs=0.001)
    assert sizing.offset_sigma(row, 1.05) * 1e3 == pytest.approx(by_hand, rel=1e-3)


def test_offset_error_per_volt():
    # sqrt(8) rows x 255 counts x 1 mV over FS = 408 V.counts, not over half of it
    assert sizing.offset_error(1e-3) == pytest.approx(1.768e-3, rel=1e-3)


def test_tail_sigma_by_hand():
    row = sizing.Row(tail_width=2.0, tail_length=5.0)

    # 3.9 mV / sqrt(20 um2) = 0.872 mV against n U_T = 1.22 x 25.85 mV
    single, per_row = sizing.tail_sigma(row, 1.22)

    assert single == pytest.approx(0.872 / 31.54, rel=2e-3)
    assert per_row == pytest.approx(single / math.sqrt(2))


# equation

def test_equation_has_no_ratio():
    for v in (-0.1, 0.0, 0.1):
        at_design = sizing.doublet_gm(v, 2.33e-9, 1.18, 3.2, 0.75, n_diode=1.06)
        at_one = sizing.doublet_gm(v, 2.33e-9, 1.18, 3.2, 1.0, n_diode=1.06)
        assert at_one == pytest.approx(at_design, rel=1e-12)


def test_tail_for_gm_inverts_equation():
    current = sizing.tail_for_gm(15.5e-9, 1.2, 3.2)

    assert sizing.doublet_gm(0.0, current, 1.2, 3.2, 0.75) == pytest.approx(15.5e-9, rel=1e-9)


def test_design_meets_mismatch_budget(runs, point):
    row = sizing.design()

    assert sizing.offset_sigma(row, point["n_diode"]) <= sizing.OFFSET_LIMIT
    assert sizing.tail_sigma(row, sizing.tail_slope_factor(row, folder=runs))[1] <= sizing.TAIL_LIMIT


def test_equation_against_simulation(runs, point):
    row = sizing.design()
    equation = sizing.doublet_gm(0.0, row.tail_current, point["n"], point["asymmetry"], row.ratio,
                                 n_diode=point["n_diode"])
    simulated = sizing.simulated_gm(row, (0.0,), folder=runs)[0.0]

    assert equation == pytest.approx(simulated, rel=0.10)


def test_ratio_cut_to_one_moves_gm_slightly(runs):
    weights = (-sizing.WEIGHT, 0.0, sizing.WEIGHT)
    row = sizing.design()
    design = sizing.simulated_gm(row, weights, "ff_bcs", runs)
    cut = sizing.simulated_gm(replace(row, ratio=1.0), weights, "ff_bcs", runs)

    # both move, and by far less than the 15 % row allows, so the fault cannot fail gm_flatness
    gm_change = abs(cut[0.0] / design[0.0] - 1)
    flatness_change = abs(sizing.flatness(cut) - sizing.flatness(design))
    assert 1e-3 < gm_change < 0.02
    assert 1e-4 < flatness_change < 0.01
    assert sizing.flatness(cut) < sizing.FLATNESS_LIMIT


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
        sizing.simulated_gm(folder=str(tmp_path / "runs"))


def test_ngspice_error_line(tmp_path):
    deck = "* unknown device\nx1 d g 0 0 no_such_model w=1u l=1u\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(deck, str(tmp_path))
