# ----------------------------------------------------------------------------
# write_margin.py  highest bitline level that still flips the cell
# ----------------------------------------------------------------------------
import numpy as np

from husla.snm import read_wrdata


def flip_level(bitline, node, vdd):
    """Bitline level in volts at which the node that started high crosses VDD/2."""
    try:
        level = np.asarray(bitline, dtype=float).ravel()
        stored = np.asarray(node, dtype=float).ravel()
        vdd = float(vdd)
    except (TypeError, ValueError) as error:
        raise ValueError("sweep is not numeric") from error
    if level.size == 0 or level.size != stored.size:
        raise ValueError(f"sweep has {level.size} levels and {stored.size} node readings")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(stored)) and vdd > 0):
        raise ValueError("sweep holds a non-finite value")

    order = np.argsort(level)
    level, stored = level[order], stored[order]
    if np.any(np.diff(level) <= 0):
        raise ValueError("sweep repeats a bitline level")

    flipped = stored < vdd / 2
    count = int(np.count_nonzero(flipped))
    if count == 0:
        raise ValueError("cell never flips")
    if count == level.size:
        raise ValueError(f"cell flips at every level up to {level[-1]:.3f} V")
    if not np.all(flipped[:count]):
        raise ValueError("flipping levels do not start at the lowest level")

    low, high = count - 1, count
    fraction = (vdd / 2 - stored[low]) / (stored[high] - stored[low])
    return float(level[low] + fraction * (level[high] - level[low]))


def write_margin(side_a, side_b, vdd):
    """Worst flip level of two (bitline, node) sweeps and the index of that side."""
    levels = [flip_level(*side_a, vdd), flip_level(*side_b, vdd)]
    worst = int(np.argmin(levels))
    return levels[worst], worst


def read_sweep(path):
    """Bitline and node columns of a two-column sweep file."""
    return read_wrdata(path)
