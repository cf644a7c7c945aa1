import math
import os
import stat
import statistics
from dataclasses import replace

import pytest

from pleqo import doublet, rows, sizing, spice

W = sizing.WEIGHT


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return str(tmp_path_factory.mktemp("ngspice"))


@pytest.fixture(scope="module")
def point(runs):
    return sizing.operating_point(sizing.design(), folder=runs)


@pytest.fixture(scope="module")
def monte_carlo(runs):
    row = sizing.design()
    return dict(ideal=sizing.spread(rows.monte_carlo(row, 40, folder=runs, tails=False)),
                tails=sizing.spread(rows.monte_carlo(row, 40, folder=runs, tails=True)))


def _within(equation, simulation, factor=1.5):
    if equation <= 0 or simulation <= 0:
        raise ValueError(f"figures must be positive, not {equation} and {simulation}")
    return max(equation / simulation, simulation / equation) <= factor


# budgets

def test_gm_target():
    # 500 mV x 634 fF / (408 V.counts x 50 ns) = 317 fC / 20.4 us
    assert sizing.gm_target() == pytest.approx(15.539e-9, rel=1e-4)


def test_offset_error_per_volt():
    # sqrt(8) rows x 255 counts x 1 mV over FS = 408 V.counts, not over half of it
    assert sizing.offset_error(1e-3) == pytest.approx(1.768e-3, rel=1e-3)


def test_gain_error_per_percent():
    # sqrt(8) rows x 100 mV x 255 counts x 1 % over 408 V.counts, 0.177 % of FS per percent of gain sigma
    assert sizing.gain_error(0.01) == pytest.approx(1.768e-3, rel=1e-3)
    # the simulated row gain sigma of 1.85 % gives 0.33 % of FS
    assert sizing.gain_error(0.0185) == pytest.approx(3.27e-3, rel=1e-3)
    assert sizing.gain_error(0.01, weight=0.05) == pytest.approx(0.884e-3, rel=1e-3)


# row equations

def test_flatness_by_hand():
    # L = 2, y = 1.47: cosh y = 2.2896, (2 x 2.2896 + 1) / (2 + 2.2896)^2 = 5.5792 / 18.4005 = 0.30321,
    # against 1 / (L + 1) = 0.33333 at zero weight, so 0.9096
    n = W / (2 * 1.47 * sizing.thermal_voltage())

    assert sizing.gm_ratio(W, 2.0, n) == pytest.approx(0.9096, abs=2e-4)
    gm = {weight: sizing.transconductance(weight, 1.0, 2.0, n) for weight in (-W, 0.0, W)}
    assert sizing.flatness(gm) == pytest.approx(0.0904, abs=2e-4)


def test_gm_is_slope_of_current():
    step = 1e-6
    for weight in (-0.15, 0.0, 0.08):
        slope = (sizing.differential_current(weight + step, 3e-9, 2.4, 1.2)
                 - sizing.differential_current(weight - step, 3e-9, 2.4, 1.2)) / (2 * step)
        assert sizing.transconductance(weight, 3e-9, 2.4, 1.2) == pytest.approx(slope, rel=1e-6)


def test_tail_for_gm():
    target = sizing.gm_target()
    current = sizing.tail_for_gm(target, 2.5, 1.2)

    assert current == pytest.approx(2 * 1.2 * sizing.thermal_voltage() * 3.5 * target)
    assert sizing.transconductance(0.0, current, 2.5, 1.2) == pytest.approx(target)


@pytest.mark.parametrize("low, high", [(0.9, 1.05), (1.05, 0.9)])
def test_flatness_takes_worse_end(low, high):
    assert sizing.flatness({-W: low, 0.0: 1.0, W: high}) == pytest.approx(0.1)


def test_flatness_needs_both_ends():
    with pytest.raises(KeyError):
        sizing.flatness({0.0: 1.0, W: 1.05})


def test_offset_sigma_by_hand():
    row = sizing.design()

    # pair 24 um2 gives 0.7961 mV, degeneration 27 um2 gives 0.7506 mV;
    # sqrt(2 (0.63375 + 2.5^2 x 0.56333)) mV = 2.8826 mV
    assert sizing.offset_sigma(row, 2.5) == pytest.approx(2.8826e-3, rel=1e-4)
    assert sizing.offset_sigma(replace(row, arrangement="bridge"), 2.5) == pytest.approx(
        math.sqrt(2) * 0.7961e-3, rel=1e-4)
    assert sizing.tail_offset_sigma(row, 2.5, 1.2, 1.22) == 0.0


