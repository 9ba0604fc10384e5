# ----------------------------------------------------------------------------
# cell_runs.py  clamp, bitcell and bitline runs for the model
# ----------------------------------------------------------------------------
import re

import numpy as np

from husla import cells, macro, model_runs, snm, wordline
from husla import write_margin as write_sweep
from husla.ngspice import SimulationError

MODELS       = ("sg13_lv_nmos", "sg13_lv_pmos")

IREF_STEPS   = (2e-6, 4e-6, 8e-6)   # A, bench reference for the clamp runs
READ_STEP    = 0.01                 # V, wordline sweep of the read current
SNM_FRACTION = (0.55, 0.65, 0.75, 0.85)  # of VDD, wordline levels of the butterflies
SNM_STEP     = 0.002                # V
BITLINE_DRAW = 20e-6                # A, drawn from BL0 to time its fall
BITLINE_FALL = (0.05, 0.25)         # V below VDD, the timed part of the fall
PRECHARGE_END = 1e-9                # s, PRE_N rises


# ============================================================================
# netlist text
# ============================================================================

def devices(lines):
    """(name, model, gate, width, length) of every kit MOS in subcircuit LINES."""
    found = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) > 5 and fields[5].lower() in MODELS:
            values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            if "w" not in values or "l" not in values:
                raise SimulationError(f"device {fields[0]} has no w or l")
            found.append((fields[0], fields[5].lower(), fields[2],
                          model_runs.spice_number(values["w"]), model_runs.spice_number(values["l"])))
    if not found:
        raise SimulationError("subcircuit holds no kit MOS")
    return found


def shift_gates(text, name, shifted):
    """Subcircuit TEXT renamed SHIFTED, every gate behind a source of its own.

    Parameter sh_<device> moves that device's threshold up by its value in
    volts: the NMOS gate is lowered and the PMOS gate raised by it. The
    sources are in the measurement deck only.
    """
    lines = text.splitlines()
    header = lines[0].split()
    if header[0].lower() != ".subckt" or header[1].lower() != name.lower():
        raise SimulationError(f"expected subcircuit {name}")
    out = [" ".join([header[0], shifted] + header[2:])]
    params = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) > 5 and fields[5].lower() in MODELS:
            device = fields[0].lower()
            sign = -1 if fields[5].lower() == "sg13_lv_nmos" else 1
            node = f"g_{device}"
            out.append(f"VSH{device} {node} {fields[2]} {{{sign}*sh_{device}}}")
            fields[2] = node
            params.append(f"sh_{device}")
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".ends":
            line = f".ends {shifted}"
        out.append(line)
    return ".param " + " ".join(f"{param}=0" for param in params) + "\n" + "\n".join(out), params


def device_sigmas(device_list, coefficients):
    """Threshold sigma in volts of every device, Pelgrom's law on its W and L."""
    return {name.lower(): model_runs.threshold_sigma(coefficients[model], width * 1e6, length * 1e6)
            for name, model, _, width, length in device_list}


def clamp_widths(netlist_text):
    """Clamp width of each TRIM code: the always-on segment and those the code adds."""
    lines = cells.subcircuit(netlist_text, "husla_clamp")
    segments = {}
    for name, model, gate, width, length in devices(lines):
        match = re.fullmatch(r"xmc(\d)", name.lower())
        if match and model == "sg13_lv_pmos":
            segments[int(match.group(1))] = (width, length)
    if sorted(segments) != list(range(8)):
        raise SimulationError("clamp segments XMC0 to XMC7 are not all there")
    lengths = {length for _, length in segments.values()}
    if len(lengths) != 1:
        raise SimulationError("clamp segments differ in length")
    widths = np.cumsum([segments[index][0] for index in range(8)])
    return [float(width) for width in widths], lengths.pop()


# ============================================================================
# clamp
# ============================================================================

# the read wordline circuit, the main clamp on a supply of its own
CLAMP_DECK = (wordline.SOURCES.replace(".param b0=0 b1=0 b2=0", ".param b0=0 b1=0 b2=0 reference=4e-6")
              .replace("IREF vdd  iref 4u", "IREF vdd  iref {reference}\nVDDC vddc 0 {vdd}")
              + wordline.CIRCUIT.replace("iref vdd vss husla_clamp", "iref vddc vss husla_clamp")
              + "XCELL vdd vdd wl vdd vss husla_bitcell\n")


