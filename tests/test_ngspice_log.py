# ----------------------------------------------------------------------------
# test_ngspice_log.py  warnings that void a run
# ----------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from husla.ngspice import Session, SimulationError, check_log

DECK = """
R1 a 0 1k
C1 a 0 1p
X1 a 0 pair
.subckt pair p n
R2 p m 1k
R3 m n 1k
.ends
{state}
.control
tran 1n 5n
echo "@@ done = 1"
.endc
"""


def session_in(folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                      SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    return Session()


def test_clean_log_passes():
    check_log("Note: Simulation executed from .control section\n")


@pytest.mark.parametrize("warning", ["Warning : IC on non-existent node - x1.q, ignored",
                                     "Warning : Nodeset on non-existent node - x1.zz, ignored"])
def test_missing_node_warning_fails(warning):
    with pytest.raises(SimulationError, match="non-existent node"):
        check_log(f"Circuit: test\n{warning}\n")


def test_ic_on_a_real_node_runs(tmp_path):
    session = session_in(tmp_path / "good")
    results = session.run("good", DECK.format(state=".ic v(a)=1 v(x1.m)=0.5"))
    assert results["done"] == 1


@pytest.mark.parametrize("state", [".ic v(a)=1 v(x1.q)=0.5", ".nodeset v(x1.zz)=0.2"])
def test_ic_on_a_missing_node_voids_the_run(tmp_path, state):
    session = session_in(tmp_path / "bad")
    with pytest.raises(SimulationError, match="non-existent node"):
        session.run("bad", DECK.format(state=state))
