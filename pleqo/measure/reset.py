import os
from dataclasses import dataclass

import numpy as np

from .. import sizing
from .common import MeasureError, check_time, high_level, read_columns

# files, run length in s, delay after the switch opens in s, vreset spread in V
RESET_CYCLE_FILE = "reset_cycle.txt"
RESET_HOLD_FILE = "reset_hold.txt"
RESET_COLUMNS = ("time", "out", "vreset", "rst")
RESET_SAMPLES = 10
RESET_RUN = 29e-6
RESET_DELAY = 100e-9
VRESET_SPREAD = 1e-3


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
    check_time(path, time)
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
    level = high_level(cycle_path, "rst", rst) / 2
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
