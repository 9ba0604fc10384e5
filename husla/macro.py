# ----------------------------------------------------------------------------
# macro.py  whole-macro transient decks and their readout
# ----------------------------------------------------------------------------
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from husla import cells
from husla import trim as production_trim
from husla.ngspice import SimulationError

CYCLE      = 20e-9
FIRST_EDGE = 10e-9
EDGE       = 100e-12
SETTLE     = 5e-9
# Left to its default of a fiftieth of the run, the step grew to 4.6 ns in
# the quiet half cycles, and runs stopped with "timestep too small" at IREF.
# At 1 ns one ff_hot sample still stopped as SAE rose, or with a shunt on
# every node flipped three unselected cells in a single step.
MAX_STEP   = 0.2e-9
PIN_R      = 500
WORDS      = 16
BITS       = 16
INCLUDES   = ["cells/husla_macro.spice"]
TRIM_TEMP  = 27
TRIM_VDD   = 1.2

# reference source and tester meter, as the pins table states them
IREF_UA      = 4.0
IREF_OHM     = "10meg"
IREF_CAP     = "0.2p"
METER_OHM    = "1g"
METER_LEAK   = "1n"
VREP_PIN_CAP = "2p"
STANDBY_DROP = 0.05   # V, standby drift of VCL below VDD
SOLVER       = ".option klu reltol=1e-3"

CHECKER = 0x5555


@dataclass
class Cycle:
    """One clock cycle. CS_LOW_PHASE moves CS to that level in the cycle's low phase."""
    op: str = "standby"
    address: int = 0
    data: int = 0
    cs_low_phase: int | None = None


# CS moved in a low phase, after the falling edge that samples it
LOW_PHASE_DELAY = 3e-9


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


def core_is_flat(netlist_text):
    """True when husla_core in the netlist is an extraction, not the schematic."""
    body = cells.subcircuit(netlist_text, "husla_core")
    return not any(line.split()[-1].lower() == "husla_array" for line in body[1:] if line.split())


# nets labelled in the drawn core's top cell
LABELS = {"vcl", "vclr", "dwl"} | {f"wl{row}" for row in range(WORDS)}


class CoreNets:
    """Names of the core's inner nets, as the bench netlist gives them.

    The schematic keeps the hierarchy (xrep.vclr). The extraction is flat:
    where its nets were matched to the schematic, x1/n is written x1_n
    (xrep_vclr), and where they were not, only the nets labelled in the
    core's top cell keep a name (vclr). A net found under neither name is
    an error, because ngspice would only warn and start it undecided.
    """

    def __init__(self, netlist_text):
        body = cells.subcircuit(netlist_text, "husla_core")
        self.flat = core_is_flat(netlist_text)
        self.nets = {token.lower() for line in body[1:] for token in line.split()[1:] if "=" not in token}

    def __bool__(self):
        return self.flat

    def name(self, path):
        if not self.flat:
            return path
        matched = path.replace(".", "_")
        if matched.lower() in self.nets:
            return matched
        label = path.rsplit(".", 1)[-1]
        if label.lower() in LABELS and label.lower() in self.nets:
            return label
        raise SimulationError(f"net {path} is not in the extracted core")


def core_net(path, flat, prefix="xmacro.xcore"):
    """Probe name of a net inside the core, for example 'xarray.xr0c3.q'.

    FLAT is a CoreNets of the bench netlist, or a plain flag for the
    extraction's matched names.
    """
    if isinstance(flat, CoreNets):
        return f"{prefix}.{flat.name(path)}"
    return f"{prefix}." + (path.replace(".", "_") if flat else path)


def rise(index):
    return FIRST_EDGE + index * CYCLE


