from pathlib import Path

import pytest

from pleqo import settings

ROOT = Path(__file__).parents[1]
STORED = ROOT / "tests" / "cases" / "charge_settings.txt"

DECK = """* a bench
.options method=gear
.control
tran 2u 207200n 0 2u
foreach w 1 2
  tran 1u 10u 0 1u
end
.endc
.end
"""


def test_tighten():
    text = settings.tighten(DECK)
    assert ".options method=gear chgtol=1e-18\n" in text
    assert "tran 100n 207200n 0 100n\n" in text and "  tran 100n 10u 0 100n\n" in text
    assert "2u" not in text


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(".options method=gear\n", ""), "0 .options"),
    (DECK.replace(".options method=gear\n", ".options method=gear\n.options reltol=1e-4\n"), "2 .options"),
    (DECK.replace("tran 2u 207200n 0 2u", "tran 2u 207200n").replace("  tran 1u 10u 0 1u", ""), "no tran"),
])
def test_tighten_refuses(deck, message):
    with pytest.raises(settings.SettingsError, match=message):
        settings.tighten(deck)


def test_stored_comparison_holds():
    reference, trial = settings.read_summary(STORED)
    lines, verdict = settings.report(settings.differences(reference, trial, 1.0))
    assert verdict, lines[-1]
    assert len(lines) == 19


@pytest.mark.parametrize("shift, verdict", [(0.0501, False), (-0.0501, False), (0.0499, True), (-0.0499, True)])
def test_one_code_just_past_the_limit(shift, verdict):
    reference, _ = settings.read_summary(STORED)
    trial = dict(reference)
    trial[-100, 16] += shift
    found = settings.differences(reference, trial, 1.0)
    assert settings.worst(found) == ((-100, 16), pytest.approx(shift))
    assert settings.report(found)[1] is verdict


def test_worst_either_order():
    assert settings.worst({(0, 1): 0.01, (0, 2): -0.03}) == ((0, 2), -0.03)
    assert settings.worst({(0, 1): -0.03, (0, 2): 0.01}) == ((0, 1), -0.03)
    assert settings.worst({(0, 1): 0.02, (0, 2): -0.02}) == ((0, 1), 0.02)


def test_differences_in_counts():
    found = settings.differences({(0, 1): 1.4e-15, (0, 2): 2.8e-15}, {(0, 1): 1.47e-15, (0, 2): 2.8e-15}, 1.4e-15)
    assert found == {(0, 1): pytest.approx(0.05), (0, 2): 0.0}
    with pytest.raises(settings.SettingsError, match="different windows"):
        settings.differences({(0, 1): 1.0}, {(0, 2): 1.0}, 1.0)


def test_garbled_summary_fails(tmp_path):
    text = STORED.read_text()
    lines = text.splitlines()
    data = [number for number, line in enumerate(lines) if line[:1].isdigit() or line[:1] == "-"]
    broken = {
        "header": text.replace("weight_mv code reference trial", "weight code reference trial"),
        "number": text.replace(lines[data[0]], lines[data[0]].replace(" 1 ", " one ", 1)),
        "short": "\n".join(lines[:-1]) + "\n",
        "repeat": "\n".join(lines + [lines[data[0]]]) + "\n",
        "extra": text.replace(lines[data[1]], lines[data[1]] + " 7"),
    }
    for name, content in broken.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(content)
        with pytest.raises(settings.SettingsError):
            settings.read_summary(path)
    with pytest.raises(settings.SettingsError):
        settings.read_summary(tmp_path / "missing.txt")


def test_compare_needs_signoff_folder(tmp_path):
    with pytest.raises(settings.SettingsError, match="header.spice"):
        settings.compare(str(tmp_path))
