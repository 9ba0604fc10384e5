#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# snm.py  read SNM of the bitcell on the trimmed wordline
# ----------------------------------------------------------------------------
import sys

from husla import cells, snm, wordline
from husla.ngspice import Session, SimulationError, figure

STEP = 0.002


def main():
    session = Session()
    open_cell = cells.open_loop_bitcell(session.netlist.read_text())
    load = [open_cell,
            "VX x 0 0",
            "XCELL vdd vdd wl vdd vss x x husla_bitcell_open"]
    netlist = wordline.circuit(load)
    code, _ = wordline.trim(session, netlist)

    control = [".control"] + wordline.set_code(code) + [
        "op", 'echo "@@ wl = $&v(wl)"',
        f"dc VX 0 {session.vdd} {STEP}",
        "wrdata snm_curves.txt v(xcell.qb) v(xcell.q)",
        ".endc"]
    results = session.run("snm_butterfly", netlist + "\n" + "\n".join(control),
                          include=wordline.INCLUDES)
    if "wl" not in results:
        raise SimulationError("butterfly run printed no wordline level")

    data = session.table("snm_curves.txt")
    if data.shape[1] != 4:
        raise SimulationError("butterfly curves have the wrong columns")
    sweep, complement, true = data[:, 0], data[:, 1], data[:, 3]
    try:
        upper, lower = snm.lobes(sweep, complement, sweep, true)
    except ValueError as error:
        raise SimulationError(f"butterfly curves rejected: {error}") from error

    figure("code", code)
    figure("wl_v", results["wl"])
    figure("snm_mv", min(upper, lower) * 1e3)
    figure("lobe_upper_mv", upper * 1e3)
    figure("lobe_lower_mv", lower * 1e3)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"snm: {error}", file=sys.stderr)
        sys.exit(1)
