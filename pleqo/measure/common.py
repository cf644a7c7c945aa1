import math

import numpy as np

# ngspice writes sweep values with rounding, so the ends and windows get 1 uV of slack
SLACK = 1e-6



class MeasureError(ValueError):
    pass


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


def not_rising(values):
    """Index of the first value that is not above the one before it, or None when every value rises."""
    steps = np.diff(values)
    if np.all(steps > 0):
        return None
    return int(np.argmax(steps <= 0)) + 1


def check_time(path, time):
    index = not_rising(time)
    if index is not None:
        raise MeasureError(f"{path}: the time is not rising at point {index + 1} ({time[index] * 1e6:.6g} us)")


def high_level(path, name, wave):
    """Highest value of a digital drive, which must be above 0 V."""
    high = float(wave.max())
    if high <= 0:
        raise MeasureError(f"{path}: {name} never rises")
    return high
