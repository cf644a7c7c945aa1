import math
import shutil

import pytest

from pleqo import switching, tech
from pleqo.primitives.stack import Stack

C_INT = switching.INTEGRATION_CAPACITANCE


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return str(tmp_path_factory.mktemp("ngspice"))


@pytest.fixture
def models(tmp_path):
    """A copy of the kit's two model files that a test may spoil."""
    for name in (switching.PARAMETER_FILE, switching.CORNER_FILE):
        shutil.copy(f"{switching.model_folder()}/{name}", tmp_path / name)
    return tmp_path


def spoil(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# count error

def test_count_error_by_hand():
    # 634 fF x 20 mV / 1.415 fC
    assert switching.COUNT_OFFSET == pytest.approx(8.961, abs=1e-3)
    # 214.65 / 848.65 x (137.0 - 8.96) = 32.39 counts short at zero input
    assert switching.count_error(214.65e-15, 137.0) == pytest.approx(-32.39, abs=0.01)
    # 3.3 / 637.3 x (241.6 - 8.96) = 1.205 counts short at +FS
    assert switching.count_error(3.3e-15, 241.6) == pytest.approx(-1.205, abs=0.002)
    assert switching.count_error(214.65e-15, switching.COUNT_OFFSET) == 0


def test_follow_capacitance_by_hand():
    nodes = {"mx": 150e-15, "son": 10e-15, "sum_n": 40e-15, "sop": 10e-15, "out": 20e-15}
    assert switching.follow_capacitance(nodes, 40.0, 1000.0) == pytest.approx(4.05e-15)


# terminal capacitance

def test_columns_by_hand():
    # nmos: 0.97636 fF/um2, 0.025279 fF/um STI edge, 0.03 fF/um gate edge,
    # 8.854e-12 x 3.9 x 29.423 nm / 2.2404 nm + 0.2 fF/um = 0.6535 fF/um overlap and fringe
    device = switching.terminal("nmos")
    assert device.overlap == pytest.approx(0.6535e-15, rel=1e-3)

    # end column 0.5 um by 0.34 um: 0.16598 + 1.18 x 0.025279 + 0.015 + 0.5 x 0.6535 = 0.5376 fF
    cascode = Stack("caso", "nmos", 0.5, [3.0], ["mp"], ["out", "son"], "sub")
    assert switching.stack_capacitance(cascode, "out") == pytest.approx(0.5376e-15, rel=2e-3)

    # inner column 0.3 um by 0.38 um between two gates: 0.1113 + 0.76 x 0.025279 + 0.018 + 0.6 x 0.6535 = 0.5407 fF
    steer = Stack("steern", "nmos", 0.3, [0.13, 0.13], ["dis_b", "dis"], ["son", "mx", "sqn"], "sub")
    assert switching.stack_capacitance(steer, "mx") == pytest.approx(0.5407e-15, rel=2e-3)

    # a diode's drain has no overlap to its own gate
    diode = Stack("cascd", "nmos", 0.5, [3.0], ["mp"], ["mp", "mg"], "sub")
    assert switching.stack_capacitance(diode, "mp") == pytest.approx((0.5376 - 0.5 * 0.6535) * 1e-15, rel=2e-3)


def test_missing_model_file(tmp_path):
    with pytest.raises(tech.KitError, match=switching.CORNER_FILE):
        switching.terminal("nmos", "tt", str(tmp_path))


@pytest.mark.parametrize("old, new, cause", [
    ("cjorbot       =  '0.00097636*sg13g2_lv_nmos_cjorbot'", "cjorbot       =  '0.00097636*'", "cannot evaluate"),
    ("cjorsti       =", "cjorstx       =", "no cjorsti"),
    ("cjorgat       =  '3e-11*sg13g2_lv_nmos_cjorgat'", "cjorgat       =  '-3e-11'", "cjorgat"),
    (".model sg13g2_lv_nmos_psp ", ".model sg13g2_lv_nmos_old ", "no .model"),
])
def test_garbled_model_file(models, old, new, cause):
    spoil(models, switching.PARAMETER_FILE, old, new)
    with pytest.raises(tech.KitError, match=cause):
        switching.terminal("nmos", "tt", str(models))


def test_garbled_corner_file(models):
    spoil(models, switching.CORNER_FILE, ".LIB mos_ss\n", ".LIB mos_slow\n")
    with pytest.raises(tech.KitError, match="mos_ss"):
        switching.terminal("pmos", "ss_wcs", str(models))


@pytest.mark.parametrize("wiring", [
    {node: value for node, value in switching.WIRING.items() if node != "son"},
    dict(switching.WIRING, son="1.32f"),
    dict(switching.WIRING, son=math.nan),
    dict(switching.WIRING, son=-1e-15),
])
def test_bad_wiring_entry(wiring):
    with pytest.raises(ValueError, match="son"):
        switching.node_capacitances(wiring)


def test_bad_wiring_entry_stops_the_command(monkeypatch, capsys):
    monkeypatch.setattr(switching, "WIRING", {node: 1e-15 for node in ("out", "sop", "son", "sum_n")})
    with pytest.raises(SystemExit) as stopped:
        switching.main([])

    assert stopped.value.code == 1
    error = capsys.readouterr().err
    assert "mx" in error and len(error.strip().splitlines()) == 1


# span

def test_span_by_hand():
    # 2 x 8 x 255 x 1.4437 nA x 50 ns / 634 fF
    assert switching.span(1.4437e-9, 1.0, 0.0, 0.0) == pytest.approx(0.46452, rel=1e-4)


def test_span_limit_on_the_output_capacitance():
    # C_out that puts sf_wcs at exactly 400 mV with its tails 2 % low, about 26 fF
    charge = 2 * 8 * 255 * switching.ROW_CURRENTS["sf_wcs"] * 0.98 * 50e-9
    limit = charge / 0.4 - C_INT * 1.1
    outputs = dict.fromkeys(switching.ROW_CURRENTS, 0.0)

    corner, smallest = switching.check_spans(switching.corner_spans(dict(outputs, sf_wcs=limit - 0.1e-15)))
    assert corner == "sf_wcs" and smallest == pytest.approx(0.4, abs=1e-4) and smallest > 0.4
    with pytest.raises(switching.SpanError, match="sf_wcs"):
        switching.check_spans(switching.corner_spans(dict(outputs, sf_wcs=limit + 0.1e-15)))


def test_span_limit_itself():
    assert switching.check_spans({"tt": 0.4001}) == ("tt", 0.4001)
    with pytest.raises(switching.SpanError, match="399.9 mV"):
        switching.check_spans({"tt": 0.3999})


@pytest.mark.parametrize("spans, worst", [
    ({"ss_wcs": 0.406, "sf_wcs": 0.404, "ff_bcs": 0.495}, "sf_wcs"),
    ({"ss_wcs": 0.404, "sf_wcs": 0.406, "ff_bcs": 0.495}, "ss_wcs"),
    ({"ff_bcs": 0.495, "sf_wcs": 0.406, "ss_wcs": 0.404}, "ss_wcs"),
])
def test_worst_corner(spans, worst):
    assert switching.worst_corner(spans) == (worst, spans[worst])


def test_span_below_the_limit_stops_the_command(monkeypatch, capsys, runs):
    monkeypatch.setattr(switching, "ROW_CURRENTS", dict(switching.ROW_CURRENTS, fs_bcs=1.0e-9))
    with pytest.raises(SystemExit) as stopped:
        switching.main(["--folder", runs])

    assert stopped.value.code == 1
    assert "fs_bcs" in capsys.readouterr().err


# cascode gain

def test_cascode_gains(runs):
    gains = switching.cascode_gains((12e-9, 30e-9), folder=runs)

    # weak inversion: g_m and g_ds both follow the current, so the gain moves far less than the current
    for kind in ("nmos", "pmos"):
        assert 1 / 1.5 < gains[kind, 12e-9] / gains[kind, 30e-9] < 1.5
    assert 10 < gains["nmos", 30e-9] < gains["pmos", 30e-9]
