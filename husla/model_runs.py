# ----------------------------------------------------------------------------
# model_runs.py  block runs that set the macro model's parameters
# ----------------------------------------------------------------------------
import math
import os
import re
import resource
from pathlib import Path

import numpy as np

from husla import cells
from husla import macro
from husla.macro import Cycle
from husla.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- mismatch
MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
A_VT_PARAMETERS  = {"sg13_lv_nmos": "sg13g2_lv_nmos_delvto_mm",
                    "sg13_lv_pmos": "sg13g2_lv_pmos_delvto_mm"}
SUFFIXES         = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                    "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER           = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def spice_number(text):
    """Value of a SPICE number such as 0.26u, 740.00n or 1.5e-6."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SimulationError(f"'{text}' is no number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def mismatch_coefficients(text):
    """A_VT in V um of the low-voltage NMOS and PMOS, by model name."""
    coefficients = {}
    for model, parameter in A_VT_PARAMETERS.items():
        found = re.findall(rf"(?im)^\.param\s+{parameter}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise SimulationError(f"mismatch library has {len(found)} values of {parameter}")
        value = spice_number(found[0])
        if not 0 < value < 0.1:
            raise SimulationError(f"{parameter} of {value} V um is no threshold coefficient")
        coefficients[model] = value
    return coefficients


def kit_coefficients():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MISMATCH_LIBRARY
    if not path.is_file():
        raise SimulationError(f"mismatch library {path} is missing")
    return mismatch_coefficients(path.read_text())


def device_sizes(lines):
    """Model, W and L in um, and m of each MOS device in subcircuit LINES, by name."""
    devices = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) < 6 or fields[5].lower() not in A_VT_PARAMETERS:
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        values = {key.lower(): value for key, value in values.items()}
        if "w" not in values or "l" not in values:
            raise SimulationError(f"device {fields[0]} has no W or L")
        width, length = spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6
        multiplier = spice_number(values.get("m", "1"))
        if min(width, length, multiplier) <= 0:
            raise SimulationError(f"device {fields[0]} has W {width} um, L {length} um, m {multiplier}")
        devices[fields[0].upper()] = (fields[5].lower(), width, length, multiplier)
    if not devices:
        raise SimulationError("no MOS device found in the subcircuit")
    return devices


def threshold_sigma(coefficient, width, length, multiplier=1.0):
    """Threshold sigma in V, as the kit's agauss draws delvto."""
    return coefficient / math.sqrt(multiplier * width * length)


def offset_sigma(sensitivities, sigmas):
    """Root sum of squares of dVos/dVt times sigma_Vt over the devices."""
    if set(sensitivities) != set(sigmas) or not sigmas:
        raise SimulationError("sensitivities and threshold sigmas name different devices")
    total = 0.0
    for device, sensitivity in sensitivities.items():
        term = sensitivity * sigmas[device]
        if not math.isfinite(term):
            raise SimulationError(f"offset term of {device} is not finite")
        total += term * term
    return math.sqrt(total)


# ---------------------------------------------------------------- sense amplifier
# Devices given a threshold shift, one column each beside the nominal one.
# The enable inverter (XMP3, XMN4) and the latch supply switch (XMP4) are
# common to both halves, and the output latch (XMP9 to XMN14) only copies a
# decision already made, so they are left out. The tail XMN1 is common too
# and stays in as the check that such a device moves nothing.
SHIFTED    = ("XMN2", "XMN3", "XMP5", "XMP6", "XMN5", "XMN6", "XMN7", "XMN8",
              "XMP1", "XMP2", "XMP7", "XMN9", "XMP8", "XMN10", "XMN1")
INPUT_PAIR = {"XMN2": 1.0, "XMN3": -1.0}

# the SAE gates and driver of husla_control
DRIVER_DEVICES = ("XMNSA", "XMNSB", "XMPSA", "XMPSB", "XMNSD", "XMPSD")
DRIVER_NETS    = {"sense_late", "read_phase", "sense_n", "sense_s", "sae", "vdd", "vss"}

COLUMNS      = 16
PIN_R        = macro.PIN_R
EDGE         = macro.EDGE
SAE_WIRE     = "30f"       # the macro's control wire
Q_WIRE       = "10f"

