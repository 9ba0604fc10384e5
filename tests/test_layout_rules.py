# ----------------------------------------------------------------------------
# test_layout_rules.py  LU.b and wide-metal spacing on drawn layouts
# ----------------------------------------------------------------------------
import json
import math
import os
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "husla" / "layout_rules.py"

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)

# The venv may lack the klayout module, so both the drawing and the check
# run under PYTHON_EXE, as the Makefile runs the check.
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("probe")
for layer, datatype, left, bottom, right, top in json.loads(sys.argv[2]):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
layout.write(sys.argv[1])
"""


def python_exe():
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE is not set, so the layout check cannot run"
    return executable


def draw(path, boxes):
    rows = [[*layer, *box] for layer, box in boxes]
    subprocess.run([python_exe(), "-c", DRAW, str(path), json.dumps(rows)],
                   check=True, timeout=60)
    return path


def check(path):
    result = subprocess.run([python_exe(), str(SCRIPT), str(path)],
                            capture_output=True, text=True, timeout=120)
    figures = dict(line.split(" = ", 1) for line in result.stdout.splitlines()
                   if " = " in line)
    return result.returncode, figures


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left, bottom, right, top))]


def tied_pair(distance, y=0.0):
    """1 um N+ square whose far edge lies distance from its tie."""
    return nplus(0, y, 1, y + 1) + tie(distance, y, distance + 1, y + 1)


QUIET_METAL = [(METAL1, (-50, -50, -49.8, -49.8))]
QUIET_TIE   = tied_pair(1.0, y=-20)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(19, 21), (21, 19)])
def test_farther_tie_fails(tmp_path, first, second):
    boxes = tied_pair(first) + tied_pair(second, y=100) + QUIET_METAL
    code, figures = check(draw(tmp_path / "lu.gds", boxes))
    assert float(figures["lu_b_max_um"]) == pytest.approx(21.0, abs=0.005)
    assert code == 1


@pytest.mark.parametrize("first, second", [(19, 17), (17, 19)])
def test_nearer_tie_passes(tmp_path, first, second):
    boxes = tied_pair(first) + tied_pair(second, y=100) + QUIET_METAL
    code, figures = check(draw(tmp_path / "lu.gds", boxes))
    assert float(figures["lu_b_max_um"]) == pytest.approx(19.0, abs=0.005)
    assert code == 0


def test_oblique_tie_is_euclidean(tmp_path):
    x, y = round(19 * math.cos(math.pi / 6), 3), round(19 * math.sin(math.pi / 6), 3)
    boxes = nplus(0, 0, 1, 1) + tie(x, y, x + 1, y + 1) + QUIET_METAL
    code, figures = check(draw(tmp_path / "lu.gds", boxes))
    assert float(figures["lu_b_max_um"]) == pytest.approx(19.0, abs=0.005)
    assert code == 0


def test_far_end_of_butted_area_fails(tmp_path):
    boxes = nplus(0, 0, 30, 1) + tie(-1, 0, 0, 1) + QUIET_METAL
    code, figures = check(draw(tmp_path / "lu.gds", boxes))
    assert float(figures["lu_b_max_um"]) == pytest.approx(30.0, abs=0.005)
    assert code == 1


def test_nwell_tap_is_left_out(tmp_path):
    boxes = tied_pair(1) + nplus(0, 100, 1, 101) + [(NWELL, (-2, 98, 3, 103))] + QUIET_METAL
    code, figures = check(draw(tmp_path / "lu.gds", boxes))
    assert float(figures["lu_b_max_um"]) == pytest.approx(1.0, abs=0.005)
    assert code == 0


def test_area_without_tie_fails(tmp_path):
    code, figures = check(draw(tmp_path / "lu.gds", nplus(0, 0, 1, 1) + QUIET_METAL))
    assert figures["lu_b_max_um"].startswith("inf")
    assert code == 1


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def lines(layer, width, space, run):
    """A 5 um line of the given width and a 0.2 um neighbour beside it."""
    return [(layer, (0, 0, width, 5)), (layer, (width + space, 0, width + space + 0.2, run))]


@pytest.mark.parametrize("layer, width, space, run, found, violations", [
    (METAL1, 0.5,  0.21, 5.0, 0.21, 1),
    (METAL1, 0.5,  0.23, 5.0, 0.23, 0),
    (METAL1, 0.5,  0.21, 1.0, None, 0),
    (METAL1, 0.3,  0.21, 5.0, None, 0),
    (METAL2, 0.5,  0.23, 5.0, 0.23, 1),
    (METAL2, 0.5,  0.25, 5.0, 0.25, 0),
])
def test_wide_line_space(tmp_path, layer, width, space, run, found, violations):
    name = "metal1_wide" if layer == METAL1 else "metal2_wide"
    boxes = lines(layer, width, space, run) + QUIET_TIE + QUIET_METAL
    code, figures = check(draw(tmp_path / "metal.gds", boxes))
    if found is None:
        assert figures[f"{name}_space_min_um"].startswith("none")
    else:
        assert float(figures[f"{name}_space_min_um"]) == pytest.approx(found, abs=1e-6)
    assert int(figures[f"{name}_space_violations"]) == violations
    assert code == (1 if violations else 0)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path):
    code, figures = check(tmp_path / "absent.gds")
    assert code == 2 and not figures


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    code, figures = check(path)
    assert code == 2 and not figures


def test_layout_without_activ_fails(tmp_path):
    code, figures = check(draw(tmp_path / "bare.gds", QUIET_METAL))
    assert code == 2 and not figures
