import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPERATURE = 27.0

# column budgets
SPAN = 0.5
INTEGRATION_CAPACITANCE = 634e-15
COUNT_PERIOD = 50e-9
FULL_SCALE = 408.0
WEIGHT = 0.1

# kit figures in weak inversion (F/um2, V.um)
GATE_CAPACITANCE = 1.57e-15
AVT_NMOS = 3.9e-3

# row budgets
OFFSET_LIMIT = 4e-3
GAIN_LIMIT = 0.03
FLATNESS_LIMIT = 0.15
CELL_WIDTH = 30.0
CELL_HEIGHT = 40.0

# n of sg13_lv_nmos in weak inversion at tt, only for first guesses of tail currents
SLOPE_FACTOR = 1.22


@dataclass(frozen=True)
class Row:
    """Sizes of one row in the voltage-controlled degeneration form (gm_cell).

    Lengths and widths in um (widths per unit), currents in A, voltages in V. Each pair and
    degeneration device is drawn as units in parallel.
    """

    vcm: float = 0.7
    vsum: float = 1.0
    tail_current: float = 3.32e-9
    arrangement: str = "series"
    ratio: float = 2.0
    pair_width: float = 4.0
    pair_length: float = 3.0
    degeneration_length: float = 4.5
    units: int = 2
    tail_width: float = 2.0
    tail_length: float = 5.0
    tail_units: int = 4
    inverter_width: float = 0.3
    inverter_length: float = 0.13
    steer_width: float = 1.0
    steer_length: float = 0.13

    def __post_init__(self):
        if self.arrangement not in ("series", "bridge"):
            raise ValueError(f"arrangement must be series or bridge, not {self.arrangement!r}")
        for name in ("ratio", "pair_width", "pair_length", "degeneration_length", "tail_current",
                     "tail_width", "tail_length"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")

    @property
    def degeneration_width(self):
        """Width per unit that puts beta of the pair device over beta of its degeneration at L.

        The bridge stands for two series devices in one, so it is half as wide.
        """
        width = self.pair_width * self.degeneration_length / (self.pair_length * self.ratio)
        if self.arrangement == "bridge":
            width /= 2
        return round(width, 2)

    @property
    def pair_area(self):
        return self.units * self.pair_width * self.pair_length

    @property
    def degeneration_area(self):
        return self.units * self.degeneration_width * self.degeneration_length

    @property
    def tail_area(self):
        return self.tail_units * self.tail_width * self.tail_length


def design():
    return Row()


def thermal_voltage(celsius=TEMPERATURE):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def gm_target(span=SPAN, capacitance=INTEGRATION_CAPACITANCE, period=COUNT_PERIOD, full_scale=FULL_SCALE):
    """Row G_m that puts the +FS to -FS difference at span on the integration capacitor."""
    return span * capacitance / (full_scale * period)


def flatness(gm, weight=WEIGHT):
    """Worst of |G_m(+-weight) / G_m(0) - 1| for a mapping of weight to G_m."""
    return max(abs(gm[sign * weight] / gm[0.0] - 1) for sign in (1, -1))


def gate_capacitance(area):
    """Weak-inversion gate capacitance of area um2."""
    return GATE_CAPACITANCE * area


def time_constant(capacitance, current, n):
    """tau = C n U_T / I of a node driven by a weak-inversion device carrying current."""
    return capacitance * n * thermal_voltage() / current


def offset_error(sigma, rows=8, code=255, full_scale=FULL_SCALE):
    """sigma of the +FS vector's error as a fraction of FS, from independent row offsets of sigma volts."""
    return math.sqrt(rows) * code * sigma / full_scale


def gain_error(sigma, rows=8, weight=WEIGHT, code=255, full_scale=FULL_SCALE):
    """sigma of the +FS vector's error as a fraction of FS, from independent relative G_m errors of sigma."""
    return math.sqrt(rows) * weight * code * sigma / full_scale
