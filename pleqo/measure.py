import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import cli, sizing
from .sizing import COUNT_PERIOD, WEIGHT

GM_COLUMNS = ("w", "isum_p", "isum_n")

# local fit around each weight: half-width in V, points needed inside it
WINDOW = 0.01
FIT_POINTS = 5
FIT_ORDER = 3

# ngspice writes sweep values with rounding, so the ends and windows get 1 uV of slack
SLACK = 1e-6

# charge bench: phases in T_u, codes in the order they run, weights in mV as in the file names
RESET_PERIODS = 16
WINDOW_PERIODS = 320
CONVERSION_PERIODS = 592
WARM_UP_CODE = 255
CHARGE_CODES = (1, 2, 4, 16, 64, 255)
CHARGE_WEIGHTS = (100, 0, -100)
STEADY_FILE = "charge_steady.txt"
STEADY_COLUMNS = ("w", "isum_p", "isum_n")
CHARGE_COLUMNS = ("time", "w", "pwm", "q_p", "q_n", "q_dump")

# bias bench: rows it drives
BIAS_ROWS = 8

# dump bench: rows it steers onto the summing nets, from none to all
DUMP_ROWS = 8
DUMP_COLUMNS = ("k", "idump", "dump", "sum_p", "sum_n")

# subtractor bench: cases of row currents, out range and chop levels in V
SUBTRACTOR_CASES = 8
SUBTRACTOR_OUT = (0.3, 0.9)
SUBTRACTOR_COLUMNS = ("case", "out", "ip", "in", "iout", "chop")
CHOP_LOW = 0.1
CHOP_HIGH = 0.6

# reset bench: files, run length in s, delay after the switch opens in s, vreset spread in V
RESET_CYCLE_FILE = "reset_cycle.txt"
RESET_HOLD_FILE = "reset_hold.txt"
RESET_COLUMNS = ("time", "out", "vreset", "rst")
RESET_SAMPLES = 10
RESET_RUN = 29e-6
RESET_DELAY = 100e-9
VRESET_SPREAD = 1e-3

# leakage can take a row current this far below zero
LEAKAGE = 1e-12

# ip - in of smaller magnitude gives the output no sign to check
SIGN_CURRENT = 1e-9

# slack of a pwl corner among the time points, and of a pulse width in T_u
TIME_SLACK = 5e-12
CODE_SLACK = 0.01


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Flatness:
    g_zero: float
    g_low: float
    g_high: float

    @property
    def ratio_low(self):
        return self.g_low / self.g_zero

    @property
    def ratio_high(self):
        return self.g_high / self.g_zero

    @property
    def deviation_pct(self):
        return 100 * max(abs(self.ratio_low - 1), abs(self.ratio_high - 1))


