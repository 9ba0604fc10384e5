# ----------------------------------------------------------------------------
# test_snm.py  butterfly SNM against hand-computed lobes
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from husla.snm import lobes, read_wrdata, snm

VDD   = 1.2
SWEEP = np.linspace(0.0, VDD, 241)


def inverter(threshold, gain, floor=0.0, x=SWEEP):
    """Piecewise-linear inverter crossing VDD/2 at the threshold."""
    return np.clip(VDD / 2 - gain * (x - threshold), floor, VDD)


def butterfly(threshold1, threshold2, gain=10.0, floor=0.0):
    return (SWEEP, inverter(threshold1, gain, floor),
            SWEEP, inverter(threshold2, gain, floor))


# hand values
# With gain 10 the transition is 0.12 V wide. Equal thresholds of 0.6 V give a
# square from the kink of one curve to the kink of the other, 0.54 V. Moving
# inverter 1 to 0.7 V sets each largest square between a kink and the far
# sloped segment: 0.64 - 1/11 V in the upper-left lobe, 0.54 - 1/11 V in the
# lower-right lobe.
SYMMETRIC = 0.54
WIDE      = 0.64 - 1 / 11
NARROW    = 0.54 - 1 / 11


def test_symmetric_lobes_are_equal():
    upper, lower = lobes(*butterfly(0.6, 0.6))
    assert upper == pytest.approx(SYMMETRIC, abs=2e-3)
    assert lower == pytest.approx(SYMMETRIC, abs=2e-3)


def test_shifted_threshold_gives_unequal_lobes():
    upper, lower = lobes(*butterfly(0.7, 0.6))
    assert upper == pytest.approx(WIDE, abs=2e-3)
    assert lower == pytest.approx(NARROW, abs=2e-3)


def test_worst_lobe_in_both_orders():
    assert snm(*butterfly(0.7, 0.6)) == pytest.approx(NARROW, abs=2e-3)
    assert snm(*butterfly(0.6, 0.7)) == pytest.approx(NARROW, abs=2e-3)
    upper, lower = lobes(*butterfly(0.6, 0.7))
    assert upper < lower


@pytest.mark.parametrize("threshold1, threshold2, upper, lower", [
    (0.6, 0.6, 0.4050, 0.4050),
    (0.7, 0.6, 0.4959, 0.3959),
    (0.6, 0.7, 0.3959, 0.4959),
])
def test_read_disturbed_low_level(threshold1, threshold2, upper, lower):
    # A 0.15 V floor makes the curves cross inside the plot at both stable
    # points. Expected sides come from a direct search over square corners.
    result = lobes(*butterfly(threshold1, threshold2, floor=0.15))
    assert result == pytest.approx((upper, lower), abs=1e-3)


def test_reversed_sweep_order():
    x1, y1, x2, y2 = butterfly(0.7, 0.6)
    assert snm(x1[::-1], y1[::-1], x2, y2) == pytest.approx(NARROW, abs=2e-3)


def test_smooth_curves():
    # 0.3006 V comes from a direct search over square corners on the tanh curve
    x = np.linspace(0.0, VDD, 121)
    y = VDD / 2 * (1 - np.tanh(6 * (x - 0.6)))
    assert snm(x, y, x, y) == pytest.approx(0.3006, abs=5e-4)


def test_monostable_pair_has_no_lobes():
    assert lobes(*butterfly(0.6, 0.6, gain=0.8)) == (0.0, 0.0)


def test_nan_sample_fails():
    x1, y1, x2, y2 = butterfly(0.6, 0.6)
    y1[100] = np.nan
    with pytest.raises(ValueError):
        snm(x1, y1, x2, y2)


def test_unequal_lengths_fail():
    x1, y1, x2, y2 = butterfly(0.6, 0.6)
    with pytest.raises(ValueError):
        snm(x1, y1[:-1], x2, y2)


def test_empty_curve_fails():
    with pytest.raises(ValueError):
        snm([], [], SWEEP, inverter(0.6, 10.0))


def test_rising_curve_fails():
    x1, y1, x2, y2 = butterfly(0.6, 0.6)
    with pytest.raises(ValueError):
        snm(x1, y1[::-1], x2, y2)


def test_read_wrdata(tmp_path):
    path = tmp_path / "vtc.data"
    path.write_text(" 0.000000e+00  1.200000e+00\n 6.000000e-01  6.000000e-01\n")
    x, y = read_wrdata(path)
    assert list(x) == [0.0, 0.6]
    assert list(y) == [1.2, 0.6]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.data")


@pytest.mark.parametrize("text", [
    "0.0 1.2\n0.6 0.6a\n",
    "0.0 1.2\n0.6\n",
    "0.0 1.2\n0.6 nan\n",
    "\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "vtc.data"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)
