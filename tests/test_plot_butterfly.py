# ----------------------------------------------------------------------------
# test_plot_butterfly.py  squares of the datasheet butterfly plot
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plot_butterfly  # noqa: E402

VDD   = 1.2
SWEEP = np.linspace(0.0, VDD, 241)


def inverter(threshold, gain=10.0):
    """Piecewise-linear inverter crossing VDD/2 at the threshold."""
    return np.clip(VDD / 2 - gain * (SWEEP - threshold), 0.0, VDD)


def write_curves(folder, complement, true):
    lines = [f"{x:.6e} {qb:.6e} {x:.6e} {q:.6e}" for x, qb, q in zip(SWEEP, complement, true)]
    (folder / "snm_curves.txt").write_text("\n".join(lines) + "\n")


# hand values
# Two equal inverters with gain 10 switch over 0.54 to 0.66 V. The upper-left
# lobe is then the square from (0, 0.66) to (0.54, 1.2), and the lower-right
# lobe its mirror from (0.66, 0) to (1.2, 0.54).
SIDE = 0.54


def test_symmetric_squares_sit_in_their_lobes():
    curve = inverter(0.6)
    upper, lower = plot_butterfly.squares(SWEEP, curve, SWEEP, curve)
    assert upper == pytest.approx((0.0, 0.66, SIDE), abs=2e-3)
    assert lower == pytest.approx((0.66, 0.0, SIDE), abs=2e-3)


def test_shifted_inverter_moves_the_small_square():
    # Inverter 1 at 0.7 V leaves the lower-right lobe with 0.54 - 1/11 V.
    # Its square's lower-left corner lies on curve 1, the upper-right on curve 2.
    first, second = inverter(0.7), inverter(0.6)
    upper, lower = plot_butterfly.squares(SWEEP, first, SWEEP, second)
    assert lower[2] == pytest.approx(0.54 - 1 / 11, abs=2e-3)
    assert upper[2] == pytest.approx(0.64 - 1 / 11, abs=2e-3)
    q, qb, side = lower
    assert np.interp(q, SWEEP, first) == pytest.approx(qb, abs=2e-3)
    assert np.interp(qb + side, SWEEP, second) == pytest.approx(q + side, abs=2e-3)


def test_read_curves(tmp_path):
    write_curves(tmp_path, inverter(0.6), inverter(0.65))
    sweep, complement, true = plot_butterfly.read_curves(tmp_path)
    assert sweep == pytest.approx(SWEEP)
    assert complement == pytest.approx(inverter(0.6))
    assert true == pytest.approx(inverter(0.65))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_butterfly.read_curves(tmp_path)


@pytest.mark.parametrize("text", [
    "0 1.2 0 1.2\n0.6 0.6a 0.6 0.6\n1.2 0 1.2 0\n",
    "0 1.2 0 1.2\n0.6 0.6 0.6\n1.2 0 1.2 0\n",
    "0 1.2 0 1.2\n0.6 0.6 0.7 0.6\n1.2 0 1.2 0\n",
    "\n",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "snm_curves.txt").write_text(text)
    with pytest.raises(ValueError):
        plot_butterfly.read_curves(tmp_path)


def test_missing_folder_stops_the_plot(tmp_path):
    with pytest.raises(SystemExit):
        plot_butterfly.main([tmp_path / "absent"], tmp_path / "butterfly.png")