# one phase: precharge, release, draw, sense
RELEASE      = 1.0e-9
DRAW_START   = 1.2e-9
DRAW_WIDTH   = 1.0e-9
SENSE        = 2.6e-9
STOP         = 5.6e-9
SAMPLE       = 5.5e-9
STEP         = 0.1e-9
MAX_STEP     = 0.2e-9

# trip point search
RANGE        = 0.080       # V, nominal split drawn either side of zero
BISECTIONS   = 14
STEPS        = BISECTIONS + 2
BAND         = 0.0005      # V, decisions this close to the trip may go either way
NOMINAL_GAP  = 0.0001      # V, largest gap between the nominal trips of the two runs
PAIR_ERROR   = 0.05        # largest error of the input pair's unit sensitivity

# sense time
SENSE_SPLITS = (0.030, 0.100, 0.300)   # V, as drawn; the column's own load leaves less at SAE
SPLIT_REF    = 0.100


def ns(seconds):
    return f"{seconds * 1e9:.4g}n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_run(session, name, body, vdd, include=()):
    start = cpu_seconds()
    results = session.run(name, body, vdd=vdd, include=include)
    if results.get("done") != 1:
        raise SimulationError(f"{name} did not finish")
    return results, cpu_seconds() - start


def shifted_amplifier(lines, device, shift):
    """Copy of the amplifier with SHIFT volts in series with the gate of DEVICE.

    A positive shift weakens the device: it lowers an NMOS gate and raises
    a PMOS gate, as a higher |Vt| would. The copy is named after the device.
    """
    name = f"husla_sense_amp_{device.lower()}"
    header = lines[0].split()
    if header[1].lower() != "husla_sense_amp":
        raise SimulationError("unexpected sense amplifier header")
    out = [" ".join([".subckt", name] + header[2:])]
    found = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].upper() == device.upper():
            if len(fields) < 6:
                raise SimulationError(f"device line of {device} is cut short")
            gate, inner = fields[2], f"{device.lower()}_gate"
            fields[2] = inner
            if fields[5].lower() == "sg13_lv_nmos":
                out.append(f"VSHIFT {gate} {inner} DC {shift:.6g}")
            elif fields[5].lower() == "sg13_lv_pmos":
                out.append(f"VSHIFT {inner} {gate} DC {shift:.6g}")
            else:
                raise SimulationError(f"device {device} is no MOS device")
            line = " ".join(fields)
            found += 1
        elif fields and fields[0].lower() == ".ends":
            line = f".ends {name}"
        out.append(line)
    if found != 1:
        raise SimulationError(f"device {device} found {found} times in the sense amplifier")
    return name, "\n".join(out)


def sense_enable_driver(netlist_text):
    """The SAE gate and driver of husla_control as a subcircuit of their own."""
    lines = cells.subcircuit(netlist_text, "husla_control")
    picked = {}
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].upper() in DRIVER_DEVICES:
            picked[fields[0].upper()] = line
            nets = {net.lower() for net in fields[1:5]}
            if not nets <= DRIVER_NETS:
                raise SimulationError(f"{fields[0]} of the SAE driver reaches {sorted(nets - DRIVER_NETS)}")
    missing = [device for device in DRIVER_DEVICES if device not in picked]
    if missing:
        raise SimulationError(f"SAE driver devices {missing} are not in husla_control")
    body = [picked[device] for device in DRIVER_DEVICES]
    return "\n".join([".subckt husla_sense_enable sense_late read_phase SAE VDD VSS"] + body
                     + [".ends husla_sense_enable"])