def read_columns(path, names):
    """Named columns of a wrdata file written with wr_vecnames, every row complete and finite."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path} is not a text file (byte {error.start})") from None

    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")
    header = numbered[0][1]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: the header line has no column {', '.join(missing)}")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in '{' '.join(fields)}'")
        rows.append(values)

    data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    return {name: data[:, header.index(name)] for name in names}


def slope_at(x, y, centre, window=WINDOW, points=FIT_POINTS, order=FIT_ORDER):
    """dy/dx at centre from a least-squares polynomial over the points within window of it."""
    inside = np.abs(x - centre) <= window + SLACK
    count = int(inside.sum())
    if count < points:
        raise MeasureError(f"{count} points within {window * 1e3:g} mV of {centre * 1e3:g} mV, "
                           f"{points} are needed")

    # fit in mV about the centre to keep the normal equations well conditioned
    offsets = (x[inside] - centre) * 1e3
    coefficients = np.polyfit(offsets, y[inside], order)
    return coefficients[-2] * 1e3


def gm_flatness(weight, difference, span=WEIGHT, window=WINDOW):
    """Incremental G_m of difference(weight) at -span, 0 and +span."""
    weight = np.asarray(weight, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if weight.size < 3 * FIT_POINTS:
        raise MeasureError(f"the sweep has {weight.size} points, at least {3 * FIT_POINTS} are needed")
    steps = np.diff(weight)
    if not np.all(steps > 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"the weight is not rising at point {index + 1} ({weight[index] * 1e3:g} mV)")
    reach = span + window - SLACK
    if weight[0] > -reach or weight[-1] < reach:
        raise MeasureError(f"the sweep covers {weight[0] * 1e3:g} mV to {weight[-1] * 1e3:g} mV, "
                           f"it must reach -{reach * 1e3:.0f} mV and +{reach * 1e3:.0f} mV")

    result = Flatness(*(slope_at(weight, difference, centre, window) for centre in (0.0, -span, span)))
    if result.g_zero <= 0:
        raise MeasureError(f"G_m at 0 mV is {result.g_zero * 1e9:.4g} nS, it must be positive "
                           f"(sum_p must rise with the weight)")
    return result


def gm_file(path):
    """Flatness from the gm testbench sweep, G_m = d(isum_p - isum_n)/dw with the currents the row sinks."""
    columns = read_columns(path, GM_COLUMNS)
    return gm_flatness(columns["w"], columns["isum_p"] - columns["isum_n"])


@dataclass(frozen=True)
class Charges:
    differences: dict
    charges: dict
    tail: float
    period: float = COUNT_PERIOD
    count: float = sizing.count_charge()

    def error(self, weight_mv, code):
        """Q(d) - d dI T_u in coulombs."""
        return self.charges[weight_mv, code] - code * self.differences[weight_mv] * self.period

    @property
    def worst(self):
        return max(self.charges, key=lambda key: abs(self.error(*key)))

    @property
    def error_counts(self):
        return abs(self.error(*self.worst)) / self.count

    @property
    def edge_fc(self):
        return self.error(0, max(CHARGE_CODES)) * 1e15


def steady_differences(path):
    """isum_p - isum_n of the operating point at each weight, with the sign that the weight must give."""
    columns = read_columns(path, STEADY_COLUMNS)
    differences = {}
    for weight_mv in CHARGE_WEIGHTS:
        rows = np.flatnonzero(np.abs(columns["w"] - weight_mv * 1e-3) <= SLACK)
        if rows.size != 1:
            raise MeasureError(f"{path}: {rows.size} operating points at {weight_mv:+d} mV, 1 is needed")
        differences[weight_mv] = float(columns["isum_p"][rows[0]] - columns["isum_n"][rows[0]])

    for weight_mv, difference in differences.items():
        if weight_mv and weight_mv * difference <= 0:
            raise MeasureError(f"{path}: isum_p - isum_n is {difference * 1e9:.4g} nA at {weight_mv:+d} mV, "
                               f"sum_p must sink more than sum_n at a positive weight and less at a negative one")
    return differences


def point_at(path, time, instant):
    index = int(np.argmin(np.abs(time - instant)))
    if abs(time[index] - instant) > TIME_SLACK:
        raise MeasureError(f"{path}: no time point within {TIME_SLACK * 1e12:g} ps of {instant * 1e6:.6g} us")
    return index


def window_charges(path, weight_mv):
    """Charge q_p - q_n of each code's window and the mean current of the last conversion into all three nets.

    The file starts with a warm-up conversion, so the codes run from the second conversion on.
    """
    columns = read_columns(path, CHARGE_COLUMNS)
    time = columns["time"]
    if time.size < 2:
        raise MeasureError(f"{path} has {time.size} time points")
    steps = np.diff(time)
    if not np.all(steps > 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: the time is not rising at point {index + 1} ({time[index] * 1e6:.6g} us)")
    off = np.abs(columns["w"] - weight_mv * 1e-3) > SLACK
    if off.any():
        index = int(np.argmax(off))
        raise MeasureError(f"{path}: the weight is {columns['w'][index] * 1e3:.6g} mV at point {index + 1}, "
                           f"{weight_mv:+d} mV is expected")

    # the pulse of every conversion, warm-up included, against the code it should carry
    high = float(columns["pwm"].max())
    if high <= 0:
        raise MeasureError(f"{path}: pwm never rises")
    period = COUNT_PERIOD
    length = CONVERSION_PERIODS * period
    sequence = (WARM_UP_CODE,) + CHARGE_CODES
    if time[-1] < len(sequence) * length - TIME_SLACK:
        done = int((time[-1] + TIME_SLACK) // length)
        raise MeasureError(f"{path}: the data ends at {time[-1] * 1e6:.6g} us, before conversion {done + 1} "
                           f"(code {sequence[done]}) ends at {(done + 1) * length * 1e6:.6g} us")
    for number, code in enumerate(sequence):
        start, stop = (point_at(path, time, instant) for instant in (number * length, (number + 1) * length))
        width = np.trapezoid(columns["pwm"][start:stop + 1], time[start:stop + 1]) / (high * period)
        if abs(width - code) > CODE_SLACK:
            raise MeasureError(f"{path}: conversion {number + 1} has a pulse of {width:.4g} T_u "
                               f"where code {code} is expected")

    difference = columns["q_p"] - columns["q_n"]
    charges = {}
    for number, code in enumerate(CHARGE_CODES, start=1):
        begin = number * length + RESET_PERIODS * period
        start, stop = (point_at(path, time, instant) for instant in (begin, begin + WINDOW_PERIODS * period))
        charges[code] = float(difference[stop] - difference[start])

    total = columns["q_p"] + columns["q_n"] + columns["q_dump"]
    last = len(CHARGE_CODES) * length
    start, stop = (point_at(path, time, instant) for instant in (last, last + length))
    return charges, float(total[stop] - total[start]) / length


def charge_folder(folder):
    """Charges of a charge bench run folder, with the tail current at zero weight."""
    differences = steady_differences(os.path.join(folder, STEADY_FILE))
    charges = {}
    tails = {}
    for weight_mv in CHARGE_WEIGHTS:
        found, tails[weight_mv] = window_charges(os.path.join(folder, f"charge_{weight_mv}.txt"), weight_mv)
        charges.update({(weight_mv, code): charge for code, charge in found.items()})
    return Charges(differences, charges, tails[0])


@dataclass(frozen=True)
class BiasErrors:
    """Relative errors of the bias cell's outputs against their set values, at each out level."""

    tails: np.ndarray
    discharge: np.ndarray
    pedestal: np.ndarray
    fold: np.ndarray
    hold: np.ndarray

    @staticmethod
    def worst(errors):
        """The error of largest magnitude, with its sign."""
        flat = np.ravel(errors)
        return float(flat[int(np.argmax(np.abs(flat)))])

    @property
    def worst_tail(self):
        """(row, error) of the tail farthest from its set value at any out level."""
        row = int(np.argmax(np.max(np.abs(self.tails), axis=0)))
        return row, self.worst(self.tails[:, row])


