import math

import pytest

from pleqo import rows, sizing, spice, study
from pleqo.study import Candidate, StudyError


def candidate(key, deviation=0.05, offset=3.0e-3, gain=0.025, width=25.0, height=35.0, **sizes):
    row = sizing.Row(**sizes)
    return Candidate(key, row, deviation, offset, gain, width, height)


# choice

FIRST = [
    candidate("s_2_3_w3", deviation=0.080, offset=3.9e-3),
    candidate("s_3_4p5_w4", deviation=0.016, offset=3.2e-3),
    candidate("b_3_7_w4", deviation=0.030, offset=2.1e-3, arrangement="bridge"),
    candidate("s_4_6_w4", deviation=0.004, offset=4.4e-3),
    candidate("b_2_4_w3", deviation=0.010, gain=0.034, arrangement="bridge"),
]

# equal margins on the two best, so the lower offset decides
SECOND = [
    candidate("s_3_7_w3", deviation=0.020, offset=3.5e-3),
    candidate("b_3_5p61_w4", deviation=0.020, offset=2.8e-3, arrangement="bridge"),
    candidate("s_2_4p5_w4", deviation=0.060, offset=1.9e-3),
    candidate("b_4_6_w3", deviation=0.001, width=31.2, arrangement="bridge"),
]


@pytest.mark.parametrize("table, expected", [(FIRST, "s_3_4p5_w4"), (SECOND, "b_3_5p61_w4")])
def test_choice_ignores_order(table, expected):
    assert study.choose(table).key == expected
    assert study.choose(list(reversed(table))).key == expected


def test_equal_margin_and_offset_goes_to_lower_key():
    table = [candidate("s_b", deviation=0.02), candidate("s_a", deviation=0.02)]

    assert study.choose(table).key == "s_a"
    assert study.choose(list(reversed(table))).key == "s_a"


@pytest.mark.parametrize("figure, value", [
    ("offset", 4.001e-3),
    ("gain", 0.03001),
    ("width", 30.01),
    ("height", 40.01),
])
def test_just_past_a_budget_is_not_chosen(figure, value):
    flattest = candidate("s_flat", deviation=0.001, **{figure: value})
    table = [flattest, candidate("s_other", deviation=0.04)]

    assert study.choose(table).key == "s_other"
    assert study.choose(list(reversed(table))).key == "s_other"
    assert study.shortfalls(flattest) == [figure]


def test_at_every_budget_is_chosen():
    table = [candidate("s_edge", deviation=sizing.FLATNESS_LIMIT, offset=sizing.OFFSET_LIMIT,
                       gain=sizing.GAIN_LIMIT, width=sizing.CELL_WIDTH, height=sizing.CELL_HEIGHT)]

    assert study.choose(table).key == "s_edge"


@pytest.mark.parametrize("table", [
    [],
    [candidate("s_offset", offset=4.001e-3), candidate("s_gain", gain=0.03001)],
    [candidate("s_wide", width=30.01), candidate("s_tall", height=40.01)],
    [candidate("s_bent", deviation=0.1501)],
])
def test_nothing_qualifies(table):
    with pytest.raises(StudyError):
        study.choose(table)


@pytest.mark.parametrize("figure", study.FIGURES)
@pytest.mark.parametrize("value", [None, math.nan, math.inf, -1.0])
def test_garbled_record(figure, value):
    table = [candidate("s_good"), candidate("s_bad", **{figure: value})]

    with pytest.raises(StudyError, match="s_bad"):
        study.choose(table)
    with pytest.raises(StudyError, match="s_bad"):
        study.choose(list(reversed(table)))


def test_record_without_sizes_or_key():
    with pytest.raises(StudyError):
        study.choose([Candidate("s_none", None, 0.01, 3e-3, 0.02, 25.0, 35.0)])
    with pytest.raises(StudyError):
        study.choose([Candidate("", sizing.Row(), 0.01, 3e-3, 0.02, 25.0, 35.0)])


def test_repeated_key():
    with pytest.raises(StudyError, match="more than once"):
        study.choose([candidate("s_twice", deviation=0.01), candidate("s_twice", deviation=0.02)])