def column_bench(netlist_text, vdd, bitline_f, amplifiers, starts, draws=None):
    """Sixteen columns on one SAE driver, as the macro fires them in a read.

    AMPLIFIERS names each column's amplifier and STARTS its Q level at the
    start. DRAWS gives each column a fixed split in V, drawn from BLB when
    positive. Without DRAWS each column draws what its DRAW_BL and DRAW_BLB
    sources are altered to.
    """
    scale = bitline_f / DRAW_WIDTH
    window = " ".join(f"{ns(time)} {level:.4g}" for time, level in
                      ((0, 0), (DRAW_START, 0), (DRAW_START + EDGE, vdd),
                       (DRAW_START + DRAW_WIDTH, vdd), (DRAW_START + DRAW_WIDTH + EDGE, 0)))
    lines = [
        "* supply and pins of the column",
        "VSUPPLY VDD 0 {vdd}",
        f"VPRE  PRE_SOURCE  0 PWL(0 0 {ns(RELEASE)} 0 {ns(RELEASE + EDGE)} {vdd:.4g})",
        f"RPRE  PRE_SOURCE  PRE_N {PIN_R}",
        f"VLATE LATE_SOURCE 0 PWL(0 0 {ns(SENSE)} 0 {ns(SENSE + EDGE)} {vdd:.4g})",
        f"RLATE LATE_SOURCE SENSE_LATE {PIN_R}",
        f"VREAD READ_SOURCE 0 {vdd:.4g}",
        f"RREAD READ_SOURCE READ_PHASE {PIN_R}",
        "VWRE  WRE_SOURCE 0 0",
        f"RWRE  WRE_SOURCE WRE {PIN_R}",
        "VDR   DR_SOURCE 0 0",
        f"RDR   DR_SOURCE D_R {PIN_R}",
        f"VWINDOW WINDOW 0 PWL({window})",
        "",
        "* sense enable",
        sense_enable_driver(netlist_text),
        "XENABLE SENSE_LATE READ_PHASE SAE VDD 0 husla_sense_enable",
        f"CSAE SAE 0 {SAE_WIRE}"]
    state = []
    for k, (amplifier, start) in enumerate(zip(amplifiers, starts)):
        lines += [
            "", f"* column {k}",
            f"XPRE{k} BL{k} BLB{k} PRE_N VDD husla_precharge",
            f"XWD{k} BL{k} BLB{k} D_R WRE 0 VDD husla_write_driver",
            f"XSA{k} BL{k} BLB{k} SAE Q{k} VDD 0 {amplifier}",
            f"CBL{k} BL{k} 0 {bitline_f:.6g}",
            f"CBLB{k} BLB{k} 0 {bitline_f:.6g}",
            f"XLOAD{k} QLOAD{k} Q{k} VDD 0 sg13g2_inv_1",
            f"CQ{k} Q{k} 0 {Q_WIRE}"]
        if draws is None:
            lines += [f"VDRAWBL{k} DRAW_BL{k} 0 DC 0", f"VDRAWBLB{k} DRAW_BLB{k} 0 DC 0",
                      f"BBL{k} BL{k} 0 I = v(WINDOW) * v(DRAW_BL{k}) / {vdd:.6g}",
                      f"BBLB{k} BLB{k} 0 I = v(WINDOW) * v(DRAW_BLB{k}) / {vdd:.6g}"]
        else:
            side = f"BLB{k}" if draws[k] > 0 else f"BL{k}"
            lines.append(f"BDRAW{k} {side} 0 I = v(WINDOW) * {abs(draws[k]) * scale / vdd:.6g}")
        level = vdd if start else 0.0
        state += [f"v(q{k})={level:.4g}", f"v(xsa{k}.qb)={vdd - level:.4g}"]
    lines.append(".ic " + " ".join(state))
    return "\n".join(lines)


