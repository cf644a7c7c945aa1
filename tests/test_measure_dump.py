import subprocess
import sys

import pytest

from pleqo import sizing
from pleqo.measure.common import MeasureError
from pleqo.measure.dump import DUMP_ROWS, dump_levels

from test_measure import ROOT, drop_column, figures_of

DUMP_TAIL = sizing.design().tail_current


def dump_file(path, offsets_p, offsets_n, extra=""):
    """A dump_levels.txt with idump at 8 - k tails, sum_p at 1 V and dump offset from each sum as given (V, by k)."""
    lines = ["v-sweep k idump dump sum_p sum_n"]
    for rows_on in range(DUMP_ROWS + 1):
        dump = 1.0 + offsets_p.get(rows_on, 0.0)
        values = [rows_on, rows_on, (DUMP_ROWS - rows_on) * DUMP_TAIL, dump, 1.0,
                  dump - offsets_n.get(rows_on, 0.0)]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def set_idump(path, tails):
    """Rewrites the idump column of a dump file, in tails by k."""
    lines = path.read_text().splitlines()
    index = lines[0].split().index("idump")
    rows = [line.split() for line in lines[1:]]
    for fields, count in zip(rows, tails):
        fields[index] = f"{count * DUMP_TAIL:.12e}"
    path.write_text("\n".join([lines[0]] + [" ".join(fields) for fields in rows]) + "\n")
    return path


def dump_figures(path):
    return figures_of("dump", path)


def test_dump_at_level(tmp_path):
    figures = dump_figures(dump_file(tmp_path / "dump.txt", {}, {}))
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["dump_na_max"] == pytest.approx(8 * DUMP_TAIL * 1e9, abs=1e-4)


# the holder must keep dump within 10 mV of both sums
@pytest.mark.parametrize("offsets_p, offsets_n, offset, rows_on, net_p", [
    ({4: 0.01001}, {}, 10.01, 4, 1),
    ({}, {7: -0.00999}, -9.99, 7, 0),
], ids=["past", "inside"])
def test_dump_near_limit(tmp_path, offsets_p, offsets_n, offset, rows_on, net_p):
    figures = dump_figures(dump_file(tmp_path / "dump.txt", offsets_p, offsets_n))
    assert figures["offset_mv"] == pytest.approx(abs(offset), abs=1e-6)
    assert figures["offset_signed_mv"] == pytest.approx(offset, abs=1e-6)
    assert (figures["offset_mv"] > 10) == (abs(offset) > 10)
    assert figures["worst_rows_on"] == rows_on
    assert figures["worst_net_p"] == net_p


TIE = 2.0 ** -8


@pytest.mark.parametrize("offsets_p, offsets_n, worst", [
    ({2: 0.004}, {6: -0.007}, (6, "n", -0.007)),
    ({2: -0.007}, {6: 0.004}, (2, "p", -0.007)),
    ({5: 0.003}, {5: -0.006}, (5, "n", -0.006)),
    ({5: -0.006}, {5: 0.003}, (5, "p", -0.006)),
    ({3: TIE}, {1: -TIE}, (1, "n", -TIE)),
    ({4: -TIE}, {4: TIE}, (4, "p", -TIE)),
], ids=["n_later", "p_earlier", "n_same_point", "p_same_point", "tie_earlier", "tie_same_point"])
def test_dump_worst_in_both_orders(tmp_path, offsets_p, offsets_n, worst):
    rows_on, net, offset = dump_levels(dump_file(tmp_path / "dump.txt", offsets_p, offsets_n)).worst
    assert (rows_on, net) == worst[:2]
    assert offset == pytest.approx(worst[2], abs=1e-12)


@pytest.mark.parametrize("offsets_p, offsets_n, empty, full", [
    ({0: 0.002, 8: -0.001}, {0: -0.003, 8: 0.0005}, -3.0, -1.0),
    ({0: -0.003, 8: 0.0005}, {0: 0.002, 8: -0.001}, -3.0, -1.0),
    ({0: 2 * TIE, 8: -2 * TIE}, {0: -2 * TIE, 8: 2 * TIE}, 7.8125, -7.8125),
], ids=["n_larger", "p_larger", "tie"])
def test_dump_ends(tmp_path, offsets_p, offsets_n, empty, full):
    figures = dump_figures(dump_file(tmp_path / "dump.txt", offsets_p, offsets_n))
    assert figures["offset_empty_mv"] == pytest.approx(empty, abs=1e-6)
    assert figures["offset_full_mv"] == pytest.approx(full, abs=1e-6)