def _pwl(changes, vdd):
    """PWL text from (time, level) steps, with EDGE ramps."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        if level != points[-1][1]:
            points.append((time, points[-1][1]))
            points.append((time + EDGE, level))
    return "PWL(" + " ".join(f"{time:.12g} {level * vdd:.4g}" for time, level in points) + ")"


def _pins(cycles, clock_high_from=None):
    """Logic level changes of every input pin for a cycle list."""
    pins = {name: [] for name in ["cs", "we"] + [f"a{bit}" for bit in range(4)]
            + [f"d{bit}" for bit in range(BITS)]}
    for index, cycle in enumerate(cycles):
        time = 0.0 if index == 0 else rise(index - 1) + SETTLE
        pins["cs"].append((time, int(cycle.op != "standby")))
        if cycle.cs_low_phase is not None:
            pins["cs"].append((rise(index) + CYCLE / 2 + LOW_PHASE_DELAY, cycle.cs_low_phase))
        pins["we"].append((time, int(cycle.op == "write")))
        for bit in range(4):
            pins[f"a{bit}"].append((time, (cycle.address >> bit) & 1))
        for bit in range(BITS):
            pins[f"d{bit}"].append((time, (cycle.data >> bit) & 1))
    pins["cs"].sort(key=lambda change: change[0])
    clock = [(0.0, 0)]
    for index in range(len(cycles)):
        clock.append((rise(index), 1))
        if clock_high_from is None or index < clock_high_from:
            clock.append((rise(index) + CYCLE / 2, 0))
    pins["clk"] = clock
    return pins


def _bench(vdd, flat, preload, sources):
    """Supplies, reference, pin sources, the macro, its loads and the start state.

    SOURCES maps each input pin to the text of its source. Every pin is
    driven through PIN_R. The start state is a list of (node, volts): every
    cell and every output latch decided, the mode registers cleared.
    """
    # KLU rather than Sparse 1.3 for the 1.8k-device matrix: a 40 ns trim
    # run at tt took 95 s of CPU instead of 236 s, with the dummy wordline
    # within 0.2 mV of the Sparse run. reltol 1e-3 gave the same eight trim
    # readings to 0.01 mV as 1e-4 in 99 s against 119 s.
    lines = [SOLVER,
             "VDD vdd 0 {vdd}", "VSS vss 0 0", "VIO vio 0 {vdd}",
             f"IREF vio iref {IREF_UA}u", f"RIREF vio iref {IREF_OHM}", f"CIREF iref 0 {IREF_CAP}"]
    for name, source in sources.items():
        lines.append(f"V{name} {name}s 0 {source}")
        lines.append(f"R{name} {name}s {name} {PIN_R}")
    address = " ".join(f"a{bit}" for bit in range(4))
    data = " ".join(f"d{bit}" for bit in range(BITS))
    output = " ".join(f"q{bit}" for bit in range(BITS))
    lines.append(f"XMACRO clk cs we {address} {data} {output} trim0 trim1 trim2 iref vrep vdd vss husla_macro")

    # VREP pin: tester load and meter, leakage drawn out of the pin
    lines += [f"CVREP vrep 0 {VREP_PIN_CAP}", f"RMETER vrep 0 {METER_OHM}", f"IMETER vrep 0 {METER_LEAK}"]
    for bit in range(BITS):
        lines.append(f"XLOAD{bit} qload{bit} q{bit} vio 0 sg13g2_inv_1")
        lines.append(f"CQ{bit} q{bit} 0 10f")

    state = []
    for address_value, word in power_up(preload).items():
        for bit in range(BITS):
            level = vdd if (word >> bit) & 1 else 0.0
            state.append((core_net(f"xarray.xr{address_value}c{bit}.q", flat), level))
            state.append((core_net(f"xarray.xr{address_value}c{bit}.qb", flat), vdd - level))
    # The output latches start low too. Left free, the operating point put
    # most of them balanced near 0.59 V, drawing about 20 uA each until the
    # first clock.
    for bit in range(BITS):
        state += [(f"q{bit}", 0.0), (f"xmacro.xsa{bit}.qb", vdd)]
    return lines, state


def _settings(state):
    return " ".join(f"v({node})={volts:.4g}" for node, volts in state)


def deck(cycles, vdd, stop, code=0, preload=None, probes=(), held=None, vrep_start=None,
         flat=False, free_clamp=False):
    """Whole-macro transient: pins driven through PIN_R, Q loaded with one gate and 10 fF.

    HELD holds CLK high from that cycle on. FREE_CLAMP leaves the clamp
    nodes to the operating point instead of setting them.
    """
    pins = _pins(cycles, held)
    for bit in range(3):
        pins[f"trim{bit}"] = [(0.0, (code >> bit) & 1)]
    lines, state = _bench(vdd, flat, preload, {name: _pwl(changes, vdd) for name, changes in pins.items()})

    # standby operating point: the mode registers start cleared
    # A long standby with CLK running leaves CS and the read mode sampled
    # low. Left to the operating point, the CS register came up set at
    # ff_hot, and the first clock edge wrote D_R into word 0 with CS low.
    control = "xmacro.xctrl"
    for register in ("xfcs", "xfread"):
        state += [(f"{control}.{register}.{node}", level)
                  for node, level in (("net4", 0.0), ("net6", vdd), ("net5", 0.0), ("net2", vdd))]
    # The address latches are closed in standby and hold word 0, the
    # address that the pins give in the first cycle.
    for bit in range(4):
        state += [(f"{control}.ax{bit}", 0.0), (f"{control}.ax{bit}_n", vdd)]
    # VCL and the replica's clamp node float in standby, held only by
    # leakage. At ss and -40 C no stepping method found them, with the gate
    # pass's well on the gate line not even through a hint, so both start
    # set at their standby drift just below VDD, the worst case of a long
    # standby for the first read.
    # A deck that measures leakage leaves them free, hinted only, so that
    # their drift draws no current of its own.
    drift = vdd - STANDBY_DROP
    clamp_nodes = [(core_net("vcl", flat), drift), (core_net("xrep.vclr", flat), drift)]
    if free_clamp:
        lines.append(".nodeset v(xmacro.rde)=0 v(iref)=0.6 " + _settings(clamp_nodes))
    else:
        state += clamp_nodes
        lines.append(".nodeset v(xmacro.rde)=0 v(iref)=0.6")
    if vrep_start is not None:
        state.append(("vrep", vrep_start))
    lines.append(".ic " + _settings(state))

    saved = ["v(clk)", "i(vdd)"] + [f"v(q{bit})" for bit in range(BITS)] + list(probes)
    lines += [".control", "set wr_singlescale",
              "save " + " ".join(saved),
              f"tran 0.5n {stop:.4g} 0 {MAX_STEP:.3g}",
              "wrdata macro_wave.txt " + " ".join(saved),
              'echo "@@ done = 1"', ".endc"]
    return "\n".join(lines), saved


# The VREP pin settles through the 0.5 Mohm isolation resistor into its
# 2 pF load, a time constant of about 1 us, so each code is held 6 us and
# read at its end, within 0.1 mV of its settled level for a 22 mV step.
HELD_SLOT = 6e-6
HELD_SINGLE = 50e-9
HELD_MAX_STEP = 0.5e-6


def held_slot(codes):
    """One code alone starts settled, so its slot only lets the set nodes go."""
    return HELD_SLOT if len(codes) > 1 else HELD_SINGLE


def held_read_deck(vdd, flat, codes, preload=None, probes=()):
    """A read held open: CLK high, CS high, WE low, word 0, one slot a code.

    RDE, WLEN and RD stay up, so the selected wordline and the replica's
    dummy wordline sit at their settled levels. The run starts from the
    operating point of the held read itself, with the registers, cells and
    output latches set to that state, so the VREP pin and its meter start
    settled on the first code. The TRIM pins then step to each further code
    at the start of its slot.
    """
    high, low = f"DC {vdd:.4g}", "DC 0"
    sources = {"clk": high, "cs": high, "we": low}
    sources.update({f"a{bit}": low for bit in range(4)})
    sources.update({f"d{bit}": low for bit in range(BITS)})
    for bit in range(3):
        steps = [(index * held_slot(codes), (code >> bit) & 1) for index, code in enumerate(codes)]
        sources[f"trim{bit}"] = _pwl(steps, vdd)
    lines, state = _bench(vdd, flat, preload, sources)

    # The falling-edge registers hold CS and the read mode from the last
    # falling edge, and the address latches hold word 0.
    control = "xmacro.xctrl"
    for register in ("xfcs", "xfread"):
        state += [(f"{control}.{register}.net5", vdd), (f"{control}.{register}.net2", 0.0)]
    for bit in range(4):
        state += [(f"{control}.ax{bit}", 0.0), (f"{control}.ax{bit}_n", vdd)]
    lines.append(".ic " + _settings(state))

    saved = ["v(vrep)", "v(xmacro.rde)", "v(xmacro.wlen)"] + list(probes)
    stop = len(codes) * held_slot(codes)
    lines += [".control", "set wr_singlescale", "save " + " ".join(saved),
              f"tran 0.5n {stop:.4g} 0 {min(HELD_MAX_STEP, stop / 10):.3g}",
              "wrdata held_read.txt " + " ".join(saved),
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


def flat_core(session):
    return CoreNets(session.netlist.read_text())


def operating_point(path):
    """Node voltages of an ASCII operating-point raw file, device nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[values_at:values_at + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path} is garbled") from error
    if len(values) != count:
        raise SimulationError(f"{path} holds {len(values)} values for {count} variables")
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name}