def offset_deck(netlist_text, vdd, bitline_f, amplifier_text, amplifiers):
    """Bisection of the trip point of every column at once, each on its own draw."""
    half = vdd / 2
    gain = bitline_f / DRAW_WIDTH
    saved = ["v(sae)"]
    for k in range(COLUMNS):
        saved += [f"v(bl{k})", f"v(blb{k})", f"v(q{k})", f"v(xsa{k}.out_bl)", f"v(xsa{k}.out_blb)"]
    control = [".control", "save " + " ".join(saved), "let step = 0",
               "let from_bl = 0", "let from_blb = 0"]
    for k in range(COLUMNS):
        control += [f"let lower{k} = {-RANGE}", f"let upper{k} = {RANGE}", f"let draw{k} = 0"]
    control += [f"while step < {STEPS}", "", "  * split for this step"]
    for k in range(COLUMNS):
        control += ["  if step = 0", f"    let draw{k} = upper{k}", "  end",
                    "  if step = 1", f"    let draw{k} = lower{k}", "  end",
                    "  if step > 1", f"    let draw{k} = (lower{k} + upper{k}) / 2", "  end",
                    "  let from_bl = 0", "  let from_blb = 0",
                    f"  if draw{k} > 0", f"    let from_blb = draw{k} * {gain:.6g}",
                    "  else", f"    let from_bl = -draw{k} * {gain:.6g}", "  end",
                    f"  alter vdrawbl{k} dc = $&from_bl", f"  alter vdrawblb{k} dc = $&from_blb"]
    control += [f"  tran {ns(STEP)} {ns(STOP)} 0 {ns(MAX_STEP)}", "",
                "  * a failed measure leaves these at -1"]
    for k in range(COLUMNS):
        for name, measure in ((f"at_bl{k}", f"find v(bl{k}) when v(sae)={half:.4g} rise=1"),
                              (f"at_blb{k}", f"find v(blb{k}) when v(sae)={half:.4g} rise=1"),
                              (f"end_q{k}", f"find v(q{k}) at={ns(SAMPLE)}"),
                              (f"end_out{k}", f"find v(xsa{k}.out_bl) at={ns(SAMPLE)}"),
                              (f"end_outb{k}", f"find v(xsa{k}.out_blb) at={ns(SAMPLE)}")):
            control += [f"  let {name} = -1", f"  meas tran {name} {measure}"]
        control += [f"  let split{k} = at_bl{k} - at_blb{k}"]
        for field, vector in (("draw", f"draw{k}"), ("split", f"split{k}"), ("bl", f"at_bl{k}"),
                              ("blb", f"at_blb{k}"), ("q", f"end_q{k}"), ("out", f"end_out{k}"),
                              ("outb", f"end_outb{k}")):
            control.append(f"  echo @@ {field}_{k}_$&step = $&{vector}")
    control += ["", "  * narrow each bracket", "  if step > 1"]
    for k in range(COLUMNS):
        control += [f"    if end_q{k} > {half:.4g}", f"      let upper{k} = draw{k}", "    else",
                    f"      let lower{k} = draw{k}", "    end"]
    control += ["  end", "  let step = step + 1", "end", 'echo "@@ done = 1"', ".endc"]
    bench = column_bench(netlist_text, vdd, bitline_f, amplifiers, [0] * COLUMNS)
    return "\n".join([amplifier_text, bench] + control)


