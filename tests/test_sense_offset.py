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
COLUMN = ("husla_sense_amp", "husla_precharge", "husla_write_driver", "husla_bitcell")

GAIN = 0.86          # split over draw seen on the drawn bitline
INJECTION = 0.0003   # V, split left by the precharge release
LEVEL = 1.228        # V, bitlines at the SAE edge


# ---------------------------------------------------------------- analysis
def comparator(offset, held_band=0.0, flipped_at=None, gain=GAIN, bend=0.0):
    """Steps that a clean comparator with this offset in split would give the deck."""
    points = []
    lower, upper = -bench.RANGE, bench.RANGE
    draws = [upper, lower]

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
                draw = middle
            elif step == bench.BISECTIONS + 2:
                draw = middle + bench.CHECK
            else:
                draw = middle - bench.CHECK
        else:
            draw = draws[step]
        split = INJECTION + gain * draw + bend * draw * draw
        from_low, from_high = call(split)
        points.append({"draw": draw,
                       "bl_low": LEVEL + split / 2, "blb_low": LEVEL - split / 2,
                       "bl_high": LEVEL + split / 2, "blb_high": LEVEL - split / 2,
                       "preset_low": 0.0, "from_low": from_low,
                       "preset_high": VDD, "from_high": from_high})
        if 2 <= step < bench.BISECTIONS + 2:
            if from_low > VDD / 2:
                upper = draw
            else:
                lower = draw
    return points


@pytest.mark.parametrize("offset", [0.0123, -0.0071])
def test_known_offset_either_sign(offset):
    result = bench.offset_from(comparator(offset), VDD)
    assert result == pytest.approx(offset, abs=1e-4)


def test_offset_is_in_split_not_in_draw():
    result = bench.offset_from(comparator(0.0123, gain=1.3), VDD)
    assert result == pytest.approx(0.0123, abs=1e-4)


def test_held_near_threshold_accepted():
    result = bench.offset_from(comparator(0.004, held_band=0.0002), VDD)
    assert result == pytest.approx(0.004, abs=3e-4)


def test_wide_held_band_fails():
    with pytest.raises(bench.OffsetError):
        bench.offset_from(comparator(0.004, held_band=0.003), VDD)


def test_flipped_far_from_threshold_fails():
    points = comparator(0.004, flipped_at=INJECTION)
    with pytest.raises(bench.OffsetError):
        bench.offset_from(points, VDD)


def test_offset_outside_range_fails():
    with pytest.raises(bench.OffsetError):
        bench.offset_from(comparator(0.095), VDD)


@pytest.mark.parametrize("gain", [0.43, 1.72])
def test_split_gain_off_by_two_fails(gain):
    with pytest.raises(bench.OffsetError):
        bench.offset_from(comparator(0.004, gain=gain), VDD)


def test_bent_split_fails():
    with pytest.raises(bench.OffsetError):
        bench.offset_from(comparator(0.004, bend=1.0), VDD)


def test_test_phases_that_disagree_fail():
    points = comparator(0.002)
    points[7]["bl_high"] += 0.002
    with pytest.raises(bench.OffsetError):
        bench.offset_from(points, VDD)


def test_unmeasured_bitline_fails():
    points = comparator(0.002)
    points[3]["blb_low"] = -1
    with pytest.raises(bench.OffsetError):
        bench.offset_from(points, VDD)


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


def test_wrong_draw_sequence_fails():
    points = comparator(0.002)
    points[6]["draw"] += 0.001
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


def test_draw_current_matches_the_split():
    assert bench.draw_current(-0.030) == pytest.approx(0.030 * bench.BITLINE_EST / bench.DRAW_WIDTH)


# ---------------------------------------------------------------- simulation
def column_cells(sense_amp=None):
    texts = [(ROOT / "cells" / f"{name}.spice").read_text() for name in COLUMN[1:]]
    return (sense_amp or (ROOT / "cells" / "husla_sense_amp.spice").read_text()) + "\n".join(texts)


def run_bench(tmp_path, netlist_text, library=MODELS):
    tmp_path.mkdir(parents=True, exist_ok=True)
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


def offset_printed(process):
    assert process.returncode == 0, process.stderr
    lines = process.stdout.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("offset_mv = ")
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("shift", [0.015, -0.025])
def test_series_source_moves_offset(tmp_path, shift):
    balanced = offset_printed(run_bench(tmp_path / "balanced", column_cells()))
    shifted = offset_printed(run_bench(tmp_path / "shifted", column_cells(shifted_amplifier(shift))))
    assert abs(balanced) < 1.0
    assert shifted - balanced == pytest.approx(-shift * 1e3, abs=0.5)


def test_missing_netlist_fails(tmp_path):
    process = run_bench(tmp_path, None)
    assert process.returncode != 0
    assert "offset_mv" not in process.stdout


def test_netlist_without_amplifier_fails(tmp_path):
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in COLUMN[1:])
    process = run_bench(tmp_path, text)
    assert process.returncode != 0
    assert "offset_mv" not in process.stdout


def test_netlist_without_bitcell_fails(tmp_path):
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in COLUMN[:3])
    process = run_bench(tmp_path, text)
    assert process.returncode != 0
    assert "offset_mv" not in process.stdout


def test_unknown_kit_fails(tmp_path):
    process = run_bench(tmp_path, column_cells(), library="/opt/pdk/nokit/models/cornerMOSlv.lib")
    assert process.returncode != 0
    assert "offset_mv" not in process.stdout