# sweep

def made_up_point(key, ratio, ratios, arrangement="series", tail=3.3e-9):
    """ratios maps each corner to G(+-100 mV) / G(0)."""
    row = sizing.Row(arrangement=arrangement, ratio=ratio, tail_current=tail)
    corners = {corner: dict(tail=tail, gm={-0.1: 15.5e-9 * ratios[corner], 0.0: 15.5e-9,
                                          0.1: 15.5e-9 * ratios[corner]},
                            tail_node=0.55 + 0.01 * index, source=0.6 + 0.01 * index, drain=1.0, common_mode=0.7)
               for index, corner in enumerate(spice.CORNERS)}
    return study.Point(key, row, corners)


def test_worst_corner_and_flattest_ignore_order():
    bent = made_up_point("l2", 2.0, dict(tt=1.01, ss_wcs=0.95, ff_bcs=1.02, sf_wcs=0.99, fs_bcs=1.03))
    flat = made_up_point("l2p1", 2.1, dict(tt=1.00, ss_wcs=0.98, ff_bcs=1.03, sf_wcs=1.01, fs_bcs=1.02))

    assert bent.worst() == ("ss_wcs", pytest.approx(0.05))
    assert study.flattest([bent, flat]).key == "l2p1"
    assert study.flattest([flat, bent]).key == "l2p1"


@pytest.mark.parametrize("own, ideal", [(3.5e-3, 4.001e-3), (4.001e-3, 3.5e-3)])
def test_offset_budget_takes_the_larger_run(own, ideal):
    point = made_up_point("l2", 2.0, dict(tt=1.0, ss_wcs=0.99, ff_bcs=1.01, sf_wcs=1.0, fs_bcs=1.0))
    result = study.Mismatch(offset=own, ideal_offset=ideal, ideal_gain=0.02, gain=0.025)
    candidate = study.record("s_2_3_w4", point, result, (25.0, 35.0))

    assert candidate.offset == pytest.approx(4.001e-3)
    assert study.shortfalls(candidate) == ["offset"]


def test_uncalibrated_tail_fails(monkeypatch):
    def calibrate(entries, target, folder=None, steps=2):
        return entries

    def measure(entries, corner, folder=None, points=rows.POINTS, vc_offset=0.0):
        return {form.key: dict(tail=current, gm={point: 14.0e-9 for point in points}, tail_node=0.5, source=0.6,
                               drain=1.0, common_mode=0.7) for form, current in entries}

    monkeypatch.setattr(rows, "calibrate", calibrate)
    monkeypatch.setattr(rows, "measure", measure)
    _, forms = study.length_sweep("series", 3.0, 4.5, 4.0)

    with pytest.raises(StudyError, match="after calibration"):
        study.measure_group(forms)


@pytest.mark.parametrize("arrangement", ["series", "bridge"])
def test_split_keeps_total_area(arrangement):
    chosen = candidate("c", arrangement=arrangement, ratio=2.0, pair_width=4.0, pair_length=3.0,
                       degeneration_length=4.5)
    total = chosen.row.pair_area + chosen.row.degeneration_area

    for share in study.SHARES:
        _, forms = study.split_sweep(chosen, share, 0)
        for form in forms:
            row = form.row
            assert row.pair_length == 3.0
            assert row.pair_area + row.degeneration_area == pytest.approx(total, rel=0.02)
            assert row.degeneration_area / row.pair_area == pytest.approx(share, rel=0.03)


def test_outline_is_the_cells(monkeypatch):
    monkeypatch.setattr(study.gm_cell, "outline", lambda row: (31.0, 20.0))

    assert study.outline(sizing.Row()) == (31.0, 20.0)


def test_outline_of_a_bridge_is_not_drawn():
    from pleqo.cells import gm_cell

    bridge = sizing.Row(arrangement="bridge")
    assert gm_cell.undrawn(bridge) is not None
    assert study.outline(bridge) is None
    assert study.outline(sizing.Row()) == pytest.approx(gm_cell.outline(sizing.Row()))