def warm_start(session, name, text, vdd):
    """Nodesets for TEXT from its own operating point at 27 C.

    At -40 C the standby operating point of the nominal macro failed in
    every stepping method for some trim codes, while at 27 C it converged
    in seconds. Started from the 27 C voltages it converged at -40 C too.
    """
    body = text[:text.index(".control")] + f".control\nop\nset filetype=ascii\nwrite {name}.raw\n.endc"
    session.run(name, body, temp=TRIM_TEMP, vdd=vdd, include=INCLUDES)
    voltages = operating_point(session.folder / f"{name}.raw")
    pairs = [f"v({node})={volts:.5g}" for node, volts in voltages.items()]
    return "\n".join(".nodeset " + " ".join(pairs[index:index + 50]) for index in range(0, len(pairs), 50))


def run(session, name, cycles, code, preload=None, probes=(), temp=None, vdd=None,
        stop=None, held=None, vrep_start=None, warm=False):
    """A whole-macro run. WARM starts it from its own operating point at 27 C."""
    supply = session.vdd if vdd is None else vdd
    if stop is None:
        stop = rise(len(cycles) - 1) + CYCLE - 0.5e-9
    text, saved = deck(cycles, supply, stop, code=code, preload=preload, probes=probes,
                       held=held, vrep_start=vrep_start, flat=flat_core(session))
    if warm:
        hint = next(line for line in text.splitlines() if line.startswith(".nodeset"))
        text = text.replace(hint, warm_start(session, f"{name}_warm", text, supply))
    results = run_deck(session, name, text, temp, vdd)
    if results.get("done") != 1:
        raise SimulationError(f"{name} did not finish")
    return waves(session, saved)


