# ----------------------------------------------------------------------------
# macro.py  whole-macro transient decks and their readout
# ----------------------------------------------------------------------------
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from husla import trim as production_trim
from husla.ngspice import SimulationError

CYCLE      = 20e-9
FIRST_EDGE = 10e-9
EDGE       = 100e-12
SETTLE     = 5e-9
PIN_R      = 500
WORDS      = 16
BITS       = 16
INCLUDES   = ["cells/husla_array.spice", "cells/husla_replica.spice", "cells/husla_macro.spice"]
TRIM_TEMP  = 27
TRIM_VDD   = 1.2
TRIM_SLOT  = 10e-9    # the dummy wordline settles within 0.2 mV of a code step in 9 ns

CHECKER = 0x5555


@dataclass
class Cycle:
    op: str = "standby"
    address: int = 0
    data: int = 0


def checker(address, inverse=False):
    word = CHECKER if address % 2 == 0 else CHECKER ^ 0xFFFF
    return word ^ 0xFFFF if inverse else word


def power_up(preload=None):
    """Every word's state at the start of a run, PRELOAD over the inverse checkerboard.

    No cell may start undecided. The operating point can leave a symmetric
    cell balanced at VDD/2, where it draws its crowbar current (about 8 uA at
    tt) for the whole run, because a transient run has no noise to tip it.
    """
    memory = {word: checker(word, inverse=True) for word in range(WORDS)}
    memory.update(preload or {})
    return memory


def rise(index):
    return FIRST_EDGE + index * CYCLE