def bias_errors(path, rows=BIAS_ROWS, bias=None, row=None):
    """Errors of the bias testbench's currents against the set values of sizing.Bias."""
    currents = (bias or sizing.bias_design()).currents(row or sizing.design())
    names = ["out"] + [f"tail{index}" for index in range(rows)] + ["discharge", "pedestal", "fold", "hold"]
    found = read_columns(path, names)
    out = found["out"]
    if out.size < 2 or not np.all(np.diff(out) > 0):
        raise MeasureError(f"{path}: out must rise over at least two levels, not {out.tolist()}")
    for name in names[1:]:
        if np.any(found[name] <= 0):
            raise MeasureError(f"{path}: {name} does not sink current at every out level")

    def error(name, key):
        return found[name] / currents[key] - 1

    tails = np.column_stack([error(f"tail{index}", "tail") for index in range(rows)])
    outputs = (error(name, name) for name in ("discharge", "pedestal", "fold", "hold"))
    return BiasErrors(tails, *outputs)


def print_bias(result):
    row, tail = result.worst_tail
    print(f"tail_error_pct = {abs(tail) * 100:.4f}")
    print(f"tail_worst_row = {row}")
    print(f"tail_worst_pct = {tail * 100:.4f}")
    print(f"tail_mean_pct = {float(np.mean(result.tails[0])) * 100:.4f}")
    print(f"tail0_pct = {result.tails[0, 0] * 100:.4f}")
    for name in ("discharge", "pedestal", "fold", "hold"):
        print(f"{name}_error_pct = {abs(result.worst(getattr(result, name))) * 100:.4f}")