def test_bridge_sigmas_by_hand():
    row = replace(sizing.design(), arrangement="bridge")

    # one bridge device of 2 x 1.5 um x 4.5 um: 3.9 mV / sqrt(13.5) = 1.0614 mV, the pair 0.79608 mV;
    # 2.5 / 3.5 x sqrt(0.79608^2 / 2 + 1.0614^2) mV / (1.2 x 25.865 mV) = 0.71429 x 1.2015 / 31.038
    assert sizing.gm_sigma(row, 2.5, 1.2) == pytest.approx(0.027650, rel=1e-4)
    # each tail side of 3 x 1.35 um x 5 um: 3.9 mV / 4.5 = 0.86667 mV against 1.22 x 25.865 mV is 2.7465 %,
    # which moves the input by sqrt(2) x 2.5 x 1.2 x 25.865 mV x 2.7465 %
    assert sizing.tail_offset_sigma(row, 2.5, 1.2, 1.22) == pytest.approx(3.0139e-3, rel=1e-4)


def test_gain_sigma_by_hand():
    row = sizing.design()

    # 2.5 / 3.5 x sqrt((0.63375 + 0.56333) / 2) mV / (1.2 x 25.865 mV) = 0.71429 x 0.77365 / 31.038
    assert sizing.gm_sigma(row, 2.5, 1.2) == pytest.approx(0.017804, rel=1e-4)
    # tail mirror units of 3 x 2.7 um x 5 um: 3.9 mV / sqrt(40.5) = 0.61283 mV against 1.22 x 25.865 mV
    assert sizing.tail_sigma(row, 1.22) == pytest.approx(0.019421, rel=1e-4)
    assert sizing.row_gain_sigma(row, 2.5, 1.2, 1.22) == pytest.approx(math.hypot(0.017804, 0.019421), rel=1e-4)


def test_probe_ratios_by_hand():
    probe = dict(gs_pair=60e-9, gm_pair=50e-9, gd_degeneration=24e-9)

    assert sizing.effective_ratio(sizing.design(), probe) == pytest.approx(2.5)
    assert sizing.effective_ratio(replace(sizing.design(), arrangement="bridge"), probe) == pytest.approx(1.25)
    assert sizing.slope_factor(probe) == pytest.approx(1.2)


def test_spread_by_hand():
    # offsets of 1, 3 and 5 mV give 2 mV, and G_m of 9, 10 and 11 nS give 1 nS on 10 nS (sample sigmas)
    offset, gain = sizing.spread([(1e-3, 9e-9), (3e-3, 10e-9), (5e-3, 11e-9)])
    assert offset == pytest.approx(2e-3)
    assert gain == pytest.approx(0.1)


def test_time_constants_by_hand():
    row = sizing.design()
    taus = sizing.node_time_constants(row, 2.5)

    # half of each 27 um2 degeneration gate, 21.195 fF, on 1.525 nA x 1.4 / 25.865 mV = 82.544 nS
    assert taus["source"] == pytest.approx(21.195e-15 / 82.544e-9, rel=1e-3)
    assert taus["tail"] == pytest.approx(42.39e-15 / 165.09e-9, rel=1e-3)

    # the bridge is both nodes: half of its 13.5 um2 gate, 10.598 fF, on the same 82.544 nS
    taus = sizing.node_time_constants(replace(row, arrangement="bridge"), 2.5)
    assert taus["source"] == taus["tail"] == pytest.approx(10.598e-15 / 82.544e-9, rel=1e-3)


@pytest.mark.parametrize("offset, gain, misses", [
    (sizing.OFFSET_LIMIT, sizing.GAIN_LIMIT, []),
    (sizing.OFFSET_LIMIT * 1.001, sizing.GAIN_LIMIT, ["offset"]),
    (sizing.OFFSET_LIMIT, sizing.GAIN_LIMIT * 1.001, ["gain"]),
    (sizing.OFFSET_LIMIT * 1.001, sizing.GAIN_LIMIT * 1.001, ["offset", "gain"]),
])
def test_budget_misses(offset, gain, misses):
    assert sizing.budget_misses(offset, gain) == misses


