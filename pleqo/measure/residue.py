import os
from dataclasses import dataclass

import numpy as np

from .common import SLACK, MeasureError, check_time, high_level, read_columns

# The chain of benches/residue.sp and its ideal sources, which its .param line must match. The
# conversions and their phases are read from the rst and dis edges of the run.
RESIDUE_TRAN_FILE = "residue_tran.txt"
RESIDUE_STEADY_FILE = "residue_steady.txt"
RESIDUE_CAPACITANCE_FILE = "residue_capacitance.txt"
TRAN_COLUMNS = ("time", "out", "dis", "rst")
STEADY_COLUMNS = ("index", "rows", "chopped", "window", "held", "steady")
CAPACITANCE_COLUMNS = ("index", "held", "capacitance")
VECTORS = (-1, 1, 1, 0, -1)
PERIOD = 50e-9
PEDESTAL_PERIODS = 128
CAPACITANCE = 634e-15
DISCHARGE = 28.3e-9
PEDESTAL = 28.3e-9
VRESET = 0.32
VREF = 0.3
# conversions compared by the history figure, the two +FS ones
HISTORY = (1, 2)


@dataclass(frozen=True)
class Conversion:
    """One conversion: the whole count that a counter reads, the crossing in counts from the rising
    edge of dis, and the count that the subtractor's steady currents give."""

    index: int
    count: int
    crossing: float
    ideal: float

    @property
    def residue(self):
        return self.crossing - self.ideal


@dataclass(frozen=True)
class Residue:
    conversions: tuple

    @property
    def worst(self):
        """The conversion of the largest residue magnitude, the earlier one on a tie."""
        magnitudes = [abs(conversion.residue) for conversion in self.conversions]
        return self.conversions[int(np.argmax(magnitudes))]

    @property
    def history(self):
        first, second = (self.conversions[index].crossing for index in HISTORY)
        return abs(first - second)


