#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# march.py  whole-macro checkerboard runs after production trim
# ----------------------------------------------------------------------------
import sys

import numpy as np

from husla import macro
from husla.macro import Cycle
from husla.ngspice import Session, SimulationError, figure

ROWS = (0, 15)


def all_words(inverse):
    """Every word written and read back. Each cell starts in the other state, so every write flips it."""
    preload = {word: macro.checker(word, not inverse) for word in range(macro.WORDS)}
    cycles = [Cycle("standby")]
    cycles += [Cycle("write", word, macro.checker(word, inverse)) for word in range(macro.WORDS)]
    cycles += [Cycle("read", word) for word in range(macro.WORDS)]
    return cycles, preload


def end_rows():
    """Rows 0 and 15 in both polarities, the first read straight out of standby.

    The rows start holding the inverse pattern, so the first two reads check
    a state that no write of this run made. CS rises in the low phase of
    the first standby cycle, too late for the second, which must stay a
    standby cycle, and it drops in the low phase of a read that is followed
    by another read, which must still run.
    """
    preload = {row: macro.checker(row, inverse=True) for row in ROWS}
    cycles = [Cycle("standby", cs_low_phase=1), Cycle("standby"), Cycle("read", 0), Cycle("read", 15)]
    cycles += [Cycle("write", row, macro.checker(row)) for row in ROWS]
    cycles += [Cycle("read", 15, cs_low_phase=0), Cycle("read", 0)]
    cycles += [Cycle("write", row, macro.checker(row, inverse=True)) for row in ROWS]
    cycles += [Cycle("read", 0), Cycle("read", 15)]
    return cycles, preload


def late_standby_cycles(cycles):
    """Standby cycles entered with CS already high, after a low-phase rise."""
    return [index for index in range(1, len(cycles))
            if cycles[index].op == "standby" and cycles[index - 1].cs_low_phase == 1]


def held_output_errors(time, vectors, cycles, vdd):
    """Q bits that moved through a standby cycle, from its rising edge to the next one."""
    errors = 0
    for index in late_standby_cycles(cycles):
        start, stop = macro.rise(index) - 1e-9, macro.rise(index + 1)
        window = (time >= start) & (time <= stop)
        if window.sum() < 3:
            raise SimulationError(f"too few samples in standby cycle {index}")
        for bit in range(macro.BITS):
            signal = vectors[f"v(q{bit})"][window]
            if np.ptp(signal) > vdd / 2:
                errors += 1
    return errors


def final_words(cycles, preload):
    """Every word's content at the end of the run."""
    memory = macro.power_up(preload)
    for cycle in cycles:
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
    return memory


def cell_errors(time, vectors, names, memory, vdd):
    """Cells whose node Q does not hold the expected bit at the end of the run."""
    errors = 0
    for word, value in memory.items():
        for bit in range(macro.BITS):
            level = vectors[names[f"cell{word}_{bit}"]][-1]
            if (level > vdd / 2) != bool((value >> bit) & 1):
                errors += 1
    return errors


def boosts(time, vectors, cycles, vdd):
    """Wake-up boosts where the clamp was stale, and misfires anywhere else.

    The clamp is stale from a standby cycle until the next read. A boost
    belongs to the access whose RDE edge it follows, so each access is
    searched from the falling edge before it to its own falling edge. A
    boost is due only before a read with the clamp stale.
    """
    misfires, wakeups, stale = 0, 0, True
    for index, cycle in enumerate(cycles):
        if cycle.op == "standby":
            stale = True
            continue
        start = macro.rise(index) - macro.CYCLE / 2
        window = (time >= start) & (time <= start + macro.CYCLE)
        if window.sum() < 3:
            raise SimulationError(f"too few BST samples before cycle {index}")
        if np.max(vectors["v(xmacro.bst)"][window]) > vdd / 2:
            if cycle.op == "read" and stale:
                wakeups += 1
            else:
                misfires += 1
        if cycle.op == "read":
            stale = False
    return misfires, wakeups


def expected_words(cycles, preload):
    memory = dict(preload or {})
    expected = {}
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
        elif cycle.op == "read":
            if cycle.address not in memory:
                raise SimulationError(f"read of word {cycle.address} before any write")
            expected[index] = memory[cycle.address]
    return expected


def sense_times(time, vectors, cycles, vdd):
    """SAE rise of every read cycle, by cycle index."""
    times = {}
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        edge = macro.rise(index)
        sense = macro.crossing(time, vectors["v(xmacro.sae)"], vdd / 2, edge, edge + macro.CYCLE / 2,
                               rising=True)
        if sense is None:
            raise SimulationError(f"SAE never rose in cycle {index}")
        times[index] = sense
    return times


def replica_error(time, vectors, cycles, names, vdd):
    """Largest gap between the dummy and the selected wordline at SAE."""
    worst = 0.0
    for index, sense in sense_times(time, vectors, cycles, vdd).items():
        wordline = vectors[names[f"wl{cycles[index].address}"]]
        gap = abs(macro.value_at(time, vectors[names["xrep.dwl"]], sense)
                  - macro.value_at(time, wordline, sense))
        worst = max(worst, gap)
    return worst