@pytest.mark.parametrize("offset, gain", [(float("nan"), 0.01), (1e-3, None), (-1e-3, 0.01), ("2e-3", 0.01)])
def test_budget_misses_garbled(offset, gain):
    with pytest.raises(ValueError):
        sizing.budget_misses(offset, gain)


def test_within():
    assert _within(1.0, 1.49) and _within(1.49, 1.0)
    assert not _within(1.0, 1.51) and not _within(1.51, 1.0)
    with pytest.raises(ValueError):
        _within(0.0, 1.0)


# row sizes

def test_bad_arrangement():
    with pytest.raises(ValueError, match="arrangement"):
        sizing.Row(arrangement="parallel")


@pytest.mark.parametrize("name, value", [("ratio", 0.0), ("pair_width", -1.0), ("degeneration_length", 0.0),
                                         ("tail_current", 0.0), ("units", 0), ("tail_units", -2)])
def test_non_positive_size(name, value):
    with pytest.raises(ValueError, match=name):
        sizing.Row(**{name: value})


@pytest.mark.parametrize("cascodes, accepted", [(0, False), (1, True), (3, True), (4, False)])
def test_tail_cascodes_within_chain(cascodes, accepted):
    if accepted:
        assert sizing.Row(tail_units=4, tail_cascodes=cascodes).tail_area == pytest.approx((4 - cascodes) * 13.5)
    else:
        with pytest.raises(ValueError, match="tail_cascodes"):
            sizing.Row(tail_units=4, tail_cascodes=cascodes)


def test_bridge_tail_units():
    assert sizing.Row(arrangement="bridge", tail_units=2).tail_count == 2
    with pytest.raises(ValueError, match="even"):
        sizing.Row(arrangement="bridge", tail_units=3)


# equations against the kit

def test_probe_carries_leg_current(point):
    assert point["pair_current"] == pytest.approx(sizing.design().tail_current / 2, rel=0.01)


def test_gm_against_simulation(point):
    row = sizing.design()
    simulated = point["gm"]

    assert sizing.transconductance(0.0, row.tail_current, point["ratio"], point["n"]) == pytest.approx(
        simulated[0.0], rel=0.10)
    assert sizing.gm_ratio(W, point["ratio"], point["n"]) == pytest.approx(simulated[W] / simulated[0.0], rel=0.10)


def test_effective_ratio_against_gate_shift(point, runs):
    shift = sizing.gate_shift_offset(sizing.design(), folder=runs)

    assert point["ratio"] == pytest.approx(shift, rel=0.05)
    assert abs(sizing.node_ratio(point) - shift) > abs(point["ratio"] - shift)


def test_node_conductances(point):
    row = sizing.design()
    equation = sizing.node_conductances(row, point["ratio"])
    probed = sizing.probe_conductances(row, point)

    for node in ("source", "tail"):
        assert equation[node] == pytest.approx(probed[node], rel=0.10)


def held_time_constants(row, folder):
    """tau of the pair source node and of the tail node from an ac current into each, with the
    other nodes of the stack held by 1 F, which leaves the operating point alone."""
    circuit = rows.degeneration_circuit(row, name="held_row")
    circuit.ports[-1:-1] = ["sp", "sn"]
    frequency = 1e6
    omega = 2 * math.pi * frequency
    lines = [
        "* pleqo held row nodes",
        f".lib cornerMOSlv.lib {spice.CORNERS['tt']}",
        circuit.spice().rstrip(),
        f"vcm cm 0 {row.vcm}",
        f"vsum sum 0 {row.vsum}",
        f"ita ta_t 0 dc {row.tail_current:.6g} ac 1",
        "csp sp_t 0 1",
        "csn sn_t 0 1",
        "xtail cm cm cm sum sum ta_t sp_t sn_t 0 held_row",
        f"itb ta_s 0 {row.tail_current:.6g}",
        "cta ta_s 0 1",
        "csn_s sn_s 0 1",
        "isp sp_s 0 dc 0 ac 1",
        "xsource cm cm cm sum sum ta_s sp_s sn_s 0 held_row",
        ".control",
        "op",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let y_tail = -1 / v(ta_t)",
        "let y_source = -1 / v(sp_s)",
        f"let tau_tail = imag(y_tail) / real(y_tail) / {omega:.8g}",
        f"let tau_source = imag(y_source) / real(y_source) / {omega:.8g}",
        "print tau_tail tau_source",
        ".endc",
        ".end",
    ]
    found = spice.values(spice.run("\n".join(lines) + "\n", folder, name="held_row"), ["tau_tail", "tau_source"])
    return dict(source=found["tau_source"], tail=found["tau_tail"])