def edges(time, wave, high, rising):
    """Times at which wave crosses high / 2, rising or falling, interpolated between points."""
    half = high / 2
    if rising:
        found = np.flatnonzero((wave[:-1] < half) & (wave[1:] >= half))
    else:
        found = np.flatnonzero((wave[:-1] >= half) & (wave[1:] < half))
    fraction = (half - wave[found]) / (wave[found + 1] - wave[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def phases(path, time, rst, dis, conversions=len(VECTORS)):
    """(start of integration, rising dis edge, end) of each conversion: integration starts when rst
    falls, the discharge when dis rises, and a conversion ends where rst rises again or the run ends."""
    falls = edges(time, rst, high_level(path, "rst", rst), rising=False)
    rises = edges(time, rst, high_level(path, "rst", rst), rising=True)
    discharges = edges(time, dis, high_level(path, "dis", dis), rising=True)
    if falls.size != conversions:
        raise MeasureError(f"{path}: rst falls {falls.size} times, the chain has {conversions} conversions")
    found = []
    for number, start in enumerate(falls):
        later = rises[rises > start]
        end = float(later[0]) if later.size else float(time[-1])
        if number + 1 < conversions and end > falls[number + 1]:
            raise MeasureError(f"{path}: rst does not rise between conversions {number} and {number + 1}")
        inside = discharges[(discharges > start) & (discharges < end)]
        if inside.size != 1:
            raise MeasureError(f"{path}: dis rises {inside.size} times in conversion {number} "
                               f"({start * 1e6:.6g} us to {end * 1e6:.6g} us), once is needed")
        found.append((float(start), float(inside[0]), end))
    return found


def crossing(time, out, edge, end, vref=VREF, period=PERIOD, path="the transient"):
    """(whole count, crossing in counts) of out falling through vref after the dis edge and before end.

    The counter counts the clock edges at whole T_u after the dis edge at which out is still above vref.
    """
    level = float(np.interp(edge, time, out))
    if level <= vref:
        raise MeasureError(f"{path}: out is {level * 1e3:.6g} mV when dis rises at {edge * 1e6:.6g} us, "
                           f"not above vref ({vref * 1e3:g} mV)")
    after = np.flatnonzero((time > edge) & (time <= end) & (out <= vref))
    if not after.size:
        raise MeasureError(f"{path}: out does not fall through vref ({vref * 1e3:g} mV) from "
                           f"{edge * 1e6:.6g} us to {end * 1e6:.6g} us")
    below = int(after[0])
    before = below - 1
    if time[before] < edge:
        start, high = edge, level
    else:
        start, high = time[before], out[before]
    moment = start + (high - vref) / (high - out[below]) * (time[below] - start)
    counts = (moment - edge) / period
    # an edge that finds out exactly at vref is not counted
    return int(np.ceil(counts)) - 1, float(counts)


def steady_charges(path, windows, period=PERIOD):
    """Charge that each conversion's steady subtractor currents put on out over its window; windows
    holds the length of each conversion's window in T_u, from the run's edges."""
    conversions = len(windows)
    found = read_columns(path, STEADY_COLUMNS)
    index = found["index"]
    whole = np.round(index)
    wrong = (np.abs(index - whole) > SLACK) | (whole < 0) | (whole >= conversions)
    if wrong.any():
        row = int(np.argmax(wrong))
        raise MeasureError(f"{path}: conversion {index[row]:.6g} at row {row + 1} is not one of 0 to {conversions - 1}")
    for name in ("rows", "chopped"):
        wrong = (found[name] != 0) & (found[name] != 1)
        if wrong.any():
            row = int(np.argmax(wrong))
            raise MeasureError(f"{path}: {name} is {found[name][row]:.6g} at row {row + 1}, not 0 or 1")
    if (found["window"] <= 0).any():
        row = int(np.argmax(found["window"] <= 0))
        raise MeasureError(f"{path}: row {row + 1} lasts {found['window'][row]:.6g} T_u, not a positive time")

    charges = []
    for number, window in enumerate(windows):
        rows = whole == number
        if not rows.any():
            raise MeasureError(f"{path}: no steady state of conversion {number}")
        states = set(zip(found["rows"][rows].tolist(), found["chopped"][rows].tolist()))
        if len(states) != np.count_nonzero(rows):
            raise MeasureError(f"{path}: conversion {number} has a state of rows and chop twice")
        total = float(found["window"][rows].sum())
        if abs(total - window) > 0.5:
            raise MeasureError(f"{path}: the states of conversion {number} last {total:.6g} T_u, "
                               f"its window in the run {window:.6g} T_u")
        charges.append(float(np.sum(found["window"][rows] * found["steady"][rows])) * period)
    return charges


def capacitances(path, conversions):
    """All the capacitance on out at each conversion's level, from the run's ac step, which must lie
    between C_int and twice C_int."""
    found = read_columns(path, CAPACITANCE_COLUMNS)
    index = np.round(found["index"])
    values = []
    for number in range(conversions):
        rows = np.flatnonzero(index == number)
        if rows.size != 1:
            raise MeasureError(f"{path}: {rows.size} capacitances of conversion {number}, one is needed")
        value = float(found["capacitance"][rows[0]])
        if not CAPACITANCE <= value <= 2 * CAPACITANCE:
            raise MeasureError(f"{path}: {value * 1e15:.6g} fF on out in conversion {number}, not from "
                               f"C_int ({CAPACITANCE * 1e15:g} fF) to twice that")
        values.append(value)
    if index.size != conversions:
        raise MeasureError(f"{path}: {index.size} rows for {conversions} conversions")
    return values


def ideal_count(charge, capacitance=CAPACITANCE, discharge=DISCHARGE, pedestal=PEDESTAL, vreset=VRESET, vref=VREF,
                period=PERIOD):
    """Count of an ideal discharge after the subtractor's charge, the pedestal and vreset - vref on all
    the capacitance on out."""
    total = charge + pedestal * PEDESTAL_PERIODS * period + capacitance * (vreset - vref)
    return total / (discharge * period)


def residue_folder(folder):
    path = os.path.join(folder, RESIDUE_TRAN_FILE)
    found = read_columns(path, TRAN_COLUMNS)
    time = found["time"]
    check_time(path, time)
    spans = phases(path, time, found["rst"], found["dis"])
    windows = [(edge - start) / PERIOD for start, edge, _ in spans]
    charges = steady_charges(os.path.join(folder, RESIDUE_STEADY_FILE), windows)
    loads = capacitances(os.path.join(folder, RESIDUE_CAPACITANCE_FILE), len(charges))
    conversions = []
    for number, ((_, edge, end), charge, load) in enumerate(zip(spans, charges, loads)):
        count, counts = crossing(time, found["out"], edge, end, path=path)
        conversions.append(Conversion(number, count, counts, ideal_count(charge, capacitance=load)))
    return Residue(tuple(conversions))


def print_residue(result):
    worst = result.worst
    print(f"error_counts = {abs(worst.residue):.4f}")
    print(f"worst_conversion = {worst.index}")
    print(f"worst_signed = {worst.residue:.4f}")
    print(f"history_counts = {result.history:.4f}")
    for conversion in result.conversions:
        print(f"count_{conversion.index} = {conversion.count}")
        print(f"crossing_{conversion.index} = {conversion.crossing:.4f}")
        print(f"ideal_{conversion.index} = {conversion.ideal:.4f}")
