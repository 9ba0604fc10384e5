# ----------------------------------------------------------------------------
# test_cell_runs.py  netlist reading of the model's block runs
# ----------------------------------------------------------------------------
import pytest

from husla import cell_runs
from husla.ngspice import SimulationError

CELL = """.subckt husla_bitcell BL BLB WL VDD VSS
XMA1 BL  WL Q   VSS sg13_lv_nmos w=0.30u l=0.13u
XMP1 Q   QB VDD VDD sg13_lv_pmos w=0.15u l=0.15u
.ends husla_bitcell"""

CLAMP = ".subckt husla_clamp VCL TRIM0 TRIM1 TRIM2 RDE BST IREF VDD VSS\n" + "\n".join(
    f"XMC{index} VCL G{index} VDD VDD sg13_lv_pmos w={width}u l=0.5u"
    for index, width in enumerate([9, 3, 4, 6, 10, 16, 24, 40])) + "\nXMB1 NB IREF VSS VSS sg13_lv_nmos w=2u l=2u\n.ends"


def test_devices_reads_sizes():
    found = cell_runs.devices(CELL.splitlines())
    assert found == [("XMA1", "sg13_lv_nmos", "WL", pytest.approx(0.30e-6), pytest.approx(0.13e-6)),
                     ("XMP1", "sg13_lv_pmos", "QB", pytest.approx(0.15e-6), pytest.approx(0.15e-6))]


def test_devices_needs_sizes():
    with pytest.raises(SimulationError):
        cell_runs.devices([".subckt x a", "XM1 a b c d sg13_lv_nmos w=1u"])
    with pytest.raises(SimulationError):
        cell_runs.devices([".subckt x a", "R1 a 0 1k"])


def test_shift_gates_signs():
    text, params = cell_runs.shift_gates(CELL, "husla_bitcell", "husla_bitcell_shift")
    assert params == ["sh_xma1", "sh_xmp1"]
    assert "VSHxma1 g_xma1 WL {-1*sh_xma1}" in text
    assert "VSHxmp1 g_xmp1 QB {1*sh_xmp1}" in text
    assert "XMA1 BL g_xma1 Q VSS sg13_lv_nmos" in text
    assert text.splitlines()[1].startswith(".subckt husla_bitcell_shift BL BLB WL VDD VSS")
    assert text.rstrip().endswith(".ends husla_bitcell_shift")


def test_shift_gates_needs_the_named_cell():
    with pytest.raises(SimulationError):
        cell_runs.shift_gates(CELL, "husla_clamp", "shifted")


def test_device_sigmas_follow_pelgrom():
    sigmas = cell_runs.device_sigmas(cell_runs.devices(CELL.splitlines()),
                                     {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022})
    assert sigmas["xma1"] == pytest.approx(0.019748, rel=1e-4)
    assert sigmas["xmp1"] == pytest.approx(0.014667, rel=1e-4)


def test_clamp_widths_are_cumulative():
    widths, length = cell_runs.clamp_widths(CLAMP)
    assert widths == pytest.approx([9e-6, 12e-6, 16e-6, 22e-6, 32e-6, 48e-6, 72e-6, 112e-6])
    assert length == pytest.approx(0.5e-6)


def test_clamp_widths_need_every_segment():
    with pytest.raises(SimulationError):
        cell_runs.clamp_widths(CLAMP.replace("XMC7", "XMX7"))