def test_probed_time_constants_against_row(point, runs):
    row = sizing.design()
    probed = sizing.probe_time_constants(row, point)
    held = held_time_constants(row, runs)

    for node in ("source", "tail"):
        assert probed[node] == pytest.approx(held[node], rel=0.05)


def test_time_constants_are_upper_estimates(point):
    row = sizing.design()
    equation = sizing.node_time_constants(row, point["ratio"])
    probed = sizing.probe_time_constants(row, point)

    for node in ("source", "tail"):
        assert equation[node] >= probed[node]


# seed 12 draws a low tail spread for the chained tail: 1.85 % against 2.69 % from the equation,
# while seeds 13 and 14 give 2.47 % and 2.37 %
@pytest.mark.xfail(reason="listed miss: the 40-sample Monte Carlo at seed 12 is too close to half the equation "
                          "to tell a factor of 2", strict=True)
def test_mismatch_against_monte_carlo(point, monte_carlo):
    row = sizing.design()
    ratio, n, n_tail = point["ratio"], point["n"], point["n_tail"]
    offset = sizing.offset_sigma(row, ratio)
    gain = sizing.row_gain_sigma(row, ratio, n, n_tail)
    simulated_offset = monte_carlo["ideal"][0]
    simulated_gain = monte_carlo["tails"][1]

    assert _within(offset, simulated_offset)
    assert _within(gain, simulated_gain)
    for scale in (2.0, 0.5):
        assert not _within(scale * offset, simulated_offset)
        assert not _within(scale * gain, simulated_gain)


def test_design_meets_budgets(point):
    row = sizing.design()
    ratio, n, n_tail = point["ratio"], point["n"], point["n_tail"]
    offset = math.hypot(sizing.offset_sigma(row, ratio), sizing.tail_offset_sigma(row, ratio, n, n_tail))

    assert sizing.budget_misses(offset, sizing.row_gain_sigma(row, ratio, n, n_tail)) == []


def test_ratio_one_breaks_flatness(point, runs):
    row = sizing.design()
    cut = replace(row, ratio=1.0)
    found = rows.measure([(rows.Form("c", "L = 1", cut), row.tail_current)], "tt", runs)["c"]

    assert found["gm"][0.0] / point["gm"][0.0] > 1.15
    assert sizing.flatness(found["gm"]) >= sizing.FLATNESS_LIMIT
    assert sizing.flatness(point["gm"]) < sizing.FLATNESS_LIMIT


# command line

def test_two_samples_run(monkeypatch, capsys):
    monkeypatch.setattr(sizing, "summary", lambda folder, samples: [("Samples", "", str(samples))])

    assert sizing.main(["--samples", "2"]) == 0
    assert "Samples" in capsys.readouterr().out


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


def test_garbled_device_probe(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, "echo 'gm_pair = 5.4e-8'\necho 'gs_pair = 6,2e-8'\n")
                       + os.pathsep + os.environ["PATH"])
    with pytest.raises(spice.SpiceError, match="no value for"):
        sizing.device_probe(sizing.design(), 0.62, 0.59, folder=str(tmp_path / "runs"))


def test_ngspice_error_line(tmp_path):
    deck = "* unknown device\nx1 d g 0 0 no_such_model w=1u l=1u\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(deck, str(tmp_path))


# tail against the bias cell's reference

def test_reference_sigma_by_hand():
    row, bias = sizing.design(), sizing.bias_design()

    # 16 units of 3 x 2.8 um x 5 um: 3.9 mV / sqrt(672) = 0.15044 mV against 1.22 x 25.865 mV
    assert sizing.reference_sigma(row, bias, 1.22) == pytest.approx(0.0047675, rel=1e-4)
    assert sizing.tail_error_sigma(row, bias, 1.22) == pytest.approx(math.hypot(0.019421, 0.0047675), rel=1e-4)


def test_tail_error_against_monte_carlo(point, runs):
    row, bias = sizing.design(), sizing.bias_design()
    equation = sizing.tail_error_sigma(row, bias, point["n_tail"])
    simulated = statistics.stdev(rows.tail_monte_carlo(row, bias, 40, folder=runs))

    assert _within(equation, simulated)
    for scale in (2.0, 0.5):
        assert not _within(scale * equation, simulated)