def run_deck(session, name, text, temp, vdd):
    """One macro deck, run again with a node shunt if it stops on its step.

    A run that stops with "timestep too small" is run again with a 1 Tohm
    shunt on every node. Neither setting finished every deck alone
    (failures 29, 39 and 50), and the first log is kept.
    """
    try:
        return session.run(name, text, temp=temp, vdd=vdd, include=INCLUDES)
    except SimulationError:
        log = session.folder / f"{name}.log"
        if not log.is_file() or "Timestep too small" not in log.read_text():
            raise
        if SOLVER not in text:
            raise
        shunted = text.replace(SOLVER, SOLVER + " rshunt=1e12", 1)
        return session.run(f"{name}_shunt", shunted, temp=temp, vdd=vdd, include=INCLUDES)


def slot_levels(time, columns, codes, slot, start=0.0):
    """Each column's value at the end of each code's slot, by code.

    COLUMNS maps names to samples on TIME. The slot of the i-th code ends
    at START + (i + 1) SLOT.
    """
    levels = {}
    for index, code in enumerate(codes):
        end = start + (index + 1) * slot
        if len(time) < 2 or time[-1] < end * (1 - 1e-6):
            raise SimulationError(f"the run stopped before the slot of code {code} ended")
        levels[code] = {name: value_at(time, values, end) for name, values in columns.items()}
    return levels


def held_read(session, name, codes=range(8), preload=None, probes=(), temp=None, vdd=None):
    """Settled levels of the held read, a dict of saved names for each code."""
    supply = session.vdd if vdd is None else vdd
    codes = list(codes)
    text, saved = held_read_deck(supply, flat_core(session), codes, preload=preload, probes=probes)
    results = run_deck(session, name, text, temp, vdd)
    if results.get("done") != 1:
        raise SimulationError(f"{name} did not finish")
    data = session.table("held_read.txt")
    if data.shape[1] != len(saved) + 1:
        raise SimulationError(f"held read table has {data.shape[1]} columns, expected {len(saved) + 1}")
    columns = {signal: data[:, index + 1] for index, signal in enumerate(saved)}
    points = slot_levels(data[:, 0], columns, codes, held_slot(codes))
    for code, point in points.items():
        if min(point["v(xmacro.rde)"], point["v(xmacro.wlen)"]) < 0.9 * supply:
            raise SimulationError(f"{name} lost its read state at code {code} (RDE or WLEN low)")
    return points


def trim(session, preload=None, probes=()):
    """Production trim on the whole macro at 27 C and 1.2 V.

    CS is high and WE low and CLK is stopped high in a read, so RDE, WLEN
    and the dummy wordline stay up. VREP is read through the tester's meter
    at the end of each code's slot, once settled.
    """
    points = held_read(session, "trim_macro", preload=preload, probes=probes, temp=TRIM_TEMP,
                       vdd=TRIM_VDD)
    text = "".join(f"{code} {point['v(vrep)']:.6f}\n" for code, point in points.items())
    (Path(session.folder) / "trim_readings.txt").write_text(text)
    try:
        code, _ = production_trim.pick(production_trim.parse(text))
    except production_trim.TrimError as error:
        raise SimulationError(f"production trim failed: {error}") from error
    return code, points