def test_report_shows_an_undrawn_candidate():
    ratios = dict(tt=1.01, ss_wcs=0.997, ff_bcs=1.016, sf_wcs=1.004, fs_bcs=1.013)
    best, found = {}, {}
    for arrangement in study.ARRANGEMENTS:
        group = study.group_key(arrangement, 3.0, 4.5, 4.0)
        best[group] = made_up_point(f"{group}_l2", 2.0, ratios, arrangement)
        found[group] = study.Mismatch(3.2e-3, 3.6e-3, 0.019, 0.025)
    drawn = {group: study.outline(point.row) for group, point in best.items()}
    made_up = dict(best=best, mismatch=found, outline={group: size for group, size in drawn.items() if size})
    split = [(0.5, best["s_3_4p5_w4"], found["s_3_4p5_w4"], None)]

    candidates = study.candidate_table(made_up)
    splits = study.split_table(dict(splits=split))

    assert candidates.count("no: not drawn") == 1
    assert "not drawn" in splits


def test_report_on_made_up_study():
    ratios = dict(tt=1.01, ss_wcs=0.997, ff_bcs=1.016, sf_wcs=1.004, fs_bcs=1.013)
    sweeps, best, found = {}, {}, {}
    for arrangement in study.ARRANGEMENTS:
        group = study.group_key(arrangement, 3.0, 4.5, 4.0)
        sweeps[group] = [made_up_point(f"{group}_l{study.token(ratio)}", ratio, ratios, arrangement)
                         for ratio in study.DRAWN]
        best[group] = sweeps[group][20]
        found[group] = study.Mismatch(3.2e-3, 3.6e-3, 0.019, 0.025)
    chosen = Candidate("s_3_4p5_w4", best["s_3_4p5_w4"].row, 0.016, 3.2e-3, 0.025, 25.0, 35.0)
    vc = {(offset, corner): best["s_3_4p5_w4"].corners[corner]
          for offset in study.VC_OFFSETS for corner in spice.CORNERS}
    made_up = dict(sweeps=sweeps, best=best, mismatch=found, chosen=chosen, vc=vc,
                   outline={group: (25.0, 35.0) for group in best},
                   splits=[(share, best["s_3_4p5_w4"], found["s_3_4p5_w4"], (25.0, 35.0))
                           for share in study.SHARES])

    text = study.degeneration_report(made_up)

    assert "yes (chosen)" in text
    assert 'Row(tail_current=3.3e-09, arrangement="series", ratio=2.0, pair_width=4.0' in text
    assert text.count("\n2.00 ") == 1
    assert len(text.split("\n\n")) >= 12


# doublet study

def test_doublet_forms_and_report():
    candidates = study.forms() + study.grid()
    results = {}
    for index, corner in enumerate(spice.CORNERS):
        results[corner] = {form.key: dict(tail=2.3e-9, gm={-0.1: 15.0e-9 - index * 1e-10, 0.0: 15.5e-9,
                                                          0.1: 15.2e-9}, tail_node=0.5, source=0.6, drain=1.0,
                                          common_mode=0.7) for form in candidates}

    text = study.report(candidates, results)
    tables = text.strip().split("\n\n")

    assert [form.key for form in study.forms()] == ["a", "b", "c", "d", "e", "f"]
    assert len(candidates) == 6 + len(study.RATIOS) * len(study.ASYMMETRIES)
    assert len(tables) == 4
    assert tables[0].splitlines()[1].split() == ["Form", "Corner", "I_t", "(nA)", "G_m(0)", "(nS)", "G(+100)/G(0)",
                                                 "G(-100)/G(0)", "V(ta)", "(V)", "V(a1s)", "(V)", "V(dp)", "(V)",
                                                 "V_cm", "(V)"]
    assert tables[0].splitlines()[3].split() == ["a", "tt", "2.30", "15.50", "0.981", "0.968", "0.500", "0.600",
                                                 "1.00", "0.70"]
    assert tables[1].splitlines()[3].split()[-2:] == ["5.8", "fs_bcs"]
    assert tables[2].splitlines()[1].split()[0] == "L"