def _pwl(changes, vdd):
    """PWL text from (time, level) steps, with EDGE ramps."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        if level != points[-1][1]:
            points.append((time, points[-1][1]))
            points.append((time + EDGE, level))
    return "PWL(" + " ".join(f"{time:.4g} {level * vdd:.4g}" for time, level in points) + ")"


def _pins(cycles, clock_high_from=None):
    """Logic level changes of every input pin for a cycle list."""
    pins = {name: [] for name in ["cs", "we"] + [f"a{bit}" for bit in range(4)]
            + [f"d{bit}" for bit in range(BITS)]}
    for index, cycle in enumerate(cycles):
        time = 0.0 if index == 0 else rise(index - 1) + SETTLE
        pins["cs"].append((time, int(cycle.op != "standby")))
        pins["we"].append((time, int(cycle.op == "write")))
        for bit in range(4):
            pins[f"a{bit}"].append((time, (cycle.address >> bit) & 1))
        for bit in range(BITS):
            pins[f"d{bit}"].append((time, (cycle.data >> bit) & 1))
    clock = [(0.0, 0)]
    for index in range(len(cycles)):
        clock.append((rise(index), 1))
        if clock_high_from is None or index < clock_high_from:
            clock.append((rise(index) + CYCLE / 2, 0))
    pins["clk"] = clock
    return pins


def deck(cycles, vdd, stop, trim_steps=None, code=0, preload=None, probes=(), held=None,
         vrep_start=None):
    """Whole-macro deck: pins driven through PIN_R, Q loaded with one gate and 10 fF.

    HELD holds CLK high from that cycle on. TRIM_STEPS, when given, does too
    from its first cycle and steps the TRIM pins through the eight codes, one
    every TRIM_STEPS[1] seconds from TRIM_STEPS[2].
    """
    if trim_steps:
        held = trim_steps[0]
    pins = _pins(cycles, held)
    if trim_steps:
        start, slot = trim_steps[2], trim_steps[1]
        for bit in range(3):
            pins[f"trim{bit}"] = [(0.0, 0)] + [(start + code_index * slot, (code_index >> bit) & 1)
                                                for code_index in range(8)]
    else:
        for bit in range(3):
            pins[f"trim{bit}"] = [(0.0, (code >> bit) & 1)]

    # KLU rather than Sparse 1.3 for the 1.8k-device matrix: a 40 ns trim
    # run at tt took 95 s of CPU instead of 236 s, with the dummy wordline
    # within 0.2 mV of the Sparse run.
    lines = [".option klu",
             "VDD vdd 0 {vdd}", "VSS vss 0 0", "VIO vio 0 {vdd}",
             "IREF vio iref 4u", "CIREF iref 0 2p"]
    for name, changes in pins.items():
        lines.append(f"V{name} {name}s 0 {_pwl(changes, vdd)}")
        lines.append(f"R{name} {name}s {name} {PIN_R}")
    address = " ".join(f"a{bit}" for bit in range(4))
    data = " ".join(f"d{bit}" for bit in range(BITS))
    output = " ".join(f"q{bit}" for bit in range(BITS))
    lines.append(f"XMACRO clk cs we {address} {data} {output} trim0 trim1 trim2 iref vrep vdd vss husla_macro")
    lines.append("CVREP vrep 0 2p")
    for bit in range(BITS):
        lines.append(f"XLOAD{bit} qload{bit} q{bit} vio 0 sg13g2_inv_1")
        lines.append(f"CQ{bit} q{bit} 0 10f")

    # standby operating point: the mode registers start cleared
    # VCL and the replica's clamp node float in standby, held only by
    # leakage. At ss and -40 C every stepping method failed to find them,
    # so they are hinted at their standby drift level just below VDD.
    lines.append(f".nodeset v(xmacro.rde)=0 v(iref)=0.6 v(xmacro.vcl)={vdd - 0.05:.4g} "
                 f"v(xmacro.xrep.vclr)={vdd - 0.05:.4g}")
    settings = [f"v(vrep)={vrep_start:.4g}"] if vrep_start is not None else []
    for address_value, word in power_up(preload).items():
        for bit in range(BITS):
            level = vdd if (word >> bit) & 1 else 0.0
            cell = f"xmacro.xarray.xr{address_value}c{bit}"
            settings.append(f"v({cell}.q)={level:.3g} v({cell}.qb)={vdd - level:.3g}")
    # The output latches start low too. Left free, the operating point put
    # most of them balanced near 0.59 V, drawing about 20 uA each until the
    # first clock.
    for bit in range(BITS):
        settings.append(f"v(q{bit})=0 v(xmacro.xsa{bit}.qb)={vdd:.3g}")
    lines.append(".ic " + " ".join(settings))

    saved = ["v(clk)", "i(vdd)"] + [f"v(q{bit})" for bit in range(BITS)] + list(probes)
    lines += [".control", "set wr_singlescale",
              "save " + " ".join(saved),
              f"tran 0.5n {stop:.4g}",
              "wrdata macro_wave.txt " + " ".join(saved),
              'echo "@@ done = 1"', ".endc"]
    return "\n".join(lines), saved


def waves(session, saved):
    data = session.table("macro_wave.txt")
    if data.shape[1] != len(saved) + 1:
        raise SimulationError(f"waveform file has {data.shape[1]} columns, expected {len(saved) + 1}")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(saved)}


def crossing(time, signal, level, after, before, rising=None):
    """First time SIGNAL crosses LEVEL in (after, before), or None."""
    window = (time >= after) & (time <= before)
    t, v = time[window], signal[window]
    above = v > level
    for index in range(1, len(v)):
        if above[index] != above[index - 1]:
            if rising is None or above[index] == rising:
                fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
                return t[index - 1] + fraction * (t[index] - t[index - 1])
    return None


def value_at(time, signal, at):
    return float(np.interp(at, time, signal))


def score_reads(time, vectors, cycles, expected, vdd):
    """Bit errors and every clock-to-Q access of the read cycles.

    A bit is read at the end of its cycle. Its access is timed where Q had
    the other level at the clock edge.
    """
    errors, access = 0, []
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        edge = rise(index)
        clock = crossing(time, vectors["v(clk)"], vdd / 2, edge - 1e-9, edge + 1e-9, rising=True)
        if clock is None:
            raise SimulationError(f"no clock edge near {edge:.3g} s")
        word = expected[index]
        for bit in range(BITS):
            signal = vectors[f"v(q{bit})"]
            want = (word >> bit) & 1
            if (value_at(time, signal, edge + CYCLE - 1e-9) > vdd / 2) != bool(want):
                errors += 1
                continue
            if (value_at(time, signal, clock) > vdd / 2) != bool(want):
                moved = crossing(time, signal, vdd / 2, clock, edge + CYCLE, rising=bool(want))
                if moved is None:
                    raise SimulationError(f"Q{bit} settled without crossing in cycle {index}")
                access.append(moved - clock)
    return errors, access


def run(session, name, cycles, code, preload=None, probes=(), temp=None, vdd=None,
        trim_steps=None, stop=None, held=None, vrep_start=None):
    supply = session.vdd if vdd is None else vdd
    if stop is None:
        stop = rise(len(cycles) - 1) + CYCLE - 0.5e-9
    text, saved = deck(cycles, supply, stop, trim_steps=trim_steps, code=code,
                       preload=preload, probes=probes, held=held, vrep_start=vrep_start)
    results = session.run(name, text, temp=temp, vdd=vdd, include=INCLUDES)
    if results.get("done") != 1:
        raise SimulationError(f"{name} did not finish")
    return waves(session, saved)


def trim(session, preload=None, probe=None):
    """Production trim on the whole macro at 27 C and 1.2 V.

    CS is high and WE low, so RDE rises at the falling edge and CLK is then
    held high: a read held open, with WLEN and the dummy wordline up. The
    eight codes follow one every TRIM_SLOT. The reading is the dummy
    wordline behind the VREP resistor. The pin load starts at the target
    level, as a tester's pin does after its first readings. Charging it from
    0 V would take about 1.5 uA from the replica clamp for several us and
    read about 7 mV low.
    """
    cycles = [Cycle("standby"), Cycle("read", 0)]
    start = rise(1) + SETTLE
    stop = start + 8 * TRIM_SLOT
    probes = ["v(xmacro.xrep.dwl)"] + ([probe] if probe else [])
    time, vectors = run(session, "trim_macro", cycles, 0, preload=preload, probes=probes,
                        temp=TRIM_TEMP, vdd=TRIM_VDD, trim_steps=(1, TRIM_SLOT, start), stop=stop,
                        vrep_start=production_trim.TARGET)
    readings = {code: value_at(time, vectors["v(xmacro.xrep.dwl)"], start + (code + 1) * TRIM_SLOT - 1e-9)
                for code in range(8)}
    text = "".join(f"{code} {level:.6f}\n" for code, level in readings.items())
    (Path(session.folder) / "trim_readings.txt").write_text(text)
    try:
        code, _ = production_trim.pick(production_trim.parse(text))
    except production_trim.TrimError as error:
        raise SimulationError(f"production trim failed: {error}") from error
    return code, vectors