@dataclass(frozen=True)
class DumpLevels:
    """Dump voltage against both summing nets at each count of rows steered onto them."""

    rows_on: np.ndarray
    idump: np.ndarray
    offset_p: np.ndarray
    offset_n: np.ndarray

    def offset(self, point):
        """dump - sum of larger magnitude at one point, sum_p on a tie."""
        return float(max(self.offset_p[point], self.offset_n[point], key=abs))

    @property
    def worst(self):
        """(rows on, "p" or "n", dump - sum) of the largest offset, the earlier point and then sum_p on a tie."""
        offsets = np.column_stack([self.offset_p, self.offset_n])
        point, net = divmod(int(np.argmax(np.abs(offsets))), 2)
        return int(round(self.rows_on[point])), "pn"[net], float(offsets[point, net])


def dump_levels(path, rows=DUMP_ROWS, row=None):
    """Offsets of the dump net from the summing nets over the dump-holder testbench's sweep."""
    tail = (row or sizing.design()).tail_current
    found = read_columns(path, DUMP_COLUMNS)
    rows_on = found["k"]

    # a row is half switched between whole k, so only whole k are column states
    listed = " ".join(f"{value:g}" for value in rows_on[:12]) + (" ..." if rows_on.size > 12 else "")
    if (rows_on.size < 2 or np.any(np.diff(rows_on) <= 0) or abs(rows_on[0]) > SLACK
            or abs(rows_on[-1] - rows) > SLACK):
        raise MeasureError(f"{path}: k must rise from 0 to {rows}, not {listed or 'empty'}")
    whole = np.abs(rows_on - np.round(rows_on)) <= SLACK
    if not np.array_equal(np.round(rows_on[whole]), np.arange(rows + 1, dtype=float)):
        raise MeasureError(f"{path}: k must pass every whole value from 0 to {rows}, not {listed}")
    rows_on, idump = np.round(rows_on[whole]), found["idump"][whole]

    # current the rows sink from dump
    for count, current in zip(rows_on[:-1], idump[:-1]):
        if current <= 0:
            raise MeasureError(f"{path}: idump is {current * 1e9:.4g} nA at k = {count:.0f}, "
                               f"the rows must sink current from dump")
    steps = np.diff(idump)
    if np.any(steps >= 0):
        count = int(np.argmax(steps >= 0))
        raise MeasureError(f"{path}: idump does not fall from k = {count} to k = {count + 1} "
                           f"({idump[count] * 1e9:.4g} nA to {idump[count + 1] * 1e9:.4g} nA)")

    # every row dumped at k = 0 and none at k = rows
    largest = float(np.max(idump))
    if largest < (rows - 0.5) * tail:
        raise MeasureError(f"{path}: idump reaches only {largest / tail:.3g} tails ({largest * 1e9:.4g} nA), "
                           f"the sweep never dumped every row")
    if abs(idump[-1]) >= 0.5 * tail:
        raise MeasureError(f"{path}: idump is {idump[-1] * 1e9:.4g} nA at k = {rows}, "
                           f"it must stay below half a tail ({0.5 * tail * 1e9:.4g} nA)")

    dump = found["dump"][whole]
    return DumpLevels(rows_on, idump, dump - found["sum_p"][whole], dump - found["sum_n"][whole])


def print_dump(result):
    rows_on, net, offset = result.worst
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"offset_signed_mv = {offset * 1e3:.4f}")
    print(f"worst_rows_on = {rows_on}")
    print(f"worst_net_p = {int(net == 'p')}")
    print(f"dump_na_max = {float(np.max(result.idump)) * 1e9:.4f}")
    print(f"offset_empty_mv = {result.offset(0) * 1e3:.4f}")
    print(f"offset_full_mv = {result.offset(-1) * 1e3:.4f}")


def span_pct(current):
    """Charge of a steady current over the 320 T_u window in percent of the full-scale span charge."""
    charge = abs(current) * WINDOW_PERIODS * COUNT_PERIOD
    return charge / (sizing.SPAN * sizing.INTEGRATION_CAPACITANCE) * 100


