import math
from dataclasses import replace

import pytest

from pleqo import doublet, sizing


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return str(tmp_path_factory.mktemp("ngspice"))


@pytest.fixture(scope="module")
def point(runs):
    return doublet.operating_point(doublet.doublet(), folder=runs)


def test_offset_sigma_by_hand():
    row = doublet.Doublet(unit_width=2.4, pair_length=1.5, ratio=0.75, asymmetry=3.0)

    # narrow leg: pair 7.2 um2 gives 1.4534 mV, each diode 5.4 um2 gives 1.6783 mV
    narrow = math.sqrt(1.4534 ** 2 + (1.05 * 1.6783) ** 2 + (1.05 ** 2 * 1.6783) ** 2)
    # wide leg: three times the area
    wide = narrow / math.sqrt(3)
    by_hand = math.sqrt(narrow ** 2 + wide ** 2) / math.sqrt(2)

    assert by_hand == pytest.approx(2.400, abs=0.001)
    assert doublet.offset_sigma(row, 1.05) * 1e3 == pytest.approx(by_hand, rel=1e-3)


def test_tail_sigma_by_hand():
    row = doublet.Doublet(tail_width=2.0, tail_length=5.0)

    # 3.9 mV / sqrt(20 um2) = 0.872 mV against n U_T = 1.22 x 25.85 mV
    single, per_row = doublet.tail_sigma(row, 1.22)

    assert single == pytest.approx(0.872 / 31.54, rel=2e-3)
    assert per_row == pytest.approx(single / math.sqrt(2))


# equation

def test_equation_has_no_ratio():
    for v in (-0.1, 0.0, 0.1):
        at_design = doublet.doublet_gm(v, 2.33e-9, 1.18, 3.2, 0.75, n_diode=1.06)
        at_one = doublet.doublet_gm(v, 2.33e-9, 1.18, 3.2, 1.0, n_diode=1.06)
        assert at_one == pytest.approx(at_design, rel=1e-12)


def test_tail_for_gm_inverts_equation():
    current = doublet.tail_for_gm(15.5e-9, 1.2, 3.2)

    assert doublet.doublet_gm(0.0, current, 1.2, 3.2, 0.75) == pytest.approx(15.5e-9, rel=1e-9)


def test_design_meets_mismatch_budget(runs, point):
    row = doublet.doublet()

    assert doublet.offset_sigma(row, point["n_diode"]) <= sizing.OFFSET_LIMIT
    assert doublet.tail_sigma(row, doublet.tail_slope_factor(row, folder=runs))[1] <= sizing.GAIN_LIMIT


def test_equation_against_simulation(runs, point):
    row = doublet.doublet()
    equation = doublet.doublet_gm(0.0, row.tail_current, point["n"], point["asymmetry"], row.ratio,
                                 n_diode=point["n_diode"])
    simulated = doublet.simulated_gm(row, (0.0,), folder=runs)[0.0]

    assert equation == pytest.approx(simulated, rel=0.10)


def test_ratio_cut_to_one_moves_gm_slightly(runs):
    weights = (-sizing.WEIGHT, 0.0, sizing.WEIGHT)
    row = doublet.doublet()
    design = doublet.simulated_gm(row, weights, "ff_bcs", runs)
    cut = doublet.simulated_gm(replace(row, ratio=1.0), weights, "ff_bcs", runs)

    # both move, and by far less than the 15 % row allows, so the fault cannot fail gm_flatness
    gm_change = abs(cut[0.0] / design[0.0] - 1)
    flatness_change = abs(sizing.flatness(cut) - sizing.flatness(design))
    assert 1e-3 < gm_change < 0.02
    assert 1e-4 < flatness_change < 0.01
    assert sizing.flatness(cut) < sizing.FLATNESS_LIMIT
