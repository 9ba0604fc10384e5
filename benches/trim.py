#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  trimmed read wordline level against the target
# ----------------------------------------------------------------------------
import sys

from husla import wordline
from husla.ngspice import Session, SimulationError, figure

ROW_CELLS = 16


def main():
    session = Session()
    row = [f"XC{cell} vdd vdd wl vdd vss husla_bitcell" for cell in range(ROW_CELLS)]
    netlist = wordline.circuit(row)
    code, _ = wordline.trim(session, netlist)

    control = [".control"] + wordline.set_code(code) + [
        "op", 'echo "@@ wl = $&v(wl)"', 'echo "@@ vrep = $&v(vrep)"', ".endc"]
    results = session.run("trim_level", netlist + "\n" + "\n".join(control),
                          include=wordline.INCLUDES)
    for name in ("wl", "vrep"):
        if name not in results:
            raise SimulationError(f"level run printed no {name}")

    figure("code", code)
    figure("wl_level_v", results["wl"])
    figure("wl_error_mv", abs(results["wl"] - wordline.production_trim.TARGET) * 1e3)
    figure("replica_dc_mv", abs(results["vrep"] - results["wl"]) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
