#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# march.py  whole-macro checkerboard runs after production trim
# ----------------------------------------------------------------------------
import sys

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


def replica_error(time, vectors, cycles, vdd):
    """Largest gap between the dummy and the selected wordline at SAE."""
    worst = 0.0
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        edge = macro.rise(index)
        sense = macro.crossing(time, vectors["v(xmacro.sae)"], vdd / 2, edge, edge + macro.CYCLE / 2,
                               rising=True)
        if sense is None:
            raise SimulationError(f"SAE never rose in cycle {index}")
        wordline = vectors[f"v(xmacro.wl{cycle.address})"]
        gap = abs(macro.value_at(time, vectors["v(xmacro.xrep.dwl)"], sense)
                  - macro.value_at(time, wordline, sense))
        worst = max(worst, gap)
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
    probes = ["v(xmacro.sae)", "v(xmacro.xrep.dwl)"]
    probes += sorted({f"v(xmacro.wl{cycle.address})" for cycle in cycles if cycle.op == "read"})
    time, vectors = macro.run(session, f"march_{pattern}", cycles, code, preload=preload, probes=probes)

    errors, access = macro.score_reads(time, vectors, cycles, expected_words(cycles, preload),
                                       session.vdd)
    if not access:
        raise SimulationError("no read moved Q, so no access time was taken")
    figure("code", code)
    figure("bit_errors", errors)
    figure("access_ns", max(access) * 1e9)
    figure("replica_error_mv", replica_error(time, vectors, cycles, session.vdd) * 1e3)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except SimulationError as error:
        print(f"march: {error}", file=sys.stderr)
        sys.exit(1)
