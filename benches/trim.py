#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  trimmed read wordline level of the macro
# ----------------------------------------------------------------------------
import sys

from husla import macro
from husla import trim as production_trim
from husla.ngspice import Session, SimulationError, figure


def main():
    session = Session()
    wordline_name = f"v({macro.core_net('wl0', macro.flat_core(session))})"
    code, points = macro.trim(session, probes=[wordline_name])

    # the same read held open, now at the corner and on the chosen code
    if (session.temp, session.vdd) == (macro.TRIM_TEMP, macro.TRIM_VDD):
        point = points[code]
    else:
        point = macro.held_read(session, "trim_level", codes=[code], probes=[wordline_name])[code]
    wordline = point[wordline_name]

    figure("code", code)
    figure("wl_level_v", wordline)
    figure("wl_error_mv", abs(wordline - production_trim.TARGET) * 1e3)
    figure("replica_dc_mv", abs(point["v(vrep)"] - wordline) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
