#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write_margin.py  bitline level that still flips the cell
# ----------------------------------------------------------------------------
import sys

import numpy as np

from husla import write_margin
from husla.ngspice import Session, SimulationError, figure

RAMP_START = 10e-9
RAMP_END   = 110e-9

# One cell, both sides in turn. The held side first writes the state that the
# ramped side must then overturn, through the same bitlines.
# trtol=1 keeps the step control honest through the flip. At the default a
# few mismatch samples (tt 13, sf_cold 12) stopped there with 'timestep too
# small' on the wordline.
DECK = """
.option trtol=1
.param side=0
VDD  vdd 0 {vdd}
VSS  vss 0 0
VWL  wls 0 {vdd}
RWL  wls wl 1k
CWL  wl  0 25f
VBL  bls  0 PWL(0 {vdd} 1n {vdd} 1.2n {vdd*(1-side)} 5n {vdd*(1-side)} 5.2n {vdd} 10n {vdd} 110n {vdd*side})
VBLB blbs 0 PWL(0 {vdd} 1n {vdd} 1.2n {vdd*side} 5n {vdd*side} 5.2n {vdd} 10n {vdd} 110n {vdd*(1-side)})
RBL  bls  bl  200
RBLB blbs blb 200
CBL  bl  0 21f
CBLB blb 0 21f
XCELL bl blb wl vdd vss husla_bitcell
.control
save v(bl) v(blb) v(xcell.q) v(xcell.qb)
alterparam side=0
reset
tran 0.5n 110n
wrdata wm_side0.txt v(bl) v(xcell.q)
alterparam side=1
reset
tran 0.5n 110n
wrdata wm_side1.txt v(blb) v(xcell.qb)
echo "@@ done = 1"
.endc
"""


def side(session, name):
    data = session.table(name)
    if data.shape[1] != 4:
        raise SimulationError(f"{name} has the wrong columns")
    time, bitline, node = data[:, 0], data[:, 1], data[:, 3]
    ramp = time >= RAMP_START + 1e-10
    bitline, node = bitline[ramp], node[ramp]
    bitline, index = np.unique(bitline, return_index=True)
    return bitline, node[index]


def main():
    session = Session()
    results = session.run("write_margin", DECK)
    if results.get("done") != 1:
        raise SimulationError("write margin deck did not finish")
    try:
        margin, worst = write_margin.write_margin(side(session, "wm_side0.txt"),
                                                  side(session, "wm_side1.txt"), session.vdd)
    except ValueError as error:
        raise SimulationError(f"write sweep rejected: {error}") from error
    figure("margin_mv", margin * 1e3)
    figure("worst_side", worst)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"write_margin: {error}", file=sys.stderr)
        sys.exit(1)
