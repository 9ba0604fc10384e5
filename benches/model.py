#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  model of the macro against one extracted read
# ----------------------------------------------------------------------------
import json
import sys

from husla import cell_runs, cells, macro, model, model_runs, wordline
from husla.macro import Cycle
from husla.ngspice import Session, SimulationError, figure

FAILURE_VDD = 1.08
READ_WORD   = 0
READ_LOWEST = 0.55    # of VDD, bottom of the alpha-power fit

# The bitline run found its operating point at ss_cold with VCL hinted
# 100 mV below VDD.
STANDBY_DROP = 0.10


def trim_code(session):
    """Production trim on the replica block at 27 C and 1.2 V, as the snm bench picks it."""
    open_cell = cells.open_loop_bitcell(session.netlist.read_text())
    load = [open_cell, "VX x 0 0", "XCELL vdd vdd wl vdd vss x x husla_bitcell_open"]
    code, _ = wordline.trim(session, wordline.circuit(load))
    return code


def condition(session, code, bitline, core_bitline, vdd=None):
    """Every block run of the model at the session's process and temperature."""
    supply = session.vdd if vdd is None else vdd
    temp = session.temp

    # clamp
    points, widths, length, bleed = cell_runs.clamp_points(session, vdd)
    currents, point_widths, vgs = zip(*points)
    clamp = model.fit_clamp(currents, point_widths, vgs, length, temp)
    trimmed = float(model.read_wordline(supply, bleed, widths[code], clamp, temp))

    # cell read current and read margin
    sweep, current = cell_runs.read_sweep(session, vdd)
    path = model.fit_read_path(sweep, current, READ_LOWEST * supply)
    levels, level_snm, lobes, shifts = cell_runs.snm_runs(session, trimmed, vdd)
    margin = model.fit_read_margin(model.read_current(levels, path), level_snm)
    upper = model.combined_sigma([shift[0] for shift in shifts.values()], [shift[2] for shift in shifts.values()])
    lower = model.combined_sigma([shift[1] for shift in shifts.values()], [shift[2] for shift in shifts.values()])

    # write margin
    write_nominal = cell_runs.write_run(session, vdd)

    # sense amplifier and strobes
    sense = model_runs.sense_amp(session, core_bitline, vdd)
    delays = model_runs.path_delays(session, code, vdd, bitline_f=core_bitline)

    access = [device for device in cell_runs.devices(cells.subcircuit(session.netlist.read_text(),
                                                                      "husla_bitcell"))
              if device[0].lower() == "xma1"]
    if not access:
        raise SimulationError("the bitcell has no access device XMA1")
    access_sigma = cell_runs.device_sigmas(access, model_runs.kit_coefficients())["xma1"]

    return model.Condition(
        vdd=supply, temp=temp, bleed=bleed, widths=widths, clamp=clamp, path=path, margin=margin,
        snm_sigma=max(upper, lower), access_sigma=access_sigma,
        write_margin=write_nominal, bitline=bitline,
        clk_to_wl=delays["clk_to_wl_s"], clk_to_sae=delays["clk_to_sae_s"],
        sense_t0=sense["sense_t0_s"], sense_tau=sense["sense_tau_s"], sense_ref=sense["sense_split_ref_v"],
        offset_sigma=sense["offset_sigma_v"])


def array_read(session, code):
    """One read of word 0 straight out of standby on the whole macro."""
    preload = {READ_WORD: macro.checker(READ_WORD)}
    cycles = [Cycle("standby"), Cycle("read", READ_WORD)]
    time, vectors = macro.run(session, "model_array_read", cycles, code, preload=preload, warm=True)
    errors, access = macro.score_reads(time, vectors, cycles, {1: preload[READ_WORD]}, session.vdd)
    if errors:
        raise SimulationError(f"the array read returned {errors} wrong bits")
    if not access:
        raise SimulationError("the array read moved no Q")
    return max(access)


def sweep():
    """Model figures at every code for the session's supply and temperature, no array read."""
    session = Session()
    code = trim_code(session)
    bitline, core_bitline = cell_runs.bitline_capacitance(session, STANDBY_DROP)
    here = condition(session, code, bitline, core_bitline)
    codes = [model.predict(here, index) for index in range(len(here.widths))]
    record = {"corner": session.corner, "vdd": session.vdd, "temp": session.temp, "code": code,
              "bitline_f": bitline, "codes": codes}
    (session.folder / "model_sweep.json").write_text(json.dumps(record, indent=1))
    figure("code", code)
    figure("model_access_ns", codes[code]["access_s"] * 1e9)
    figure("model_snm_mv", codes[code]["snm_v"] * 1e3)
    figure("model_write_margin_mv", codes[code]["write_margin_v"] * 1e3)


def main():
    session = Session()
    code = trim_code(session)
    bitline, core_bitline = cell_runs.bitline_capacitance(session, STANDBY_DROP)

    here = condition(session, code, bitline, core_bitline)
    figures = model.predict(here, code)
    if abs(session.vdd - FAILURE_VDD) < 1e-6:
        failure = figures
    else:
        failure = model.predict(condition(session, code, bitline, core_bitline, vdd=FAILURE_VDD), code)

    measured = array_read(session, code)

    figure("code", code)
    figure("bitline_ff", bitline * 1e15)
    figure("core_bitline_ff", core_bitline * 1e15)
    figure("model_wordline_v", figures["wordline_v"])
    figure("model_read_current_ua", figures["read_current_a"] * 1e6)
    figure("model_snm_mv", figures["snm_v"] * 1e3)
    figure("model_snm_3sigma_mv", figures["snm_3sigma_v"] * 1e3)
    figure("model_write_margin_mv", figures["write_margin_v"] * 1e3)
    figure("model_split_mv", figures["split_v"] * 1e3)
    figure("model_access_ns", figures["access_s"] * 1e9)
    figure("array_access_ns", measured * 1e9)
    figure("access_error_pct", model.error_pct(figures["access_s"], measured))
    figure("pfail_1v08", failure["pfail"])
    figure("pfail_snm_1v08", failure["pfail_snm"])
    figure("pfail_sense_1v08", failure["pfail_sense"])
    figure("model_snm_1v08_mv", failure["snm_v"] * 1e3)
    figure("model_split_1v08_mv", failure["split_v"] * 1e3)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["sweep"]:
            sweep()
        elif sys.argv[1:]:
            raise SimulationError(f"unknown mode {sys.argv[1]}")
        else:
            main()
    except (SimulationError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
