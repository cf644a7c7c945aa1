import re
from pathlib import Path

import pytest

from pleqo import bench, proxy, spice
from pleqo.cells import gm_cell
from pleqo.measure.common import MeasureError

from test_measure import spice_number

ROOT = Path(__file__).parents[1]

WEIGHTS = (100, -50, 80, -100, 30, 100, -70, 20)
CODES = (255, 128, 200, 64, 32, 180, 100, 16)
VC = 0.7
PERIOD_NS = 50
INTEGRATION_NS = (800, 43200)
# the end of the second conversion, where the residue chain's third reset starts
END_NS = 84800
VDD = 1.2


def netlist(deck):
    return bench.statements((ROOT / "benches" / deck).read_text())


def params(lines):
    found = {"vdd": VDD}
    for line in lines:
        if line.lower().startswith(".param "):
            found.update((name, spice_number(value)) for name, value in (field.split("=") for field in line.split()[1:]))
    return found


def sources(lines):
    return {line.split()[0].lower(): line for line in lines if line[0].lower() in "vib"}


def points(line, values):
    """(ns, value) of a pwl source, brace values from values."""
    fields = re.search(r"pwl\((.*)\)", line).group(1).split()
    numbers = [values[field.strip("{}")] if field.startswith("{") else spice_number(field) for field in fields]
    return [(round(numbers[index] * 1e9, 3), numbers[index + 1]) for index in range(0, len(numbers), 2)]


def test_rows_carry_the_mixed_vector():
    lines = netlist("proxy.sp")
    values = params(lines)
    found = sources(lines)
    rows = {line.split()[0].lower(): dict(zip(gm_cell.PORTS, line.split()[1:-1]))
            for line in lines if line.lower().startswith("xrow")}
    assert len(rows) == len(WEIGHTS)

    (vc,) = [line.split() for line in found.values() if line.split()[1:3] == ["vc", "0"]]
    assert spice_number(vc[3]) == pytest.approx(VC)
    for index, (weight, code) in enumerate(zip(WEIGHTS, CODES)):
        ports = rows[f"xrow{index}"]
        assert ports["vc"] == "vc"
        plus, minus = (found[f"vw{side}{index}"].split() for side in ("p", "n"))
        assert plus[1:3] == [ports["wp"], "vc"] and minus[1:3] == [ports["wn"], "vc"]
        assert (spice_number(plus[3]) - spice_number(minus[3])) * 1e3 == pytest.approx(weight)
        assert spice_number(plus[3]) + spice_number(minus[3]) == pytest.approx(0)

        (pwm,) = [line for line in found.values() if line.split()[1:3] == [ports["pwm"], "0"]]
        expected = []
        for start in INTEGRATION_NS:
            stop = start + code * PERIOD_NS
            expected += [(start, 0), (start + 1, VDD), (stop, VDD), (stop + 1, 0)]
        assert points(pwm, values) == pytest.approx(expected)


# proxy name, residue name
TIMED = {"vrst": "vrst", "vdisable": "vdisable", "vchop": "vchopped", "iped": "iped"}


def test_timing_follows_residue():
    ours, theirs = netlist("proxy.sp"), netlist("residue.sp")
    our_values, their_values = params(ours), params(theirs)
    for name in ("cint", "idis", "iped", "vreset", "vref"):
        assert our_values[name] == pytest.approx(their_values[name]), name

    our_sources, their_sources = sources(ours), sources(theirs)
    for our_name, their_name in TIMED.items():
        wanted = [point for point in points(their_sources[their_name], their_values) if point[0] < END_NS]
        assert points(our_sources[our_name], our_values) == pytest.approx(wanted), our_name
    assert our_sources["bdis"] == their_sources["bdis"]

    text = (ROOT / "benches" / "proxy.sp").read_text()
    (tran,) = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert spice_number(tran[2]) * 1e9 == pytest.approx(END_NS)
    assert spice_number(tran[4]) == pytest.approx(1e-6)
    assert ".options method=gear" in text


# the measurement

HEADER = "time out dis rst"


@pytest.mark.parametrize("text, message", [
    (None, "proxy_tran.txt"),
    ("", "empty"),
    (HEADER + "\n", "no transient"),
    ("time out rst\n0 0.3 1.2\n1e-9 0.3 1.2\n", "no column dis"),
    (HEADER + "\n0 0.3 1.2 1.2\n1e-9 0.3 garbled 1.2\n", "not a number"),
    (HEADER + "\n0 0.3 1.2 1.2\n1e-9 0.3 1.2\n", "fields"),
], ids=["missing", "empty", "header_only", "no_dis", "garbled", "short_row"])
def test_measure_refuses_bad_output(tmp_path, text, message):
    if text is not None:
        (tmp_path / proxy.TRAN_FILE).write_text(text)
    with pytest.raises(MeasureError, match=message):
        proxy.measure(tmp_path)


def test_missing_netlist_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spice, "ready", lambda: None)
    with pytest.raises(SystemExit) as stopped:
        proxy.main(["--folder", str(tmp_path / "runs")])
    assert stopped.value.code == 1
    assert "bias.spice" in capsys.readouterr().err


# the reduction comparison

def reduction_results(full, reduced):
    """Each corner's runs with the given second-conversion crossings, the first conversions equal."""
    results = {}
    for corner in proxy.REDUCTION_CORNERS:
        for name, crossing in (("full", full), ("reduced", reduced)):
            conversions = [proxy.Conversion(100, 100.5, 0.6), proxy.Conversion(int(crossing), crossing, 0.6)]
            results[name, corner] = (conversions, 12.0)
    return results


@pytest.mark.parametrize("full, reduced, failed", [
    (121.50, 121.74, False),
    (121.50, 121.76, True),
    (121.76, 121.50, True),
    (121.74, 121.50, False),
], ids=["below", "past", "past_other_sign", "below_other_sign"])
def test_reduction_limit(full, reduced, failed):
    lines, over = proxy.reduction_table(reduction_results(full, reduced))
    assert bool(over) == failed
    assert len(over) == (len(proxy.REDUCTION_CORNERS) if failed else 0)
    assert all("conversion 1" in item for item in over)
    assert any(line.startswith("tt      reduced - full, crossings +0.0000, ") for line in lines)


def test_reduction_reads_every_cell_both_ways():
    for name in ("full", "reduced"):
        assert set(proxy.REDUCTION[name]) == set(proxy.CELLS)
    assert all(path.startswith("build/extracted/") for path in proxy.REDUCTION["full"].values())
    assert all(path.startswith("build/reduced/") for path in proxy.REDUCTION["reduced"].values())


def test_reduction_missing_netlist_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spice, "ready", lambda: None)
    with pytest.raises(SystemExit) as stopped:
        proxy.main(["--reduction", "--folder", str(tmp_path / "runs")])
    assert stopped.value.code == 1
    assert "build/extracted/bias.spice" in capsys.readouterr().err


def test_reduction_jobs_from_one(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        proxy.main(["--reduction", "--jobs", "0", "--folder", str(tmp_path / "runs")])
    assert stopped.value.code == 2
    assert "--jobs must be at least 1" in capsys.readouterr().err
