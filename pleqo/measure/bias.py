from dataclasses import dataclass

import numpy as np

from .. import sizing
from .common import MeasureError, not_rising, read_columns

# rows the bench drives
BIAS_ROWS = 8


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
    if out.size < 2 or not_rising(out) is not None:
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
