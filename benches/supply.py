#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py  macro supply current, active and in standby
# ----------------------------------------------------------------------------
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.march import expected_words
from husla import cells, macro
from husla.macro import Cycle
from husla.ngspice import Session, SimulationError, figure

STANDBY_CYCLES  = 6
STANDBY_AVERAGE = 3
STOPPED_AFTER   = 2


@dataclass
class Workload:
    """Cycles of an alternating write and read run and its averaging window.

    The mean is taken from the rising edge of cycle FIRST to that of cycle
    END. The cycles after END are run so that the window's last low phase
    samples a write, as it does in a steady alternation.
    """
    cycles: list
    first: int
    end: int


def mean_current(time, current, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise SimulationError("too few samples in the averaging window")
    return -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def checker_workload():
    """Write then read words 0 to 4 on the checkerboard, and word 5 past the window.

    Neighbouring words hold opposite data, so D, Q and A0 toggle in every
    pair, and every write flips its cells from the inverse power-up state.
    The first pair wakes the clamps from standby, a charge the datasheet
    gives on its own, so the window starts at the second.
    """
    cycles = [Cycle("standby")]
    for word in range(6):
        cycles += [Cycle("write", word, macro.checker(word)), Cycle("read", word)]
    return Workload(cycles, first=3, end=11)


def toggle_workload():
    """Word 15 written between reads of words 0 and 1.

    The address moves by four bits from word 15 to word 0 and back and by
    three to word 1, 3.5 bits an access on average. D alternates between
    writes, so every write flips D_R and all 16 cells of word 15, and the
    reads alternate between complementary words, so every read flips all
    16 Q. Words 0 and 1 are written after two standby cycles, and the
    window holds the four pairs after the first read.
    """
    cycles = [Cycle("standby"), Cycle("standby"),
              Cycle("write", 0, macro.checker(0)), Cycle("write", 1, macro.checker(1))]
    for pair in range(6):
        data = 0xAAAA if pair % 2 == 0 else 0x5555
        cycles += [Cycle("write", 15, data), Cycle("read", pair % 2)]
    return Workload(cycles, first=6, end=14)


WORKLOADS = {"checker": checker_workload, "toggle": toggle_workload}


def worst_workload(means):
    """The workload with the larger mean current, and that mean."""
    if not means:
        raise SimulationError("no workload was run")
    name = max(means, key=means.get)
    return name, means[name]


def active(session):
    code, _ = macro.trim(session)
    means = {}
    for name, make in WORKLOADS.items():
        workload = make()
        time, vectors = macro.run(session, f"power_{name}", workload.cycles, code)
        expected = expected_words(workload.cycles, macro.power_up())
        errors, _ = macro.score_reads(time, vectors, workload.cycles, expected, session.vdd)
        if errors:
            raise SimulationError(f"{errors} bits read wrong in the {name} workload")
        start, stop = macro.rise(workload.first), macro.rise(workload.end)
        means[name] = mean_current(time, vectors["i(vdd)"], start, stop)
        figure(f"supply_{name}_ua", means[name] * 1e6)
        if name == "checker":
            figure("wake_pair_ua", mean_current(time, vectors["i(vdd)"], macro.rise(1), start) * 1e6)
    _, worst = worst_workload(means)
    figure("code", code)
    figure("supply_ua", worst * 1e6)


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


def phase_means(time, current, workload):
    """Mean current over the read cycles and over the write cycles of the window.

    A cycle runs from its rising clock edge to the next one.
    """
    means = {}
    for op in ("read", "write"):
        spans = [(macro.rise(index), macro.rise(index) + macro.CYCLE)
                 for index, cycle in enumerate(workload.cycles)
                 if cycle.op == op and workload.first <= index < workload.end]
        if not spans:
            raise SimulationError(f"no {op} cycle to average over")
        charge = sum(mean_current(time, current, start, stop) * (stop - start) for start, stop in spans)
        means[op] = charge / sum(stop - start for start, stop in spans)
    return means


def breakdown_run(session, name, workload, code):
    """One workload with one supply source for each block type."""
    vdd = session.vdd
    stop = macro.rise(len(workload.cycles) - 1) + macro.CYCLE - 0.5e-9
    text, saved = macro.deck(workload.cycles, vdd, stop, code=code, flat=macro.flat_core(session))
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
    results = session.run(f"breakdown_{name}", text, include=[split_path])
    if results.get("done") != 1:
        raise SimulationError(f"breakdown_{name} did not finish")
    time, vectors = macro.waves(session, saved + probes)
    total = {"read": 0.0, "write": 0.0}
    for block in blocks:
        for op, value in phase_means(time, vectors[f"i(vdd_{block})"], workload).items():
            figure(f"{name}_{block}_{op}_ua", value * 1e6)
            total[op] += value
    for op in ("read", "write"):
        figure(f"{name}_total_{op}_ua", total[op] * 1e6)
        figure(f"{name}_{op}_energy_pj", total[op] * vdd * macro.CYCLE * 1e12)


def breakdown(session):
    code, _ = macro.trim(session)
    figure("code", code)
    for name, make in WORKLOADS.items():
        breakdown_run(session, name, make(), code)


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