@dataclass(frozen=True)
class SubtractorErrors:
    """Output current errors iout - (ip - in) of the subtractor testbench.

    Every field holds one array for chop low and one for chop high, and partner gives the row of the
    chop high file at the same case and out as each row of the chop low file.
    """

    case: tuple
    out: tuple
    current_p: tuple
    current_n: tuple
    error: tuple
    partner: np.ndarray

    @property
    def worst(self):
        """(chopped, case, out, error) of the largest error, chop low and then the earlier row on a tie."""
        largest = [float(np.max(np.abs(error))) for error in self.error]
        chopped = int(largest[1] > largest[0])
        row = int(np.argmax(np.abs(self.error[chopped])))
        return chopped, int(self.case[chopped][row]), float(self.out[chopped][row]), float(self.error[chopped][row])

    @property
    def offset(self):
        """Largest error magnitude with the rows off, over both chop levels."""
        return max(float(np.max(np.abs(error[case == 0]))) for case, error in zip(self.case, self.error))

    @property
    def wrong_sign(self):
        """Points where the output flows against an ip - in of more than SIGN_CURRENT."""
        count = 0
        for current_p, current_n, error in zip(self.current_p, self.current_n, self.error):
            ideal = current_p - current_n
            count += int(np.sum((np.abs(ideal) > SIGN_CURRENT) & ((error + ideal) * ideal < 0)))
        return count

    @property
    def chop_change(self):
        """Largest change of the error between chop low and chop high at one case and out."""
        return float(np.max(np.abs(self.error[1][self.partner] - self.error[0])))


def subtractor_file(path, chopped, cases=SUBTRACTOR_CASES):
    """Case, out, ip, in and output error of one chop level, checked against the sweep the bench runs."""
    found = read_columns(path, SUBTRACTOR_COLUMNS)
    case, out, chop = found["case"], found["out"], found["chop"]

    # chop level of the file
    wrong = chop < CHOP_HIGH if chopped else chop > CHOP_LOW
    if wrong.any():
        index = int(np.argmax(wrong))
        limit = f"at least {CHOP_HIGH:g} V" if chopped else f"at most {CHOP_LOW:g} V"
        raise MeasureError(f"{path}: chop is {chop[index]:.4g} V at point {index + 1}, "
                           f"the file is for chop {'high' if chopped else 'low'} ({limit})")

    # cases
    whole = np.round(case)
    wrong = (np.abs(case - whole) > SLACK) | (whole < 0) | (whole > cases)
    if wrong.any():
        index = int(np.argmax(wrong))
        raise MeasureError(f"{path}: case {case[index]:.6g} at point {index + 1} is not a whole number "
                           f"from 0 to {cases}")
    case = whole.astype(int)
    missing = sorted(set(range(cases + 1)) - set(case.tolist()))
    if missing:
        raise MeasureError(f"{path}: no points for case {', '.join(str(number) for number in missing)}")

    # row currents
    for name in ("ip", "in"):
        wrong = found[name] < -LEAKAGE
        if wrong.any():
            index = int(np.argmax(wrong))
            raise MeasureError(f"{path}: {name} is {found[name][index] * 1e12:.4g} pA at case {case[index]}, "
                               f"out {out[index] * 1e3:.6g} mV, the rows must sink current")

    # out range of every case
    low, high = SUBTRACTOR_OUT
    for number in range(cases + 1):
        levels = out[case == number]
        if levels.min() > low + SLACK or levels.max() < high - SLACK:
            raise MeasureError(f"{path}: out covers {levels.min() * 1e3:.6g} mV to {levels.max() * 1e3:.6g} mV "
                               f"in case {number}, it must reach {low * 1e3:.0f} mV and {high * 1e3:.0f} mV")

    error = found["iout"] - (found["ip"] - found["in"])
    return case, out, found["ip"], found["in"], error


def chop_partners(paths, cases, outs):
    """Row of the second file at the same case and out as each row of the first."""
    same = (cases[0][:, None] == cases[1][None, :]) & (np.abs(outs[0][:, None] - outs[1][None, :]) <= SLACK)
    for first, counts in enumerate((same.sum(axis=1), same.sum(axis=0))):
        wrong = np.flatnonzero(counts != 1)
        if wrong.size:
            index = wrong[0]
            raise MeasureError(f"case {cases[first][index]}, out {outs[first][index] * 1e3:.6g} mV of {paths[first]} "
                               f"matches {counts[index]} points of {paths[1 - first]}, 1 is needed")
    return np.argmax(same, axis=1)


