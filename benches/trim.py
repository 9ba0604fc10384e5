#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  trimmed read wordline level of the macro
# ----------------------------------------------------------------------------
import sys

from husla import macro
from husla import trim as production_trim
from husla.macro import Cycle
from husla.ngspice import Session, SimulationError, figure

HOLD = 40e-9


def main():
    session = Session()
    code, _ = macro.trim(session)

    # the same read held open, now at the corner and on the chosen code
    cycles = [Cycle("standby"), Cycle("read", 0)]
    stop = macro.rise(1) + HOLD
    time, vectors = macro.run(session, "trim_level", cycles, code,
                              probes=["v(xmacro.wl0)", "v(xmacro.xrep.dwl)"],
                              stop=stop, held=1, vrep_start=production_trim.TARGET)
    wordline = macro.value_at(time, vectors["v(xmacro.wl0)"], stop - 1e-9)
    replica = macro.value_at(time, vectors["v(xmacro.xrep.dwl)"], stop - 1e-9)

    figure("code", code)
    figure("wl_level_v", wordline)
    figure("wl_error_mv", abs(wordline - production_trim.TARGET) * 1e3)
    figure("replica_dc_mv", abs(replica - wordline) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
