import subprocess
import sys
from pathlib import Path

import pytest

from pleqo import reduce

ROOT = Path(__file__).parents[1]

CELL = """* made_up, extracted by Magic
.subckt made_up a b vss
X0 ta__p1 a__p0 vss__p2 vss sg13_lv_nmos w=1u l=1u
X1 b g ta__p3 untied_substrate sg13_lv_nmos w=1u l=1u
Rw0 ta__p1 ta 12.5
Rw1 ta ta__p3 0.5m
Rw2 a a__p0 30
Rw3 vss vss__p2 2k
Rtie a b 1m
Rw4 g g__p4 99.9
Rw5 g__p4 g__p5 100.1
Cw0 ta__p1 vss__p2 2f
Cw1 ta__p3 untied_substrate 3f
Cw2 g__p5 a 4f
Cw3 ta ta__p1 1f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends made_up
"""


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line and line[0] in "XRC"}


def test_every_resistor_merged():
    result = reduce.reduce(CELL)
    found = elements(result.text)

    # chains of pieces become one node under the schematic's name, ports and 0 keep theirs
    assert found["X0"][:4] == ["ta", "a", "vss", "vss"]
    assert found["X1"][:4] == ["b", "g", "ta", "0"]
    assert found["Cw0"] == ["ta", "vss", "2f"] and found["Cw1"] == ["ta", "0", "3f"]
    # the resistor between two ports stays, the capacitor within one net goes
    assert found["Rtie"] == ["a", "b", "1m"]
    assert "Cw3" not in found and not [name for name in found if name.startswith("Rw")]
    assert (result.merged, result.kept) == (8, 1)
    assert result.capacitance == pytest.approx(9e-15)
    assert result.text.splitlines()[2] == ".subckt made_up a b vss"
    assert result.text.rstrip().endswith(".ends made_up")


def test_threshold_either_side():
    found = elements(reduce.reduce(CELL, threshold=100).text)
    assert found["Rw5"] == ["g", "g__p5", "100.1"]
    assert found["Cw2"] == ["g__p5", "a", "4f"]
    assert "Rw4" not in found and "Rw3" in found
    assert found["X0"][2] == "vss__p2"


def test_two_ports_never_join():
    text = CELL.replace("Rtie a b 1m", "Rtie a mid 1m\nRjoin mid b 1m")
    found = elements(reduce.reduce(text).text)
    assert sum(name in found for name in ("Rtie", "Rjoin")) == 1
    kept = found.get("Rtie") or found["Rjoin"]
    assert sorted(kept[:2]) == ["a", "b"]


def test_ground_keeps_its_name():
    text = CELL.replace("Rsubstrate untied_substrate 0 1m", "Rsubstrate vss untied_substrate 1m")
    found = elements(reduce.reduce(text).text)
    # untied_substrate joins vss, and the 1e15 ohm path to 0 is merged last, so 0 and vss stay apart
    assert found["Rfloat0"] == ["vss", "0", "1e15"]
    assert found["X1"][3] == "vss"


@pytest.mark.parametrize("text, message", [
    (CELL.replace("Rw0 ta__p1 ta 12.5", "Rw0 ta__p1 ta twelve"), "not a number"),
    (CELL.replace("Rw0 ta__p1 ta 12.5", "Rw0 ta__p1 12.5"), "two nodes"),
    (CELL.replace("Rw0 ta__p1 ta 12.5", "L0 ta__p1 ta 1n"), "neither"),
    (CELL.replace(".ends made_up\n", ""), "cut off"),
    (CELL.split("\n", 2)[2], "must start"),
    ("", "must start"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(reduce.ReduceError, match=message):
        reduce.reduce(text)


def test_spice_numbers():
    assert reduce.number("1m") == pytest.approx(1e-3)
    assert reduce.number("2.5meg") == pytest.approx(2.5e6)
    assert reduce.number("3.3e-15") == pytest.approx(3.3e-15)
    assert reduce.number("4fF") == pytest.approx(4e-15)


def test_command(tmp_path):
    source = tmp_path / "made_up.spice"
    source.write_text(CELL)
    out = tmp_path / "reduced"
    done = subprocess.run([sys.executable, "-m", "pleqo.reduce", str(source), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "8 resistors merged, 1 kept" in done.stdout
    assert (out / "made_up.spice").read_text() == reduce.reduce(CELL).text

    (tmp_path / "cut.spice").write_text(CELL.replace(".ends made_up\n", ""))
    for arguments in ([str(tmp_path / "cut.spice")], [str(source), "--threshold", "0"]):
        done = subprocess.run([sys.executable, "-m", "pleqo.reduce", *arguments, "--out", str(out)], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode != 0 and len(done.stderr.splitlines()) == 1


DUMMIES = CELL.replace("Rfloat0", """X2 vss__p6 vss__p2 vss vss sg13_lv_nmos w=1u l=1u
X3 vss__p2 vss vss a__p0 sg13_lv_nmos w=1u l=1u
Rw6 vss__p6 vss 150
Rfloat0""")


def test_tied_off_device_dropped():
    result = reduce.reduce(DUMMIES)
    found = elements(result.text)
    # X2's pieces all join vss; X3's bulk lies on a, so it holds a voltage and stays
    assert "X2" not in found and found["X3"][:4] == ["vss", "vss", "vss", "a"]
    assert result.tied == 1 and "X0" in found and "X1" in found

    # kept apart by the threshold, X2's drain is another node and X2 stays
    found = elements(reduce.reduce(DUMMIES, threshold=100).text)
    assert found["X2"][:4] == ["vss__p6", "vss__p2", "vss", "vss"]
    assert reduce.reduce(DUMMIES, threshold=100).tied == 0
