#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_trim.py  production trim and wordline level of the core alone
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

from husla import macro
from husla import trim as production_trim
from husla.ngspice import Session, SimulationError, figure

ROWS     = 16
COLUMNS  = 16
STANDBY  = 2e-9     # RDE rises here, half a cycle ahead of the read
READ     = 12e-9    # RD and WLEN rise and RS_N0 falls
FIRST    = 20e-9    # the first code's slot starts
CODES    = range(8)


def deck(vdd, nets, slot):
    """The core's pins driven as the periphery drives them in a read held open.

    Every pin is driven through PIN_R with EDGE ramps. The bitlines stand at
    VDD as the precharge leaves them, and the wake-up boost (BST) stays off. The TRIM pins step through the codes,
    one every SLOT, and VREP carries the tester's load and meter.
    """
    stop = FIRST + len(CODES) * slot
    pins = {"rd": [(0.0, 0), (READ, 1)], "wlen": [(0.0, 0), (READ, 1)],
            "rde": [(0.0, 0), (STANDBY, 1)], "wr": [(0.0, 0)], "bst": [(0.0, 0)],
            "rs_n0": [(0.0, 1), (READ, 0)]}
    pins.update({f"rs_n{row}": [(0.0, 1)] for row in range(1, ROWS)})
    for bit in range(3):
        pins[f"trim{bit}"] = [(0.0, 0)] + [(FIRST + code * slot, (code >> bit) & 1) for code in CODES]
    pins.update({f"{side}{column}": [(0.0, 1)] for column in range(COLUMNS) for side in ("bl", "blb")})

    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"IREF vdd iref {macro.IREF_UA}u", f"RIREF vdd iref {macro.IREF_OHM}",
             f"CIREF iref 0 {macro.IREF_CAP}"]
    for name, changes in pins.items():
        lines.append(f"V{name} {name}s 0 {macro._pwl(changes, vdd)}")
        lines.append(f"R{name} {name}s {name} {macro.PIN_R}")
    bitlines = " ".join(f"bl{column}" for column in range(COLUMNS))
    complements = " ".join(f"blb{column}" for column in range(COLUMNS))
    selects = " ".join(f"rs_n{row}" for row in range(ROWS))
    lines.append(f"XCORE {bitlines} {complements} {selects} rd wr rde wlen bst trim0 trim1 trim2 "
                 "iref vrep vdd vss husla_core")
    lines += [f"CVREP vrep 0 {macro.VREP_PIN_CAP}", f"RMETER vrep 0 {macro.METER_OHM}",
              f"IMETER vrep 0 {macro.METER_LEAK}"]

    # standby start, VCL and the replica node near VDD
    # The cells are not set: the figures are DC levels of the wordline and
    # the replica, which no cell state moves, and the driven bitlines decide
    # row 0 within the first nanosecond.
    vcl, vclr = (macro.core_net(name, nets, prefix="xcore") for name in ("vcl", "xrep.vclr"))
    lines.append(f".nodeset v({vcl})={vdd - 0.05:.4g} v({vclr})={vdd - 0.05:.4g} v(iref)=0.6")
    lines.append(f".ic v(vrep)={production_trim.TARGET}")

    wordline = f"v({macro.core_net('wl0', nets, prefix='xcore')})"
    saved = ["v(vrep)", wordline]
    lines += [".control", "set wr_singlescale", "save " + " ".join(saved),
              f"tran 0.5n {stop:.4g} 0 {macro.HELD_MAX_STEP:.3g}",
              "wrdata core_trim.txt " + " ".join(saved),
              'echo "@@ done = 1"', ".endc"]
    return "\n".join(lines), saved


def main():
    session = Session()
    nets = macro.CoreNets(session.netlist.read_text())
    slot = macro.HELD_SLOT
    text, saved = deck(session.vdd, nets, slot)
    try:
        results = session.run("core_trim", text)
    except SimulationError:
        # A run that stops with "timestep too small" is run again without the
        # configuration's 1 Tohm shunt. Neither setting finished every deck
        # (failures 29 and 41), and the first log is kept.
        log = Path(session.folder) / "core_trim.log"
        if not log.is_file() or "Timestep too small" not in log.read_text():
            raise
        session.header_text = session.header_text.replace(" rshunt=1e12", "", 1)
        results = session.run("core_trim_unshunted", text)
    if results.get("done") != 1:
        raise SimulationError("core_trim did not finish")
    data = session.table("core_trim.txt")
    if data.shape[1] != len(saved) + 1:
        raise SimulationError("core_trim table has the wrong columns")
    columns = {"replica": data[:, 1], "wordline": data[:, 2]}
    levels = macro.slot_levels(data[:, 0], columns, CODES, slot, start=FIRST)

    text = "".join(f"{code} {level['replica']:.6f}\n" for code, level in levels.items())
    (Path(session.folder) / "trim_readings.txt").write_text(text)
    try:
        code, _ = production_trim.pick(production_trim.parse(text))
    except production_trim.TrimError as error:
        raise SimulationError(f"production trim failed: {error}") from error
    level = levels[code]["wordline"]

    figure("code", code)
    figure("wl_level_v", level)
    figure("wl_error_mv", abs(level - production_trim.TARGET) * 1e3)
    figure("replica_dc_mv", abs(levels[code]["replica"] - level) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"core_trim: {error}", file=sys.stderr)
        sys.exit(1)