def subtractor_folder(folder):
    """Output errors of a subtractor bench run folder, chop low from subtractor_0.txt and high from subtractor_1.txt."""
    paths = [os.path.join(folder, f"subtractor_{chopped}.txt") for chopped in (0, 1)]
    files = [subtractor_file(path, chopped) for chopped, path in enumerate(paths)]
    case, out, current_p, current_n, error = (tuple(arrays) for arrays in zip(*files))
    return SubtractorErrors(case, out, current_p, current_n, error, chop_partners(paths, case, out))


def print_subtractor(result):
    chopped, case, out, error = result.worst
    print(f"error_pct = {span_pct(error):.4f}")
    print(f"error_pa = {error * 1e12:.4f}")
    print(f"worst_chopped = {chopped}")
    print(f"worst_case = {case}")
    print(f"worst_out_mv = {out * 1e3:.1f}")
    print(f"offset_pct = {span_pct(result.offset):.4f}")
    print(f"wrong_sign = {result.wrong_sign}")
    print(f"chop_pct = {span_pct(result.chop_change):.4f}")


@dataclass(frozen=True)
class ResetErrors:
    """Errors of the reset switch in volts, signed, and one count in volts (i_dis T_u on C_int)."""

    settle: float
    injection: float
    leakage_cycle: float
    leakage_hold: float
    count: float = sizing.count_charge() / sizing.INTEGRATION_CAPACITANCE

    def counts(self, volts):
        return abs(volts) / self.count

    @property
    def leakage_worst(self):
        """0 when the cycle drifts at least as far as the hold, 1 when the hold drifts farther."""
        return int(abs(self.leakage_hold) > abs(self.leakage_cycle))

    @property
    def leakage(self):
        return (self.leakage_cycle, self.leakage_hold)[self.leakage_worst]

    @property
    def reset_counts(self):
        return sum(self.counts(volts) for volts in (self.settle, self.injection, self.leakage))


