#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_trim.py  replica level against trim code, every corner
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from husla.trim import TARGET, parse

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def main(run_folder, output):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        path = Path(run_folder) / "spec" / "trim" / f"{corner}_temp_27_vdd_1.2" / "trim_readings.txt"
        if not path.is_file():
            sys.exit(f"plot_trim: {path} is missing")
        readings = parse(path.read_text())
        codes = sorted(readings)
        axes.plot(codes, [readings[code] for code in codes], marker="o", label=corner)
    axes.axhline(TARGET, color="black", linewidth=0.8, linestyle="--")
    axes.axhspan(TARGET - 0.03, TARGET + 0.03, color="grey", alpha=0.15)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("replica wordline at 27 C, 1.2 V (V)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_trim.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
