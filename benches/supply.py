#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py  macro supply current, active and in standby
# ----------------------------------------------------------------------------
import sys

import numpy as np

from husla import macro
from husla.macro import Cycle
from husla.ngspice import Session, SimulationError, figure

ACTIVE_PAIRS    = 5
STANDBY_CYCLES  = 6
STANDBY_AVERAGE = 3


def mean_current(time, current, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise SimulationError("too few samples in the averaging window")
    return -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def active(session):
    cycles = [Cycle("standby")]
    for pair in range(ACTIVE_PAIRS):
        word = 2 * pair + 1
        cycles += [Cycle("write", word, macro.checker(word)), Cycle("read", word)]
    code, _ = macro.trim(session)
    time, vectors = macro.run(session, "power", cycles, code)
    start, stop = macro.rise(1), macro.rise(len(cycles) - 1) + macro.CYCLE - 0.5e-9
    figure("code", code)
    figure("supply_ua", mean_current(time, vectors["i(vdd)"], start, stop) * 1e6)


def standby(session):
    # TRIM is left at code 0: with RDE low every clamp segment is off.
    cycles = [Cycle("standby") for _ in range(STANDBY_CYCLES)]
    time, vectors = macro.run(session, "standby", cycles, 0)
    stop = macro.rise(len(cycles) - 1) + macro.CYCLE - 0.5e-9
    start = stop - STANDBY_AVERAGE * macro.CYCLE
    figure("leakage_ua", mean_current(time, vectors["i(vdd)"], start, stop) * 1e6)


def main(mode):
    session = Session()
    if mode == "power":
        active(session)
    elif mode == "standby":
        standby(session)
    else:
        raise SimulationError(f"unknown mode {mode}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except SimulationError as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