def smallest_split(time, vectors, cycles, vdd):
    """Smallest |BL - BLB| at SAE over every bit read."""
    splits = []
    for sense in sense_times(time, vectors, cycles, vdd).values():
        for bit in range(macro.BITS):
            splits.append(abs(macro.value_at(time, vectors[f"v(xmacro.bl{bit})"], sense)
                              - macro.value_at(time, vectors[f"v(xmacro.blb{bit})"], sense)))
    if not splits:
        raise SimulationError("no read to take a bitline split from")
    return min(splits)


def wordline_overshoot(time, vectors, cycles, names, vdd):
    """Largest rise of the read wordline above its settled level, over each read cycle.

    The settled level is the wordline 0.3 ns before the falling clock edge.
    The excursion is searched from the rising edge to the next one.
    """
    worst = None
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        edge = macro.rise(index)
        wordline = vectors[names[f"wl{cycle.address}"]]
        settled = macro.value_at(time, wordline, edge + macro.CYCLE / 2 - 0.3e-9)
        if settled < 0.3 * vdd:
            raise SimulationError(f"read wordline of cycle {index} was not up before the falling edge")
        window = (time >= edge) & (time <= edge + macro.CYCLE)
        excursion = float(np.max(wordline[window])) - settled
        worst = excursion if worst is None else max(worst, excursion)
    if worst is None:
        raise SimulationError("no read cycle to take a wordline excursion from")
    return worst


def precharge_gap(time, vectors, cycles, names, vdd):
    """Smallest time from the selected wordline below 0.1 V to PRE_N at half supply.

    Taken in every read and write cycle after the falling clock edge. A
    negative gap means the precharge turned on before the wordline was off.
    """
    worst = None
    for index, cycle in enumerate(cycles):
        if cycle.op not in ("read", "write"):
            continue
        fall = macro.rise(index) + macro.CYCLE / 2
        wordline = vectors[names[f"wl{cycle.address}"]]
        off = macro.crossing(time, wordline, 0.1, fall - 1e-9, fall + macro.CYCLE / 2, rising=False)
        precharge = macro.crossing(time, vectors["v(xmacro.pre_n)"], vdd / 2, fall - 1e-9,
                                   fall + macro.CYCLE / 2, rising=False)
        if off is None or precharge is None:
            raise SimulationError(f"wordline or PRE_N did not fall after cycle {index}")
        gap = precharge - off
        worst = gap if worst is None else min(worst, gap)
    if worst is None:
        raise SimulationError("no access cycle to take a precharge gap from")
    return worst


def main(pattern):
    session = Session()
    if pattern == "full":
        cycles, preload = all_words(inverse=False)
    elif pattern == "inverse":
        cycles, preload = all_words(inverse=True)
    elif pattern == "rows":
        cycles, preload = end_rows()
    else:
        raise SimulationError(f"unknown pattern {pattern}")

    code, _ = macro.trim(session, preload=preload)
    flat = macro.flat_core(session)
    words = sorted({cycle.address for cycle in cycles if cycle.op in ("read", "write")})
    names = {f"wl{word}": f"v({macro.core_net(f'wl{word}', flat)})" for word in words}
    names["xrep.dwl"] = f"v({macro.core_net('xrep.dwl', flat)})"
    if pattern == "rows":
        for word in range(macro.WORDS):
            for bit in range(macro.BITS):
                names[f"cell{word}_{bit}"] = f"v({macro.core_net(f'xarray.xr{word}c{bit}.q', flat)})"
    probes = ["v(xmacro.sae)", "v(xmacro.pre_n)", "v(xmacro.bst)"] + sorted(set(names.values()))
    probes += [f"v(xmacro.{side}{bit})" for bit in range(macro.BITS) for side in ("bl", "blb")]
    time, vectors = macro.run(session, f"march_{pattern}", cycles, code, preload=preload, probes=probes)

    errors, access = macro.score_reads(time, vectors, cycles, expected_words(cycles, preload),
                                       session.vdd)
    if not access:
        raise SimulationError("no read moved Q, so no access time was taken")
    figure("code", code)
    figure("bit_errors", errors)
    figure("access_ns", max(access) * 1e9)
    figure("replica_error_mv", replica_error(time, vectors, cycles, names, session.vdd) * 1e3)
    figure("split_mv", smallest_split(time, vectors, cycles, session.vdd) * 1e3)
    figure("wl_overshoot_mv", wordline_overshoot(time, vectors, cycles, names, session.vdd) * 1e3)
    figure("precharge_gap_ps", precharge_gap(time, vectors, cycles, names, session.vdd) * 1e12)
    misfires, wakeups = boosts(time, vectors, cycles, session.vdd)
    figure("boost_misfires", misfires)
    figure("boost_wakeups", wakeups)
    if pattern == "rows":
        held = held_output_errors(time, vectors, cycles, session.vdd)
        cells = cell_errors(time, vectors, names, final_words(cycles, preload), session.vdd)
        figure("mode_change_errors", held + cells)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except SimulationError as error:
        print(f"march: {error}", file=sys.stderr)
        sys.exit(1)