def reset_trace(path):
    """time, out, vreset and rst of one reset bench transient, checked for order, length and a steady vreset."""
    found = read_columns(path, RESET_COLUMNS)
    time = found["time"]
    if time.size < RESET_SAMPLES:
        raise MeasureError(f"{path} has {time.size} time points, at least {RESET_SAMPLES} are needed")
    steps = np.diff(time)
    if not np.all(steps > 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: the time is not rising at point {index + 1} ({time[index] * 1e6:.6g} us)")
    if time[-1] - time[0] < RESET_RUN:
        raise MeasureError(f"{path}: the run covers {(time[-1] - time[0]) * 1e6:.6g} us, "
                           f"at least {RESET_RUN * 1e6:g} us are needed")
    spread = float(np.ptp(found["vreset"]))
    if spread > VRESET_SPREAD:
        raise MeasureError(f"{path}: vreset moves by {spread * 1e3:.4g} mV, "
                           f"it must stay within {VRESET_SPREAD * 1e3:g} mV")
    return found


def rst_crossings(rst, level):
    """Indices of the last point before each rising and each falling crossing of level."""
    above = rst > level
    change = np.flatnonzero(above[1:] != above[:-1])
    return change[above[change + 1]], change[~above[change + 1]]


def reset_folder(folder):
    """Errors of a reset bench run folder, the switch pulsed once in reset_cycle.txt and open in reset_hold.txt."""
    cycle_path = os.path.join(folder, RESET_CYCLE_FILE)
    hold_path = os.path.join(folder, RESET_HOLD_FILE)
    cycle = reset_trace(cycle_path)
    hold = reset_trace(hold_path)
    time, out, rst = cycle["time"], cycle["out"], cycle["rst"]

    # one pulse on rst in the cycle
    high = float(rst.max())
    if high <= 0:
        raise MeasureError(f"{cycle_path}: rst never rises")
    level = high / 2
    rising, falling = rst_crossings(rst, level)
    if rst[0] > level or rising.size != 1 or falling.size != 1:
        start = "high" if rst[0] > level else "low"
        raise MeasureError(f"{cycle_path}: rst starts {start} and crosses {level * 1e3:.4g} mV rising "
                           f"{rising.size} and falling {falling.size} times, one pulse from low is needed")

    # the hold has no high level of its own, so rst is checked against the level of the cycle
    above = hold["rst"] > level
    if above.any():
        index = int(np.argmax(above))
        raise MeasureError(f"{hold_path}: rst is above {level * 1e3:.4g} mV at {hold['time'][index] * 1e6:.6g} us, "
                           f"the switch must stay open")

    # the switch opens where rst falls through the level
    index = int(falling[0])
    fraction = (rst[index] - level) / (rst[index] - rst[index + 1])
    opening = time[index] + fraction * (time[index + 1] - time[index])
    after = opening + RESET_DELAY
    if after > time[-1]:
        raise MeasureError(f"{cycle_path}: rst falls at {opening * 1e6:.6g} us and the data ends at "
                           f"{time[-1] * 1e6:.6g} us, it must reach {RESET_DELAY * 1e9:g} ns past the fall")
    settled = float(np.interp(after, time, out))

    return ResetErrors(settle=float(out[index] - cycle["vreset"][index]),
                       injection=settled - float(out[index]),
                       leakage_cycle=float(out[-1]) - settled,
                       leakage_hold=float(hold["out"][-1] - hold["out"][0]))


def print_reset(result):
    print(f"reset_counts = {result.reset_counts:.4f}")
    print(f"settle_counts = {result.counts(result.settle):.4f}")
    print(f"injection_counts = {result.counts(result.injection):.4f}")
    print(f"injection_signed_counts = {result.injection / result.count:.4f}")
    print(f"leakage_counts = {result.counts(result.leakage):.4f}")
    print(f"leakage_cycle_counts = {result.counts(result.leakage_cycle):.4f}")
    print(f"leakage_hold_counts = {result.counts(result.leakage_hold):.4f}")
    print(f"leakage_worst = {result.leakage_worst}")


def print_gm(result):
    print(f"deviation_pct = {result.deviation_pct:.4f}")
    print(f"g0_ns = {result.g_zero * 1e9:.4f}")
    print(f"gn_ratio = {result.ratio_low:.5f}")
    print(f"gp_ratio = {result.ratio_high:.5f}")


def print_charge(result):
    worst_weight, worst_code = result.worst
    print(f"error_counts = {result.error_counts:.4f}")
    print(f"edge_fc = {result.edge_fc:.4f}")
    print(f"worst_weight_mv = {worst_weight}")
    print(f"worst_code = {worst_code}")
    for weight_mv, name in zip(CHARGE_WEIGHTS, ("pos", "zero", "neg")):
        print(f"di_{name}_na = {result.differences[weight_mv] * 1e9:.5g}")
    for code in CHARGE_CODES:
        print(f"code{code}_counts = {result.error(max(CHARGE_WEIGHTS), code) / result.count:.4f}")
    print(f"tail_na = {result.tail * 1e9:.4f}")


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo.measure", description="figures of a testbench from the data it wrote")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("gm", help="G_m flatness from the gm testbench sweep")
    command.add_argument("sweep", help="wrdata file with the columns w, isum_p and isum_n")
    command = commands.add_parser("charge", help="charge per code from the charge testbench")
    command.add_argument("folder", help="run folder holding charge_steady.txt and charge_<weight in mV>.txt")
    command = commands.add_parser("bias",
                                  help="tail, discharge, pedestal, fold and hold errors from the bias testbench")
    command.add_argument("currents", help="wrdata file with out, tail0 to tail7, discharge, pedestal, fold and hold")
    command = commands.add_parser("dump", help="dump voltage against the summing nets from the dump-holder testbench")
    command.add_argument("levels", help="wrdata file with k, idump, dump, sum_p and sum_n")
    command = commands.add_parser("subtractor", help="output current error from the subtractor testbench")
    command.add_argument("folder", help="run folder holding subtractor_0.txt and subtractor_1.txt")
    command = commands.add_parser("reset", help="settling, charge injection and leakage of the reset switch")
    command.add_argument("folder", help="run folder holding reset_cycle.txt and reset_hold.txt")
    args = parser.parse_args(argv)

    try:
        if args.command == "gm":
            print_gm(gm_file(args.sweep))
        elif args.command == "bias":
            print_bias(bias_errors(args.currents))
        elif args.command == "dump":
            print_dump(dump_levels(args.levels))
        elif args.command == "subtractor":
            print_subtractor(subtractor_folder(args.folder))
        elif args.command == "reset":
            print_reset(reset_folder(args.folder))
        else:
            print_charge(charge_folder(args.folder))
    except MeasureError as error:
        parser.exit(1, f"{parser.prog} {args.command}: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
