import pytest

from pleqo import levels

ROWS = [("xbias", "bias", {"vdd": "vdd", "vss": "0", "vbn": "vbn", "vcn": "vcn", "vcp": "vcp", "idis": "idis",
                           "iped": "iped", "ifold": "ifold", "ihold": "ihold"}),
        ("xdut", "gm_cell", {"vdd": "vdd", "vss": "0", "sum_p": "sum_p", "sum_n": "sum_n", "dump": "dump"})]


@pytest.fixture(scope="module")
def table():
    return levels.read()


def parsed(cards):
    found = {}
    for card in cards:
        assert card.startswith(".nodeset v(") and card.count("=") == 1
        node, value = card[len(".nodeset v("):].split(")=")
        found[node] = float(value)
    return found


def test_cards_carry_the_table_at_one_corner(table):
    found = parsed(levels.cards("ss_wcs", ROWS, driven={"ifold", "ihold"}))
    expected = {net: table["ss_wcs"]["bias"][net] for net in ("vbn", "vcn", "vcp")}
    expected.update({f"xdut.{net}": table["ss_wcs"]["gm_cell"][net] for net in levels.NETS["gm_cell"]})
    assert found == pytest.approx(expected, abs=1e-5)
    # the corners differ, so the cards follow the corner asked for
    assert found["vbn"] != pytest.approx(table["ff_bcs"]["bias"]["vbn"], abs=1e-3)


def test_unknown_corner_fails(table):
    with pytest.raises(levels.LevelsError, match="tt_cold"):
        levels.cards("tt_cold", ROWS)
    with pytest.raises(levels.LevelsError, match="tt_cold"):
        levels.deck({}, "tt_cold")


def test_driven_nodes_and_repeats():
    table = {"tt": {"bias": dict(vbn=0.1, vcn=0.2, vcp=0.7, ifold=0.9, ihold=0.7),
                    "gm_cell": dict(ta=0.6, tc=0.1, tx=0.03, tm=0.01, sp=0.62, sn=0.63)}}
    rows = ROWS + [("xrow1", "gm_cell", {}), ("xother", "reset", {"out": "vbn"}), ("xdut", "gm_cell", {})]
    found = parsed(levels.cards("tt", rows, driven={"VCN", "ifold", "ihold"}, table=table))
    assert "vcn" not in found and "ifold" not in found
    assert found["vbn"] == 0.1 and found["xrow1.sn"] == 0.63
    # a node named twice keeps its first value
    assert len(found) == 2 + 2 * len(levels.NETS["gm_cell"])


def test_garbled_table_fails(tmp_path, table):
    path = tmp_path / "levels.toml"
    levels.write(table, path)
    assert levels.read(path) == table

    text = path.read_text()
    for broken in (text.replace("vbn = ", "vbn = = ", 1), text.replace("vcn = ", "vcx = ", 1),
                   text.replace("[fs_bcs.dump_holder]", "[fs_bcs.other]"), text.replace("mg = 0.", "mg = 1.5", 1),
                   text.replace("ta = 0.59072", "ta = true")):
        path.write_text(broken)
        with pytest.raises(levels.LevelsError):
            levels.read(path)
    with pytest.raises(levels.LevelsError, match="missing"):
        levels.read(tmp_path / "missing.toml")


def test_table_is_the_schematics_at_tt(tmp_path, table):
    """The committed table is what python3 -m pleqo.levels --write gives, within 0.1 mV."""
    found = levels.simulate("tt", str(tmp_path))
    for cell, nets in levels.NETS.items():
        for net in nets:
            assert found[cell][net] == pytest.approx(table["tt"][cell][net], abs=1e-4), f"{cell}.{net}"