def level(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if -0.05 * vdd < value < 0.2 * vdd:
        return 0
    return None


def column_steps(results, column):
    """The bisection steps of one column from the echoed results."""
    steps = []
    for step in range(STEPS):
        point = {}
        for field in ("draw", "split", "bl", "blb", "q", "out", "outb"):
            key = f"{field}_{column}_{step}"
            if key not in results:
                raise SimulationError(f"result {key} is missing")
            point[field] = results[key]
        steps.append(point)
    return steps


def decision(point, vdd, label):
    """True when Q went high, after checking the latch and the bitlines."""
    for field in ("bl", "blb"):
        if not 0.3 * vdd < point[field] < 1.1 * vdd:
            raise SimulationError(f"{label}: {field} of {point[field]:.4g} V at SAE is no precharged bitline")
    # Near the trip point at ss_cold the output latch was still rising at the
    # sample (Q at 0.77 VDD with the latch decided), and the latch itself
    # was still resolving (0.22 and 0.77 VDD with Q decided), so Q and the
    # latch are only asked to be clear of mid-supply and on one side.
    q, out, outb = (1 if point[field] > 0.55 * vdd else 0 if point[field] < 0.45 * vdd else None
                    for field in ("q", "out", "outb"))
    levels = (q, out, outb)
    if levels not in ((1, 1, 0), (0, 0, 1)):
        raise SimulationError(f"{label}: undecided at draw {point['draw'] * 1e3:.3f} mV "
                              f"(Q, OUT_BL, OUT_BLB at {point['q']:.3g}, {point['out']:.3g}, "
                              f"{point['outb']:.3g} V)")
    return levels[0] == 1


def trip_point(steps, vdd, label="column"):
    """Split at SAE where Q turns, from one column's bisection steps.

    The draws are checked against the bisection that the decisions imply,
    and every decision against the result.
    """
    if len(steps) != STEPS:
        raise SimulationError(f"{label}: {len(steps)} steps, {STEPS} expected")
    lower, upper = -RANGE, RANGE
    calls = []
    for index, point in enumerate(steps):
        wanted = RANGE if index == 0 else -RANGE if index == 1 else (lower + upper) / 2
        if abs(point["draw"] - wanted) > 1e-7:
            raise SimulationError(f"{label}: step {index} drew {point['draw'] * 1e3:.4f} mV where "
                                  f"{wanted * 1e3:.4f} mV was due")
        high = decision(point, vdd, label)
        calls.append((point["split"], high))
        if index == 0 and not high:
            raise SimulationError(f"{label}: trip above the searched split of {RANGE * 1e3:.0f} mV")
        if index == 1 and high:
            raise SimulationError(f"{label}: trip below the searched split of {-RANGE * 1e3:.0f} mV")
        if index == 0 or (index > 1 and high):
            upper, upper_split = point["draw"], point["split"]
        else:
            lower, lower_split = point["draw"], point["split"]
    trip = (lower_split + upper_split) / 2
    for split, high in calls:
        if abs(split - trip) > BAND and high != (split > trip):
            raise SimulationError(f"{label}: split {split * 1e3:.3f} mV went {'high' if high else 'low'} "
                                  f"against a trip of {trip * 1e3:.3f} mV")
    return trip


def sense_deck(netlist_text, vdd, bitline_f):
    """Fixed splits of both signs, each column's Q starting at the other level.

    The draw ends before SAE rises, so each split holds still while the
    amplifier resolves it.
    """
    targets = [sign * split for sign in (1, -1) for split in SENSE_SPLITS]
    draws = [targets[k % len(targets)] for k in range(COLUMNS)]
    starts = [0 if draw > 0 else 1 for draw in draws]
    half = vdd / 2
    saved = ["v(sae)"] + [f"v({name}{k})" for k in range(len(targets)) for name in ("bl", "blb", "q")]
    control = [".control", "save " + " ".join(saved),
               f"tran {ns(STEP)} {ns(STOP)} 0 {ns(MAX_STEP)}"]
    for k, target in enumerate(targets):
        edge = "rise" if target > 0 else "fall"
        control += [f"let at_bl{k} = -1", f"meas tran at_bl{k} find v(bl{k}) when v(sae)={half:.4g} rise=1",
                    f"let at_blb{k} = -1", f"meas tran at_blb{k} find v(blb{k}) when v(sae)={half:.4g} rise=1",
                    f"let delay{k} = -1",
                    f"meas tran delay{k} trig v(sae) val={half:.4g} rise=1 targ v(q{k}) val={half:.4g} {edge}=1",
                    f'echo "@@ bl_{k} = $&at_bl{k}"', f'echo "@@ blb_{k} = $&at_blb{k}"',
                    f'echo "@@ delay_{k} = $&delay{k}"']
    control += ['echo "@@ done = 1"', ".endc"]
    bench = column_bench(netlist_text, vdd, bitline_f, ["husla_sense_amp"] * COLUMNS, starts, draws)
    return "\n".join([bench] + control), targets


def sense_points(results, targets, vdd):
    """(split, delay) of each measured column, the split signed as BL - BLB."""
    points = []
    for k, target in enumerate(targets):
        values = {}
        for field in ("bl", "blb", "delay"):
            key = f"{field}_{k}"
            if key not in results:
                raise SimulationError(f"result {key} is missing")
            values[field] = results[key]
        for field in ("bl", "blb"):
            if not 0.3 * vdd < values[field] < 1.1 * vdd:
                raise SimulationError(f"{field} of {values[field]:.4g} V at SAE is no precharged bitline")
        split = values["bl"] - values["blb"]
        if split * target <= 0:
            raise SimulationError(f"split of {split * 1e3:.2f} mV where {target * 1e3:.0f} mV was drawn")
        if not 0 < values["delay"] < STOP - SENSE:
            raise SimulationError(f"Q never crossed half supply at a split of {split * 1e3:.1f} mV")
        points.append((split, values["delay"]))
    return points


def fit_sense_time(points, split_ref=SPLIT_REF):
    """t0, tau and the largest residual of t = t0 + tau ln(split_ref / split).

    The splits are taken by magnitude.
    """
    if len(points) < 3:
        raise SimulationError(f"{len(points)} sense points, at least 3 needed for the fit")
    splits = np.array([abs(split) for split, _ in points], dtype=float)
    delays = np.array([delay for _, delay in points], dtype=float)
    if np.any(splits <= 0) or not np.all(np.isfinite(delays)) or len(set(splits)) < 2:
        raise SimulationError("sense points need distinct nonzero splits and finite delays")
    x = np.log(split_ref / splits)
    tau, t0 = np.polyfit(x, delays, 1)
    if tau <= 0:
        raise SimulationError(f"sense delay does not fall as the split grows (tau {tau:.3g} s)")
    residual = float(np.max(np.abs(delays - (t0 + tau * x))))
    return float(t0), float(tau), residual


def slower_fit(fits):
    """Name of the fit with the longer delay at the reference split."""
    if not fits:
        raise SimulationError("no sense fit to choose from")
    return max(fits, key=lambda name: fits[name][0])


def sense_amp(session, bitline_f, vdd=None):
    """Offset sigma from device sensitivities, and the SAE to Q delay against split.

    BITLINE_F is the capacitance of each bitline in F. Returns the figures
    in SI units, the raw points and the CPU seconds of each run.
    """
    supply = session.vdd if vdd is None else vdd
    if not 1e-15 < bitline_f < 1e-12:
        raise SimulationError(f"bitline capacitance of {bitline_f} F is out of range")
    netlist_text = session.netlist.read_text()
    amplifier = cells.subcircuit(netlist_text, "husla_sense_amp")
    sizes = device_sizes(amplifier)
    coefficients = kit_coefficients()

    # threshold sigma of each shifted device
    sigmas = {}
    for device in SHIFTED:
        if device not in sizes:
            raise SimulationError(f"device {device} is not in the sense amplifier")
        model, width, length, multiplier = sizes[device]
        sigmas[device] = threshold_sigma(coefficients[model], width, length, multiplier)

    # trips one sigma either way
    trips, cpu = {}, {}
    for sign, name in ((1, "model_offset_plus"), (-1, "model_offset_minus")):
        copies, amplifiers = [], ["husla_sense_amp"]
        for device in SHIFTED:
            subcircuit, text = shifted_amplifier(amplifier, device, sign * sigmas[device])
            copies.append(text)
            amplifiers.append(subcircuit)
        body = offset_deck(netlist_text, supply, bitline_f, "\n".join(copies), amplifiers)
        results, cpu[name] = timed_run(session, name, body, vdd)
        labels = ["nominal"] + list(SHIFTED)
        trips[sign] = {label: trip_point(column_steps(results, k), supply, f"{name} {label}")
                       for k, label in enumerate(labels)}

    # One run's columns draw different splits from the other's, so the
    # nominal trips would part if one column's decision reached another.
    gap = abs(trips[1]["nominal"] - trips[-1]["nominal"])
    if gap > NOMINAL_GAP:
        raise SimulationError(f"nominal trip differs by {gap * 1e3:.3f} mV between the two runs")
    sensitivities = {device: (trips[1][device] - trips[-1][device]) / (2 * sigmas[device])
                     for device in SHIFTED}
    for device, wanted in INPUT_PAIR.items():
        if abs(sensitivities[device] - wanted) > PAIR_ERROR:
            raise SimulationError(f"input device {device} moves the trip {sensitivities[device]:.3f} "
                                  f"times its shift, {wanted:+.0f} expected")

    # SAE to Q delay
    body, targets = sense_deck(netlist_text, supply, bitline_f)
    results, cpu["model_sense_time"] = timed_run(session, "model_sense_time", body, vdd)
    points = sense_points(results, targets, supply)
    fits = {"rise": fit_sense_time([point for point in points if point[0] > 0]),
            "fall": fit_sense_time([point for point in points if point[0] < 0])}
    edge = slower_fit(fits)
    t0, tau, residual = fits[edge]

    return {"offset_sigma_v":       offset_sigma(sensitivities, sigmas),
            "offset_nominal_v":     (trips[1]["nominal"] + trips[-1]["nominal"]) / 2,
            "offset_terms":         {device: {"sensitivity": sensitivities[device],
                                              "sigma_vt_v": sigmas[device]} for device in SHIFTED},
            "sense_t0_s":           t0,
            "sense_tau_s":          tau,
            "sense_split_ref_v":    SPLIT_REF,
            "sense_edge":           edge,
            "sense_fit_residual_s": residual,
            "sense_fits":           fits,
            "sense_points":         points,
            "run_cpu_s":            cpu}


# ---------------------------------------------------------------- path delays
WORDLINE_WIRE = 4.85e-15   # F, extracted wire of one wordline
ACCESS_GATE   = 0.45e-15   # F, one access gate, as the replica's dummy wordline counts it
BITLINE_F     = 30e-15     # F, whole bitline, as the sense offset bench estimates it
ROW_CAP       = WORDLINE_WIRE + 2 * macro.BITS * ACCESS_GATE
PATH_INCLUDES = [ROOT / "cells" / "husla_replica.spice"]
PATH_CYCLES   = [Cycle("standby"), Cycle("read", 0)]
READ_CYCLE    = 1

PROBES = {"wl":    "v(xmacro.xcore.wl0)",
          "sae":   "v(xmacro.sae)",
          "vcl":   "v(xmacro.xcore.vcl)",
          "pre_n": "v(xmacro.pre_n)"}


def cell_text(name):
    path = ROOT / "cells" / f"{name}.spice"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return path.read_text()


def row_zero_array():
    """The array's ports with row 0 of real cells, the other rows as their capacitance."""
    lines = cells.subcircuit(cell_text("husla_array"), "husla_array")
    ports = lines[0].split()[2:]
    rows = [f"WL{row}" for row in range(macro.WORDS)]
    if [port.upper() for port in ports if port.upper().startswith("WL")] != rows:
        raise SimulationError("husla_array has other wordline ports than WL0 to WL15")
    kept = [line for line in lines[1:] if line.split() and line.split()[0].upper().startswith("XR0C")]
    if len(kept) != macro.BITS:
        raise SimulationError(f"row 0 of husla_array has {len(kept)} cells, {macro.BITS} expected")
    out = [" ".join([".subckt", "husla_array_row0"] + ports), "* selected row", *kept,
           f"CWIRE0 WL0 VSS {WORDLINE_WIRE:.4g}", "* other rows"]
    out += [f"CROW{row} WL{row} VSS {ROW_CAP:.4g}" for row in range(1, macro.WORDS)]
    return out


def blocks_core(bitline_f):
    """husla_core with its array replaced by row 0, and the bitlines as capacitors."""
    lines = cells.subcircuit(cell_text("husla_core"), "husla_core")
    out = [lines[0].replace("husla_core", "husla_core_blocks", 1)]
    swapped = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[-1].lower() == "husla_array":
            line = " ".join(fields[:-1] + ["husla_array_row0"])
            swapped += 1
        elif fields and fields[0].lower() == ".ends":
            line = ".ends husla_core_blocks"
        out.append(line)
    if swapped != 1:
        raise SimulationError(f"husla_core holds {swapped} arrays, 1 expected")
    array = row_zero_array()
    array.append("* bitlines")
    for bit in range(macro.BITS):
        array += [f"CBL{bit} BL{bit} VSS {bitline_f:.4g}", f"CBLB{bit} BLB{bit} VSS {bitline_f:.4g}"]
    array.append(".ends husla_array_row0")
    return "\n".join(array + [""] + out)


def blocks_macro():
    """husla_macro as generated, with husla_core_blocks in place of the drawn core."""
    lines = cells.subcircuit(cell_text("husla_macro"), "husla_macro")
    out = [lines[0].replace("husla_macro", "husla_macro_blocks", 1)]
    swapped = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[-1].lower() == "husla_core":
            line = " ".join(fields[:-1] + ["husla_core_blocks"])
            swapped += 1
        elif fields and fields[0].lower() == ".ends":
            line = ".ends husla_macro_blocks"
        out.append(line)
    if swapped != 1:
        raise SimulationError(f"husla_macro holds {swapped} cores, 1 expected")
    return "\n".join(out)


def path_deck(vdd, code, bitline_f):
    """The whole-macro deck of macro.deck on the block stand-in of the core."""
    stop = macro.rise(READ_CYCLE) + macro.CYCLE - 0.5e-9
    text, saved = macro.deck(PATH_CYCLES, vdd, stop, code=code, probes=list(PROBES.values()))

    # start state of the rows left out
    text, count = re.subn(r"\s+v\(xmacro\.xcore\.xarray\.xr([1-9]|1[0-5])c\d+\.qb?\)=\S+", "", text)
    if count != 2 * macro.BITS * (macro.WORDS - 1):
        raise SimulationError(f"dropped {count} start states of the unused rows")
    text, count = re.subn(r"(?m)^(XMACRO .*) husla_macro$", r"\1 husla_macro_blocks", text)
    if count != 1:
        raise SimulationError("the macro deck has no single XMACRO line")
    return "\n".join([blocks_core(bitline_f), blocks_macro(), text]), saved


def path_figures(time, vectors, vdd):
    """CLK to WL and to SAE, the settled read wordline and the SAE width."""
    edge = macro.rise(READ_CYCLE)
    fall = edge + macro.CYCLE / 2
    clock = macro.crossing(time, vectors["v(clk)"], vdd / 2, edge - 1e-9, edge + 1e-9, rising=True)
    if clock is None:
        raise SimulationError(f"no clock edge near {edge:.3g} s")

    # nothing fires in standby
    standby = (time < edge - 1e-9)
    if np.max(vectors[PROBES["sae"]][standby]) > vdd / 2 or np.max(vectors[PROBES["wl"]][standby]) > 0.1:
        raise SimulationError("SAE or the wordline rose in the standby cycle")

    wordline = vectors[PROBES["wl"]]
    settled = macro.value_at(time, wordline, fall - 0.3e-9)
    if not 0.3 * vdd < settled < vdd:
        raise SimulationError(f"read wordline settled at {settled:.3g} V")
    wordline_up = macro.crossing(time, wordline, settled / 2, clock, fall, rising=True)
    sense_up = macro.crossing(time, vectors[PROBES["sae"]], vdd / 2, clock, fall, rising=True)
    if wordline_up is None or sense_up is None:
        raise SimulationError("the wordline or SAE did not rise in the read")
    sense_down = macro.crossing(time, vectors[PROBES["sae"]], vdd / 2, sense_up, fall + macro.CYCLE / 2,
                                rising=False)
    if sense_down is None:
        raise SimulationError("SAE did not fall after the read")
    return {"clk_to_wl_s":  float(wordline_up - clock),
            "clk_to_sae_s": float(sense_up - clock),
            "wl_level_v":   float(settled),
            "vcl_v":        macro.value_at(time, vectors[PROBES["vcl"]], fall - 0.3e-9),
            "sae_width_s":  float(sense_down - sense_up)}


def path_delays(session, code, vdd=None, bitline_f=BITLINE_F):
    """Clock to wordline and clock to SAE of the first read after a standby cycle.

    The macro runs on trim code CODE with its core made of blocks: clamp,
    replica, the 16 wordline drivers and row 0 of real cells. Returns
    figures in SI units and the CPU seconds of the run.
    """
    if code not in range(8):
        raise SimulationError(f"trim code {code} is not 0 to 7")
    supply = session.vdd if vdd is None else vdd
    body, saved = path_deck(supply, code, bitline_f)
    _, cpu = timed_run(session, "model_path", body, vdd, include=PATH_INCLUDES)
    time, vectors = macro.waves(session, saved)

    # the read must give word 0
    expected = {READ_CYCLE: macro.power_up()[0]}
    errors, _ = macro.score_reads(time, vectors, PATH_CYCLES, expected, supply)
    if errors:
        raise SimulationError(f"the read of word 0 gave {errors} wrong bits")
    figures = path_figures(time, vectors, supply)
    figures["run_cpu_s"] = {"model_path": cpu}
    return figures
