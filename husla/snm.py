# ----------------------------------------------------------------------------
# snm.py  butterfly read static noise margin
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

GRID     = 2001
NOISE    = 1e-3
DEADBAND = 1e-4


def _curve(inputs, outputs, name):
    """Checked transfer samples, sorted by input, output made non-increasing."""
    try:
        x = np.asarray(inputs, dtype=float).ravel()
        y = np.asarray(outputs, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if x.size < 3 or y.size < 3:
        raise ValueError(f"{name} has fewer than three samples")
    if x.size != y.size:
        raise ValueError(f"{name} has {x.size} inputs but {y.size} outputs")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name} holds a non-finite sample")

    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} repeats an input level")
    if np.any(np.diff(y) > NOISE):
        raise ValueError(f"{name} is not monotonic decreasing")

    # Flatten the allowed noise so every 45-degree line meets the curve once.
    return x, np.minimum.accumulate(y)


def lobes(x1, y1, x2, y2):
    """Largest-square sides (upper-left, lower-right) of the butterfly in volts.

    Curve 1 is QB = f1(Q) sampled as (x1, y1), curve 2 is Q = f2(QB) sampled
    as (x2, y2). A monostable pair has no lobes and gives (0.0, 0.0).
    """
    q1, qb1 = _curve(x1, y1, "curve 1")
    qb2, q2 = _curve(x2, y2, "curve 2")

    # rotate by 45 degrees
    offset1, along1 = (qb1 - q1)[::-1], (qb1 + q1)[::-1]
    offset2, along2 = qb2 - q2, qb2 + q2

    low  = max(offset1[0], offset2[0])
    high = min(offset1[-1], offset2[-1])
    if high <= low:
        raise ValueError("the two curves do not overlap")
    offset = np.union1d(np.linspace(low, high, GRID),
                        np.concatenate([offset1, offset2]))
    offset = offset[(offset >= low) & (offset <= high)]
    diagonal = np.interp(offset, offset1, along1) - np.interp(offset, offset2, along2)

    # Both lobes must sit on their own side of the unstable crossing, where the
    # diagonal turns from negative to positive. The deadband keeps the touch at
    # each stable point from counting as a crossing.
    negative = np.flatnonzero(diagonal < -DEADBAND)
    positive = np.flatnonzero(diagonal > DEADBAND)
    if negative.size == 0 or positive.size == 0:
        return 0.0, 0.0
    upper = max(0.0, diagonal[negative[0]:].max()) / 2
    lower = max(0.0, -diagonal[:positive[-1] + 1].min()) / 2
    return float(upper), float(lower)


def snm(x1, y1, x2, y2):
    """Read SNM in volts, the smaller of the two lobes."""
    return min(lobes(x1, y1, x2, y2))


def read_columns(path, count):
    """Every row of an ngspice wrdata file of COUNT columns, as an array."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: garbled line '{line.strip()}'") from error
        if len(values) != count or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: expected {count} finite columns")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no samples")
    return np.array(rows)


def read_wrdata(path):
    """Both columns of a two-column ngspice wrdata file."""
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1]