def clamp_points(session, vdd=None):
    """|VGS| and current of the clamp at every code and three references."""
    supply = session.vdd if vdd is None else vdd
    if "{reference}" not in CLAMP_DECK or "vddc vss husla_clamp" not in CLAMP_DECK:
        raise SimulationError("the read wordline circuit no longer has the lines the clamp run changes")
    control = [".control"]
    for step, iref in enumerate(IREF_STEPS):
        for code in range(8):
            control += [f"alterparam reference={iref:.4g}"] + wordline.set_code(code) + [
                "op", f'echo "@@ vcl{step}_{code} = $&v(vcl)"', f'echo "@@ idd{step}_{code} = $&i(vddc)"']
    control.append(".endc")
    results = session.run("model_clamp", CLAMP_DECK + "\n".join(control), vdd=vdd,
                          include=wordline.INCLUDES)
    widths, length = clamp_widths(session.netlist.read_text())
    points = []
    for step in range(len(IREF_STEPS)):
        for code in range(8):
            try:
                vcl, current = results[f"vcl{step}_{code}"], -results[f"idd{step}_{code}"]
            except KeyError as error:
                raise SimulationError(f"clamp run printed no {error.args[0]}") from error
            if current <= 0:
                raise SimulationError(f"clamp carries no current at code {code}")
            points.append((current, widths[code], supply - vcl))
    bleed = float(np.mean([current for current, _, _ in points[8:16]]))
    return points, widths, length, bleed


# ============================================================================
# bitcell
# ============================================================================

READ_DECK = """
VDD  vdd 0 {vdd}
VSS  vss 0 0
VBL  bl  0 {vdd}
VBLB blb 0 {vdd}
VWL  wl  0 0
XCELL bl blb wl vdd vss husla_bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}
"""


def read_sweep(session, vdd=None):
    """Cell current out of BL against the wordline, Q holding a 0."""
    supply = session.vdd if vdd is None else vdd
    control = [".control", "save v(xcell.q) i(vbl)", f"dc VWL 0 {supply:.4g} {READ_STEP}",
               "wrdata model_read.txt -i(vbl) v(xcell.q)", 'echo "@@ done = 1"', ".endc"]
    results = session.run("model_read", READ_DECK + "\n".join(control), vdd=vdd)
    if results.get("done") != 1:
        raise SimulationError("read current sweep did not finish")
    data = session.table("model_read.txt")
    if data.shape[1] != 4:
        raise SimulationError("read current table has the wrong columns")
    if np.max(data[:, 3]) > supply / 2:
        raise SimulationError("the cell flipped in the read current sweep")
    return data[:, 0], data[:, 1]


def _butterfly(session, name):
    data = session.table(name)
    if data.shape[1] != 4:
        raise SimulationError(f"{name} has the wrong columns")
    sweep, complement, true = data[:, 0], data[:, 1], data[:, 3]
    try:
        return snm.lobes(sweep, complement, sweep, true)
    except ValueError as error:
        raise SimulationError(f"butterfly {name} rejected: {error}") from error


def snm_runs(session, trimmed, vdd=None):
    """Nominal butterflies at fixed wordline levels, then each device shifted at TRIMMED.

    Returns the levels with their SNM, the lobes at TRIMMED, and for every
    device the lobe change per volt of its threshold with its sigma.
    """
    supply = session.vdd if vdd is None else vdd
    open_cell = cells.open_loop_bitcell(session.netlist.read_text())
    cell_text, params = shift_gates(open_cell, "husla_bitcell_open", "husla_bitcell_shift")
    sizes = devices(cells.subcircuit(open_cell, "husla_bitcell_open"))
    sigmas = device_sigmas(sizes, model_runs.kit_coefficients())

    levels = [fraction * supply for fraction in SNM_FRACTION]
    body = [cell_text, ".param wl=0", "VDD vdd 0 {vdd}", "VSS vss 0 0", "VWL wl 0 {wl}", "VX x 0 0",
            "XCELL vdd vdd wl vdd vss x x husla_bitcell_shift", ".control"]
    for index, level in enumerate(levels + [trimmed]):
        body += [f"alterparam wl={level:.5g}", "reset", f"dc VX 0 {supply:.4g} {SNM_STEP}",
                 f"wrdata model_snm{index}.txt v(xcell.qb) v(xcell.q)"]
    for param in params:
        device = param[3:]
        body += [f"alterparam {param}={sigmas[device]:.5g}", "reset", f"dc VX 0 {supply:.4g} {SNM_STEP}",
                 f"wrdata model_snm_{device}.txt v(xcell.qb) v(xcell.q)", f"alterparam {param}=0"]
    body += ['echo "@@ done = 1"', ".endc"]
    results = session.run("model_snm", "\n".join(body), vdd=vdd)
    if results.get("done") != 1:
        raise SimulationError("butterfly runs did not finish")

    level_snm = [min(_butterfly(session, f"model_snm{index}.txt")) for index in range(len(levels))]
    upper, lower = _butterfly(session, f"model_snm{len(levels)}.txt")
    shifts = {}
    for param in params:
        device = param[3:]
        shifted_upper, shifted_lower = _butterfly(session, f"model_snm_{device}.txt")
        shifts[device] = ((shifted_upper - upper) / sigmas[device],
                          (shifted_lower - lower) / sigmas[device], sigmas[device])
    return levels, level_snm, (upper, lower), shifts


