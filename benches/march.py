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
    a state that no write of this run made.
    """
    preload = {row: macro.checker(row, inverse=True) for row in ROWS}
    cycles = [Cycle("standby"), Cycle("read", 0), Cycle("read", 15)]
    cycles += [Cycle("write", row, macro.checker(row)) for row in ROWS]
    cycles += [Cycle("read", 15), Cycle("read", 0)]
    cycles += [Cycle("write", row, macro.checker(row, inverse=True)) for row in ROWS]
    cycles += [Cycle("read", 0), Cycle("read", 15)]
    return cycles, preload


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
    probes = ["v(xmacro.sae)", "v(xmacro.pre_n)"] + sorted(set(names.values()))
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


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except SimulationError as error:
        print(f"march: {error}", file=sys.stderr)
        sys.exit(1)
