# ----------------------------------------------------------------------------
# test_crossings_table.py  figures of the crossing runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import crossings_table  # noqa: E402

LOG = """signoff 1.6c: husla (models, ihp-sg13g2)
snm ss_cold sample 1: code=5, wl_v=0.66, snm_mv=301.2, lobe_upper_mv=301.2, lobe_lower_mv=310
write_margin ss_cold sample 1: margin_mv=250.5, worst_side=1
sense_offset ss_cold sample 1: offset_mv=-3.1
trim ss_cold temp=-40 vdd=1.08: code=6, wl_level_v=0.7, wl_error_mv=80, replica_dc_mv=1.2
march_rows ss_cold sample 1: code=6, bit_errors=0, access_ns=5.4, replica_error_mv=4, split_mv=90, wl_overshoot_mv=12, precharge_gap_ps=150
row access_time, met on the schematic: 5.4 ns (at most 8) at ss_cold sample 1
"""


def test_figures_are_read_by_bench_and_name():
    found = crossings_table.figures(LOG)
    assert found[("snm", "snm_mv")] == 301.2
    assert found[("trim", "wl_level_v")] == 0.7
    assert found[("march_rows", "precharge_gap_ps")] == 150
    assert ("row", "access_time") not in found


def test_mismatch_range_keeps_both_ends():
    line = "march_rows ss_cold mismatch: code=6, access_ns=5.681..5.842(sigma 0.114), split_mv=-2..36(sigma 1)"
    found = crossings_table.figures(line)
    assert found[("march_rows", "access_ns")] == (5.681, 5.842)
    assert found[("march_rows", "split_mv")] == (-2.0, 36.0)
    assert found[("march_rows", "code")] == 6
    assert crossings_table.cell(found[("march_rows", "access_ns")]) == "5.681 to 5.842"


def test_first_of_repeated_lines_is_kept():
    text = ("trim ss_cold temp=27 vdd=1.2: code=6, wl_level_v=0.78\n"
            "trim ss_cold temp=-40 vdd=1.2: code=6, wl_level_v=0.74\n")
    assert crossings_table.figures(text)[("trim", "wl_level_v")] == 0.78
    reversed_text = "\n".join(reversed(text.strip().splitlines()))
    assert crossings_table.figures(reversed_text)[("trim", "wl_level_v")] == 0.74


def test_table_lists_every_case(tmp_path):
    for case in crossings_table.CASES:
        (tmp_path / f"{case}.log").write_text(LOG)
    text = crossings_table.table(tmp_path)
    assert text.count("   * - ") == len(crossings_table.CASES) + 1
    assert "     - 301.2" in text


def test_missing_case_fails(tmp_path):
    with pytest.raises(crossings_table.TableError, match="missing"):
        crossings_table.table(tmp_path)


def test_missing_figure_fails(tmp_path):
    for case in crossings_table.CASES:
        (tmp_path / f"{case}.log").write_text(LOG.replace("split_mv=90, ", ""))
    with pytest.raises(crossings_table.TableError, match="split_mv"):
        crossings_table.table(tmp_path)


# trimmed wordline against supply and temperature
def test_sweep_is_a_grid_by_temperature_and_supply():
    text = "\n".join(f"trim tt temp={temp} vdd={vdd}: code=4, wl_level_v={0.5 + vdd / 10 + temp / 1000:.4f}"
                     for temp in (-40, 27, 125) for vdd in (1.08, 1.2, 1.32))
    table = crossings_table.sweep(text)
    assert "   * - -40 C" in table and "     - 1.32 V" in table
    assert "   * - 27 C\n     - 0.635 V\n     - 0.647 V\n     - 0.659 V" in table


def test_sweep_with_a_hole_fails():
    text = "trim tt temp=27 vdd=1.2: wl_level_v=0.78\ntrim tt temp=125 vdd=1.32: wl_level_v=0.9"
    with pytest.raises(crossings_table.TableError, match="grid"):
        crossings_table.sweep(text)


# mismatch summary
import mismatch_summary  # noqa: E402


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},tt sample {index},{value},mV,schematic"
                                                 for index, (row, value) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_summary_of_known_values(tmp_path):
    write_values(tmp_path / "values.csv", [("a", 2.0), ("a", 4.0), ("a", 6.0), ("b", 1.0), ("b", 1.0)])
    result = mismatch_summary.summary(tmp_path / "values.csv", ["a", "b"])
    assert result["a"] == (3, 4.0, 2.0)
    assert result["b"][2] == 0.0


def test_summary_of_a_missing_row_fails(tmp_path):
    write_values(tmp_path / "values.csv", [("a", 2.0), ("a", 4.0)])
    with pytest.raises(mismatch_summary.SummaryError, match="b has 0"):
        mismatch_summary.summary(tmp_path / "values.csv", ["a", "b"])


def test_summary_of_a_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", [("a", "nan-ish"), ("a", 4.0)])
    with pytest.raises(mismatch_summary.SummaryError, match="garbled"):
        mismatch_summary.summary(tmp_path / "values.csv", ["a"])
