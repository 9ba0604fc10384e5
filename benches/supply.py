#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py  macro supply current, active and in standby
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from husla import cells, macro
from husla.macro import Cycle
from husla.ngspice import Session, SimulationError, figure

ACTIVE_WORDS    = 5
# The first pair wakes the clamps from standby, a charge the datasheet
# gives on its own, so the steady alternation is averaged from the second.
STEADY_FROM     = 3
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
    start, stop = macro.rise(STEADY_FROM), macro.rise(len(cycles) - 1) + macro.CYCLE - 0.5e-9
    figure("code", code)
    figure("supply_ua", mean_current(time, vectors["i(vdd)"], start, stop) * 1e6)
    figure("wake_pair_ua", mean_current(time, vectors["i(vdd)"], macro.rise(1), start) * 1e6)


# ---------------------------------------------------------------- breakdown
SPLIT_MACRO = "husla_macro_split"


def split_supplies(macro_text):
    """husla_macro with each block type on its own supply port.

    Returns the subcircuit text and the block types in port order. Every
    instance's VDD pin moves to VDD_<type>, and the new ports follow VSS.
    """
    lines = cells.subcircuit(macro_text, "husla_macro")
    header = lines[0].split()
    if header[-2:] != ["VDD", "VSS"]:
        raise SimulationError("husla_macro does not end its ports with VDD VSS")
    blocks, body = [], []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0].upper() == "X":
            if fields.count("VDD") != 1:
                raise SimulationError(f"instance {fields[0]} has {fields.count('VDD')} VDD pins")
            block = fields[-1]
            if block not in blocks:
                blocks.append(block)
            fields[fields.index("VDD")] = f"VDD_{block}"
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".ends":
            line = f".ends {SPLIT_MACRO}"
        body.append(line)
    if not blocks:
        raise SimulationError("husla_macro holds no instance")
    header = [".subckt", SPLIT_MACRO] + header[2:] + [f"VDD_{block}" for block in blocks]
    return "\n".join([" ".join(header)] + body) + "\n", blocks


def phase_means(time, current, cycles, first=0):
    """Mean current over the read cycles and over the write cycles from FIRST on.

    A cycle runs from its rising clock edge to the next one.
    """
    means = {}
    for op in ("read", "write"):
        spans = [(macro.rise(index), macro.rise(index) + macro.CYCLE)
                 for index, cycle in enumerate(cycles) if cycle.op == op and index >= first]
        if not spans:
            raise SimulationError(f"no {op} cycle to average over")
        charge = sum(mean_current(time, current, start, stop) * (stop - start) for start, stop in spans)
        means[op] = charge / sum(stop - start for start, stop in spans)
    return means


def breakdown(session):
    """The power workload with one supply source for each block type."""
    cycles = active_cycles()
    code, _ = macro.trim(session)
    vdd = session.vdd
    stop = macro.rise(len(cycles) - 1) + macro.CYCLE - 0.5e-9
    text, saved = macro.deck(cycles, vdd, stop, code=code, flat=macro.flat_core(session))
    split_text, blocks = split_supplies(Path(macro.INCLUDES[0]).read_text())
    split_path = session.folder / f"{SPLIT_MACRO}.spice"
    split_path.write_text(split_text)
    instance = re.compile(r"(?m)^(XMACRO .* vdd vss) husla_macro$")
    supplies = " ".join(f"vdd_{block}" for block in blocks)
    text, count = instance.subn(lambda match: f"{match.group(1)} {supplies} {SPLIT_MACRO}", text)
    if count != 1:
        raise SimulationError(f"found {count} macro instances in the power deck, expected 1")
    sources = "\n".join(f"VDD_{block} vdd_{block} 0 {{vdd}}" for block in blocks)
    text = text.replace("VSS vss 0 0", "VSS vss 0 0\n" + sources, 1)
    probes = [f"i(vdd_{block})" for block in blocks]
    text = text.replace("save v(clk) i(vdd)", "save v(clk) i(vdd) " + " ".join(probes), 1)
    text = text.replace("wrdata macro_wave.txt " + " ".join(saved),
                        "wrdata macro_wave.txt " + " ".join(saved + probes), 1)
    results = session.run("power_breakdown", text, include=[split_path])
    if results.get("done") != 1:
        raise SimulationError("power_breakdown did not finish")
    time, vectors = macro.waves(session, saved + probes)
    figure("code", code)
    total = {"read": 0.0, "write": 0.0}
    for block in blocks:
        for op, value in phase_means(time, vectors[f"i(vdd_{block})"], cycles, STEADY_FROM).items():
            figure(f"{block}_{op}_ua", value * 1e6)
            total[op] += value
    for op in ("read", "write"):
        figure(f"total_{op}_ua", total[op] * 1e6)
        figure(f"{op}_energy_pj", total[op] * vdd * macro.CYCLE * 1e12)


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
    text, saved = macro.deck(cycles, vdd, stop, code=0, flat=macro.flat_core(session), free_clamp=True)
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
    elif mode == "breakdown":
        breakdown(session)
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
