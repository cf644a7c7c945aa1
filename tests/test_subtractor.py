import importlib
from pathlib import Path

import pytest

from pleqo import draw, pdk, sizing, spice
from pleqo.cells import subtractor
from pleqo.measure import subtractor as measure

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def built():
    return subtractor.build(pdk.new_layout())


def test_ports_labelled_in_the_top_cell(built):
    labels = draw.labels(built.cell)
    assert set(labels) == set(subtractor.PORTS)
    assert set(labels.values()) == {"Metal3"}


def test_devices(built):
    sizes, holder = sizing.subtractor_design(), sizing.holder_design()
    devices = [device for device in built.circuit.devices if device.kind in ("nmos", "pmos")]

    # fold: diode and two sources, each fold_units long PMOS on ifold
    fold = [device for device in devices if device.name.startswith(("fold_fd_", "fold_fa_", "fold_fb_"))]
    assert len(fold) == 3 * sizes.fold_units * len(sizes.fold_lengths)
    assert {device.pins["g"] for device in fold} == {"ifold"}
    assert sum(device.params["w"] * device.params["l"] for device in fold) == pytest.approx(3 * sizes.fold_area)

    # mirror: long devices on mg, the diode on mg and the output on mx
    mirror = [device for device in devices if device.name.startswith(("mirror_in_", "mirror_out_"))]
    assert {device.pins["g"] for device in mirror} == {"mg"}
    assert sum(device.params["w"] * device.params["l"] for device in mirror) == pytest.approx(2 * sizes.mirror_area)

    # summing cascodes: sum_p to the diode side, sum_n to out or park
    cascodes = {device.name: device for device in devices if device.pins["g"] == "vcp"}
    assert sorted(({device.pins["d"], device.pins["s"]} for device in cascodes.values()), key=sorted) == \
        sorted([{"mp", "sum_p"}, {"out", "sop"}, {"sqp", "park"}], key=sorted)
    assert {(device.params["w"], device.params["l"]) for device in cascodes.values()} == \
        {(holder.cascode_width, holder.cascode_length)}


def test_steering_at_cascode_sources(built):
    """Only cascode drains touch out and park, and the steering switches join each cascode's source to
    sum_n or mx, which do not follow out."""
    devices = [device for device in built.circuit.devices if device.kind in ("nmos", "pmos")]
    on_out = {device.name for device in devices if "out" in (device.pins["d"], device.pins["s"])}
    assert on_out == {device.name for device in devices if device.pins["g"] in ("vcp", "mp")
                      and "out" in (device.pins["d"], device.pins["s"])}
    assert len(on_out) == 2
    steer = {(device.pins["g"], frozenset((device.pins["d"], device.pins["s"]))) for device in devices
             if device.pins["g"] in ("dis", "dis_b") and device.name.startswith(("switches_steer", "inverters_steer"))}
    assert steer == {("dis", frozenset(("sop", "sum_n"))), ("dis_b", frozenset(("sum_n", "sqp"))),
                     ("dis_b", frozenset(("son", "mx"))), ("dis", frozenset(("mx", "sqn")))}


def test_chop_swaps_the_fold_sources(built):
    switches = {(device.pins["g"], frozenset((device.pins["d"], device.pins["s"])))
                for device in built.circuit.devices if device.name.startswith(("switches_chopa", "switches_chopb"))}
    assert switches == {("chop", frozenset(("fa", "sum_p"))), ("chop_b", frozenset(("fa", "sum_n"))),
                        ("chop_b", frozenset(("fb", "sum_p"))), ("chop", frozenset(("fb", "sum_n")))}


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """The subtractor testbench at tt on the schematic bias cell and subtractor."""
    folder = tmp_path_factory.mktemp("subtractor")
    bench = (ROOT / "benches" / "subtractor.sp").read_text().splitlines()
    cells = "\n".join(importlib.import_module(f"pleqo.cells.{name}").build(pdk.new_layout()).circuit.spice().rstrip()
                      for name in ("bias", "subtractor"))
    deck = [bench[0], ".lib cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".options abstol=1e-15", cells] + bench[1:]
    spice.run("\n".join(deck) + "\n", folder, name="subtractor", keep=True)
    (run,) = folder.glob("subtractor_*/")
    return measure.subtractor_folder(run)


def test_output_follows_the_difference(schematic_run):
    """out receives I_p - I_n: by hand, 8 rows at +100 mV give 18.04 nA - 6.36 nA = +11.68 nA."""
    result = schematic_run
    for chopped in (0, 1):
        case, error = result.case[chopped], result.error[chopped]
        current = result.current_p[chopped] - result.current_n[chopped] + error
        positive = case == 5
        assert current[positive] == pytest.approx(11.68e-9, rel=0.01)
        assert current[case == 6] == pytest.approx(-11.68e-9, rel=0.01)


def test_error_in_percent_by_hand(schematic_run):
    """The percent figure is the error charge over 576 T_u of 50 ns against 0.5 V on 634 fF."""
    chopped, case, out, error = schematic_run.worst
    assert measure.span_pct(error) == pytest.approx(abs(error) * 576 * 50e-9 / (0.5 * 634e-15) * 100)
    assert measure.span_pct(110.07e-12) == pytest.approx(1.0, rel=1e-3)
