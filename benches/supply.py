#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py  macro supply current, active and in standby
# ----------------------------------------------------------------------------
import re
import sys

import numpy as np

from husla import macro
from husla.macro import Cycle
from husla.ngspice import Session, SimulationError, figure

ACTIVE_WORDS    = 5
STANDBY_CYCLES  = 6
STANDBY_AVERAGE = 3
STOPPED_AFTER   = 2


def mean_current(time, current, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise SimulationError("too few samples in the averaging window")
    return -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def active_cycles():
    """Write then read words 0 to 4 on the checkerboard.

    Neighbouring words hold opposite data, so D, Q and A0 toggle in every
    pair, and every write flips its cells from the inverse power-up state.
    """
    cycles = [Cycle("standby")]
    for word in range(ACTIVE_WORDS):
        cycles += [Cycle("write", word, macro.checker(word)), Cycle("read", word)]
    return cycles


def active(session):
    cycles = active_cycles()
    code, _ = macro.trim(session)
    time, vectors = macro.run(session, "power", cycles, code)
    start, stop = macro.rise(1), macro.rise(len(cycles) - 1) + macro.CYCLE - 0.5e-9
    figure("code", code)
    figure("supply_ua", mean_current(time, vectors["i(vdd)"], start, stop) * 1e6)


def stop_clock(text, vdd, cycles):
    """The deck with CLK stopped low after CYCLES clock pulses.

    The mode registers have no reset, so CLK must first run for a falling
    edge to sample CS low. Stopped from power-up, the operating point may
    leave RDE high with the bleed on.
    """
    points = [(0.0, 0.0)]
    for index in range(cycles):
        for time, level in ((macro.rise(index), vdd), (macro.rise(index) + macro.CYCLE / 2, 0.0)):
            points += [(time, vdd - level), (time + macro.EDGE, level)]
    clock = "PWL(" + " ".join(f"{time:.4g} {level:.4g}" for time, level in points) + ")"
    text, count = re.subn(r"(?m)^(Vclk\s+clks\s+0\s+).*$", lambda match: match.group(1) + clock, text)
    if count != 1:
        raise SimulationError(f"found {count} CLK sources in the standby deck, expected 1")
    return text


def check_clock(time, clock, start, vdd, running):
    """CLK must toggle from START on when RUNNING, and stand still otherwise."""
    window = time >= start
    if window.sum() < 3:
        raise SimulationError("too few CLK samples after the start of the window")
    toggled = np.ptp(clock[window]) > vdd / 2
    if toggled != running:
        raise SimulationError(f"CLK {'ran' if toggled else 'stood still'} in a run that asks "
                              f"for it {'running' if running else 'stopped'}")


def standby_run(session, name, cycles, clock_running):
    vdd = session.vdd
    stop = macro.rise(len(cycles) - 1) + macro.CYCLE - 0.5e-9
    text, saved = macro.deck(cycles, vdd, stop, code=0, flat=macro.flat_core(session))
    if not clock_running:
        text = stop_clock(text, vdd, STOPPED_AFTER)
    results = session.run(name, text, include=macro.INCLUDES)
    if results.get("done") != 1:
        raise SimulationError(f"{name} did not finish")
    time, vectors = macro.waves(session, saved)
    start = stop - STANDBY_AVERAGE * macro.CYCLE
    check_clock(time, vectors["v(clk)"], start - macro.CYCLE / 2, vdd, clock_running)
    return mean_current(time, vectors["i(vdd)"], start, stop)


def standby(session):
    # TRIM is left at code 0: with RDE low every clamp segment is off.
    cycles = [Cycle("standby") for _ in range(STANDBY_CYCLES)]
    figure("leakage_ua", standby_run(session, "standby", cycles, True) * 1e6)
    figure("leakage_stopped_ua", standby_run(session, "standby_stopped", cycles, False) * 1e6)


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