def test_dump_missing_and_garbled(tmp_path):
    absent = tmp_path / "absent.txt"
    garbled = dump_file(tmp_path / "garbled.txt", {}, {}, extra="8 8 x 1.0 1.0 1.0\n")
    with pytest.raises(MeasureError, match="No such file"):
        dump_levels(absent)
    with pytest.raises(MeasureError, match="not a number"):
        dump_levels(garbled)
    headless = dump_file(tmp_path / "headless.txt", {}, {})
    headless.write_text("\n".join(drop_column("sum_n")(headless.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match="no column sum_n"):
        dump_levels(headless)

    for path in (absent, garbled):
        done = subprocess.run([sys.executable, "-m", "pleqo.measure", "dump", str(path)], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode == 1 and done.stdout == ""
        assert "dump" in done.stderr


def drop_last_row(path):
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    return path


def shift_k(path, old, new):
    lines = path.read_text().splitlines()
    fields = lines[old + 1].split()
    fields[0] = fields[1] = f"{new:.12e}"
    lines[old + 1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


def swap_middle_rows(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + [lines[5], lines[4]] + lines[6:]) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (drop_last_row, "k must rise from 0 to 8, not 0 1 2 3 4 5 6 7$"),
    (swap_middle_rows, "k must rise from 0 to 8"),
    (lambda path: shift_k(path, 3, 3.5), "k must pass every whole value from 0 to 8"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 5, 3, 2, 1, 0]), "does not fall from k = 3 to k = 4"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 4, 3, 2, -0.1, -0.2]), "-0.305 nA at k = 7"),
    (lambda path: set_idump(path, [6, 5.25, 4.5, 3.75, 3, 2.25, 1.5, 0.75, 0]), "only 6 tails"),
    (lambda path: set_idump(path, [7.49, 7, 6, 5, 4, 3, 2, 1, 0]), "only 7.49 tails"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 4, 3, 2, 1, 0.51]), "at k = 8, it must stay below half a tail"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 4, 3, 2, 1, -0.51]), "-1.556 nA at k = 8"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 4, 3, 2, 0, -0.1]), "idump is 0 nA at k = 7"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 4, 3, 2, 1, 0.5]), "1.525 nA at k = 8, it must stay below"),
    (lambda path: set_idump(path, [8, 7, 6, 5, 4, 3, 2, 1, -0.5]), "-1.525 nA at k = 8, it must stay below"),
    (lambda path: shift_k(path, 0, 1.1e-6), "k must rise from 0 to 8"),
    (lambda path: shift_k(path, 0, -1.1e-6), "k must rise from 0 to 8"),
    (lambda path: shift_k(path, 8, 8 - 1.1e-6), "k must rise from 0 to 8"),
    (lambda path: shift_k(path, 3, 3 + 1.1e-6), "k must pass every whole value from 0 to 8"),
], ids=["short", "unsorted", "no_three", "flat", "reversed", "six_tails", "just_short", "full_high", "full_low",
        "zero_at_seven", "full_half", "full_minus_half", "start_past", "start_below", "end_past", "three_past"])
def test_dump_bad_sweep(tmp_path, edit, message):
    path = edit(dump_file(tmp_path / "dump.txt", {}, {}))
    with pytest.raises(MeasureError, match=message):
        dump_levels(path)


def test_dump_reads_whole_rows_of_a_fine_sweep(tmp_path):
    lines = dump_file(tmp_path / "dump.txt", {2: 0.004}, {6: -0.006}).read_text().splitlines()
    fine = [lines[0]]
    for count, line in enumerate(lines[1:]):
        fine.append(line)
        if count < DUMP_ROWS:
            values = [float(field) for field in line.split()]
            values[0] = values[1] = count + 0.5
            values[3] += 0.05
            fine.append(" ".join(f"{value:.12e}" for value in values))
    path = tmp_path / "fine.txt"
    path.write_text("\n".join(fine) + "\n")
    result = dump_levels(path)
    assert result.rows_on.tolist() == list(range(DUMP_ROWS + 1))
    assert result.worst == (6, "n", pytest.approx(-0.006))


@pytest.mark.parametrize("tails", [[7.51, 7, 6, 5, 4, 3, 2, 1, 0.49], [8, 7, 6, 5, 4, 3, 2, 1, -0.49],
                                   [7.5, 7, 6, 5, 4, 3, 2, 1, 0]])
def test_dump_sweep_just_inside(tmp_path, tails):
    result = dump_levels(set_idump(dump_file(tmp_path / "dump.txt", {}, {}), tails))
    assert result.idump.max() == pytest.approx(tails[0] * DUMP_TAIL)


@pytest.mark.parametrize("old, new", [(0, 0.9e-6), (0, -0.9e-6), (8, 8 + 0.9e-6), (8, 8 - 0.9e-6), (3, 3 + 0.9e-6)],
                         ids=["start_above", "start_below", "end_above", "end_below", "three_above"])
def test_dump_k_within_slack(tmp_path, old, new):
    result = dump_levels(shift_k(dump_file(tmp_path / "dump.txt", {5: 0.003}, {}), old, new))
    assert result.rows_on.tolist() == list(range(DUMP_ROWS + 1))
    assert result.worst == (5, "p", pytest.approx(0.003))