def write_run(session, vdd=None):
    """Write margin of the nominal cell, both sides, as the write_margin bench takes it."""
    from benches import write_margin as bench

    results = session.run("model_write", bench.DECK, vdd=vdd)
    if results.get("done") != 1:
        raise SimulationError("write margin deck did not finish")
    supply = session.vdd if vdd is None else vdd
    try:
        level, _ = write_sweep.write_margin(bench.side(session, "wm_side0.txt"),
                                            bench.side(session, "wm_side1.txt"), supply)
    except ValueError as error:
        raise SimulationError(f"write sweep rejected: {error}") from error
    return level


# ============================================================================
# bitline of the extracted core
# ============================================================================

def bitline_capacitance(session, standby_drop=macro.STANDBY_DROP):
    """Capacitance of a bitline of the extracted core, with its column and without.

    BL0 carries its precharge, write driver and sense amplifier with its
    output load, as in the macro. BL1 carries its precharge alone. Both are
    precharged to VDD, released, and timed under the same draw.
    """
    text = session.netlist.read_text()
    flat = macro.CoreNets(text)
    vdd = session.vdd
    draw_start = PRECHARGE_END + 0.5e-9
    draw = f"PWL(0 0 {draw_start:.3g} 0 {draw_start + 50e-12:.3g} {BITLINE_DRAW:.3g})"
    lines = [".option klu", "VDD vdd 0 {vdd}", "VSS vss 0 0", "VLOW low 0 0",
             f"VPRE pres 0 PWL(0 0 {PRECHARGE_END:.3g} 0 {PRECHARGE_END + 100e-12:.3g} {{vdd}})",
             "RPRE pres pre_n 500",
             f"IREF vdd iref {macro.IREF_UA}u", f"CVREP vrep 0 {macro.VREP_PIN_CAP}"]

    # core, every row deselected and the clamp off
    bitlines = " ".join(f"bl{bit}" for bit in range(16)) + " " + " ".join(f"blb{bit}" for bit in range(16))
    rows = " ".join("vdd" for _ in range(16))
    lines.append(f"XCORE {bitlines} {rows} low low low low low low low low iref vrep vdd vss husla_core")
    lines += [f"VHOLD{side}{bit} {side}{bit} 0 {{vdd}}" for bit in range(2, 16) for side in ("bl", "blb")]

    # the two columns under test
    lines += ["XPRE0 bl0 blb0 pre_n vdd husla_precharge", "XPRE1 bl1 blb1 pre_n vdd husla_precharge",
              "XWD bl0 blb0 low low vss vdd husla_write_driver",
              "XSA bl0 blb0 low q0 vdd vss husla_sense_amp", "XLOAD qload q0 vdd 0 sg13g2_inv_1",
              "CQ q0 0 10f", f"IDRAW0 bl0 0 {draw}", f"IDRAW1 bl1 0 {draw}"]

    # start state, as the macro decks set it
    state = [("q0", 0.0), ("xsa.qb", vdd)]
    for word, value in macro.power_up().items():
        for bit in range(16):
            level = vdd if (value >> bit) & 1 else 0.0
            state.append((macro.core_net(f"xarray.xr{word}c{bit}.q", flat, prefix="xcore"), level))
            state.append((macro.core_net(f"xarray.xr{word}c{bit}.qb", flat, prefix="xcore"), vdd - level))
    drift = vdd - standby_drop
    state += [(macro.core_net("vcl", flat, prefix="xcore"), drift),
              (macro.core_net("xrep.vclr", flat, prefix="xcore"), drift)]
    lines.append(".ic " + " ".join(f"v({node})={level:.4g}" for node, level in state))
    lines.append(".nodeset v(iref)=0.6")

    high, low = (vdd - fall for fall in BITLINE_FALL)
    lines += [".control", "save v(bl0) v(bl1)", "tran 0.1n 5n 0 0.05n"]
    for bit in (0, 1):
        lines += [f"meas tran high{bit} when v(bl{bit})={high:.5g} fall=1",
                  f"meas tran low{bit} when v(bl{bit})={low:.5g} fall=1",
                  f'echo "@@ high{bit} = $&high{bit}"', f'echo "@@ low{bit} = $&low{bit}"']
    lines.append(".endc")
    results = session.run("model_bitline", "\n".join(lines))

    capacitance = []
    for bit in (0, 1):
        if f"high{bit}" not in results or f"low{bit}" not in results:
            raise SimulationError(f"bitline run did not time the fall of BL{bit}")
        span = results[f"low{bit}"] - results[f"high{bit}"]
        if span <= 0:
            raise SimulationError(f"fall of BL{bit} was timed backwards")
        capacitance.append(BITLINE_DRAW * span / (BITLINE_FALL[1] - BITLINE_FALL[0]))
    return capacitance[0], capacitance[1]
