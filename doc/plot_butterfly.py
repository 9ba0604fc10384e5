#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_butterfly.py  read butterfly with its largest squares
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.patches import Rectangle

from husla.snm import DEADBAND, GRID, lobes, read_columns

CURVES = "snm_curves.txt"


def read_curves(folder):
    """Sweep, QB and Q columns of an snm run folder's butterfly file."""
    path = Path(folder) / CURVES
    data = read_columns(path, 4)
    if len(data) < 3:
        raise ValueError(f"{path} holds fewer than three samples")

    # ngspice repeats the sweep before each vector
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: the two sweep columns differ")
    return data[:, 0], data[:, 1], data[:, 3]


def squares(x1, y1, x2, y2):
    """Lower-left corner and side (q, qb, side) of the largest square in each lobe.

    The curves are taken as husla.snm takes them: curve 1 is QB = f1(Q),
    curve 2 is Q = f2(QB). The upper-left lobe comes first. A lobe that
    does not exist gives a side of 0.
    """
    upper, lower = lobes(x1, y1, x2, y2)

    order1, order2 = np.argsort(x1), np.argsort(x2)
    q1, qb1 = np.asarray(x1, float)[order1], np.minimum.accumulate(np.asarray(y1, float)[order1])
    qb2, q2 = np.asarray(x2, float)[order2], np.minimum.accumulate(np.asarray(y2, float)[order2])

    # rotate by 45 degrees
    offset1, along1 = (qb1 - q1)[::-1], (qb1 + q1)[::-1]
    offset2, along2 = qb2 - q2, qb2 + q2
    low, high = max(offset1[0], offset2[0]), min(offset1[-1], offset2[-1])
    offset = np.union1d(np.linspace(low, high, GRID), np.concatenate([offset1, offset2]))
    offset = offset[(offset >= low) & (offset <= high)]
    on1, on2 = np.interp(offset, offset1, along1), np.interp(offset, offset2, along2)
    diagonal = on1 - on2

    found = []
    negative = np.flatnonzero(diagonal < -DEADBAND)
    positive = np.flatnonzero(diagonal > DEADBAND)
    if upper > 0:
        index = negative[0] + np.argmax(diagonal[negative[0]:])
        found.append(((on2[index] - offset[index]) / 2, (on2[index] + offset[index]) / 2, upper))
    else:
        found.append((0.0, 0.0, 0.0))
    if lower > 0:
        index = np.argmin(diagonal[:positive[-1] + 1])
        found.append(((on1[index] - offset[index]) / 2, (on1[index] + offset[index]) / 2, lower))
    else:
        found.append((0.0, 0.0, 0.0))
    return found


def main(folders, output):
    runs = []
    for folder in folders:
        try:
            sweep, complement, true = read_curves(folder)
            found = squares(sweep, complement, sweep, true)
        except (OSError, ValueError) as error:
            sys.exit(f"plot_butterfly: {error}")
        runs.append((Path(folder).name, sweep, complement, true, found))

    figure, panels = plt.subplots(1, len(runs), figsize=(6, 4), dpi=100, squeeze=False)
    for axes, (name, sweep, complement, true, found) in zip(panels[0], runs):
        axes.plot(sweep, complement, color="tab:blue", linewidth=1.2)
        axes.plot(true, sweep, color="tab:orange", linewidth=1.2)
        for q, qb, side in found:
            if side > 0:
                axes.add_patch(Rectangle((q, qb), side, side, fill=False, color="black", linewidth=0.9))
        snm = min(side for _, _, side in found)
        axes.set_title(f"{name}, SNM {1e3 * snm:.0f} mV", fontsize=9)
        axes.set_xlim(0, sweep.max())
        axes.set_ylim(0, sweep.max())
        axes.set_aspect("equal")
        axes.set_xlabel("Q (V)")
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("QB (V)")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_butterfly.py RUN_FOLDER [RUN_FOLDER ...] OUTPUT.png")
    main(sys.argv[1:-1], sys.argv[-1])
