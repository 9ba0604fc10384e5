# ----------------------------------------------------------------------------
# test_sense_offset.py  tests of the sense amplifier offset bench
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sense_offset.py"
sys.path.insert(0, str(ROOT / "benches"))

import sense_offset as bench

VDD = 1.2
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"


# ---------------------------------------------------------------- analysis
def comparator(offset, held_band=0.0, flipped_at=None):
    """Steps a clean comparator with this offset would give the deck."""
    points = []
    lower, upper = -bench.RANGE, bench.RANGE
    splits = [upper, lower]

    def call(split):
        if flipped_at is not None and abs(split - flipped_at) < 1e-9:
            return VDD, 0.0
        if abs(split - offset) < held_band:
            return 0.0, VDD
        return (VDD, VDD) if split > offset else (0.0, 0.0)

    for step in range(bench.BISECTIONS + 4):
        if step >= 2:
            middle = (lower + upper) / 2
            if step < bench.BISECTIONS + 2:
                split = middle
            elif step == bench.BISECTIONS + 2:
                split = middle + bench.CHECK
            else:
                split = middle - bench.CHECK
        else:
            split = splits[step]
        from_low, from_high = call(split)
        points.append({"split": split, "preset_low": 0.0, "from_low": from_low,
                       "preset_high": VDD, "from_high": from_high})
        if 2 <= step < bench.BISECTIONS + 2:
            if from_low > VDD / 2:
                upper = split
            else:
                lower = split
    return points


@pytest.mark.parametrize("offset", [0.0123, -0.0071])
def test_known_offset_either_sign(offset):
    result = bench.offset_from(comparator(offset), VDD)
    assert result == pytest.approx(offset, abs=1e-4)


def test_held_near_threshold_accepted():
    result = bench.offset_from(comparator(0.004, held_band=0.0002), VDD)
    assert result == pytest.approx(0.004, abs=3e-4)


def test_wide_held_band_fails():
    with pytest.raises(bench.OffsetError):
        bench.offset_from(comparator(0.004, held_band=0.003), VDD)


def test_flipped_far_from_threshold_fails():
    points = comparator(0.004, flipped_at=0.0)
    with pytest.raises(bench.OffsetError):
        bench.offset_from(points, VDD)


def test_offset_outside_range_fails():
    with pytest.raises(bench.OffsetError):
        bench.offset_from(comparator(0.075), VDD)


def test_preset_not_taken_fails():
    points = comparator(0.002)
    points[5]["preset_high"] = 0.0
    with pytest.raises(bench.OffsetError):
        bench.offset_from(points, VDD)


def test_undecided_output_fails():
    points = comparator(0.002)
    points[4]["from_low"] = VDD / 2
    with pytest.raises(bench.OffsetError):
        bench.offset_from(points, VDD)


def test_wrong_split_sequence_fails():
    points = comparator(0.002)
    points[6]["split"] += 0.001
    with pytest.raises(bench.OffsetError):
        bench.offset_from(points, VDD)


def test_missing_result_fails():
    results = {}
    for step, point in enumerate(comparator(0.002)):
        for field, value in point.items():
            results[f"{field}_{step}"] = value
    del results["from_high_7"]
    with pytest.raises(bench.OffsetError):
        bench.points_from(results)


# ---------------------------------------------------------------- simulation
def run_bench(tmp_path, netlist_text, library=MODELS):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} mos_tt\n.temp 27\n.param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="27",
                       SIGNOFF_CORNER="tt", SIGNOFF_SEED="")
    return subprocess.run([sys.executable, str(BENCH)], env=environment,
                          capture_output=True, text=True, timeout=300)


def shifted_amplifier(shift):
    """The real amplifier with a fixed source in series with its BL input."""
    core = (ROOT / "cells" / "husla_sense_amp.spice").read_text()
    core = core.replace("husla_sense_amp", "husla_sense_core")
    return core + (
        ".subckt husla_sense_amp BL BLB SAE Q VDD VSS\n"
        f"VSHIFT BL_SHIFTED BL DC {shift}\n"
        "XCORE BL_SHIFTED BLB SAE Q VDD VSS husla_sense_core\n"
        ".ends husla_sense_amp\n")


@pytest.mark.parametrize("shift", [0.015, -0.025])
def test_series_source_moves_offset(tmp_path, shift):
    process = run_bench(tmp_path, shifted_amplifier(shift))
    assert process.returncode == 0, process.stderr
    lines = process.stdout.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("offset_mv = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(-shift * 1e3, abs=0.5)


def test_missing_netlist_fails(tmp_path):
    process = run_bench(tmp_path, None)
    assert process.returncode != 0
    assert "offset_mv" not in process.stdout


def test_netlist_without_amplifier_fails(tmp_path):
    process = run_bench(tmp_path, (ROOT / "cells" / "husla_precharge.spice").read_text())
    assert process.returncode != 0
    assert "offset_mv" not in process.stdout


def test_unknown_kit_fails(tmp_path):
    text = (ROOT / "cells" / "husla_sense_amp.spice").read_text()
    process = run_bench(tmp_path, text, library="/opt/pdk/nokit/models/cornerMOSlv.lib")
    assert process.returncode != 0
    assert "offset_mv" not in process.stdout
