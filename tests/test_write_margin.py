# ----------------------------------------------------------------------------
# test_write_margin.py  flip level on a synthetic cell
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from husla.write_margin import flip_level, read_sweep, write_margin

VDD   = 1.2
SWEEP = np.linspace(0.0, VDD, 121)


def cell(threshold, width=0.02, bitline=SWEEP):
    """Storage node after the write, low wherever the bitline sat below the threshold."""
    return VDD / (1 + np.exp(-(bitline - threshold) / width))


def test_known_flip_level():
    assert flip_level(SWEEP, cell(0.2345), VDD) == pytest.approx(0.2345, abs=1e-3)


def test_sweep_order_does_not_matter():
    assert flip_level(SWEEP[::-1], cell(0.2345)[::-1], VDD) == pytest.approx(0.2345, abs=1e-3)


def test_worst_side_in_both_orders():
    strong = (SWEEP, cell(0.34))
    weak = (SWEEP, cell(0.21))
    margin, side = write_margin(weak, strong, VDD)
    assert margin == pytest.approx(0.21, abs=1e-3)
    assert side == 0
    margin, side = write_margin(strong, weak, VDD)
    assert margin == pytest.approx(0.21, abs=1e-3)
    assert side == 1


def test_threshold_follows_supply():
    # Against a 0.6 V supply the node counts as flipped below 0.3 V, a quarter
    # of the 1.2 V swing, reached ln(3) widths before the midpoint.
    expected = 0.30 - 0.02 * np.log(3)
    assert flip_level(SWEEP, cell(0.30), VDD / 2) == pytest.approx(expected, abs=1e-3)


def test_node_starting_low_fails():
    with pytest.raises(ValueError):
        flip_level(SWEEP, VDD - cell(0.30), VDD)


def test_never_flips_fails():
    with pytest.raises(ValueError, match="never"):
        flip_level(SWEEP, np.full(SWEEP.size, VDD), VDD)


def test_flips_everywhere_fails():
    with pytest.raises(ValueError, match="every"):
        flip_level(SWEEP, np.zeros(SWEEP.size), VDD)


def test_split_flip_region_fails():
    node = cell(0.30)
    node[5] = VDD
    with pytest.raises(ValueError, match="lowest"):
        flip_level(SWEEP, node, VDD)


@pytest.mark.parametrize("bitline, node", [
    (SWEEP, cell(0.30)[:-1]),
    ([], []),
    (SWEEP, np.where(SWEEP > 0.5, np.nan, cell(0.30))),
])
def test_bad_sweep_fails(bitline, node):
    with pytest.raises(ValueError):
        flip_level(bitline, node, VDD)


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.data"
    path.write_text("".join(f" {b:.6e}  {q:.6e}\n" for b, q in zip(SWEEP, cell(0.25))))
    assert flip_level(*read_sweep(path), VDD) == pytest.approx(0.25, abs=1e-3)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sweep(tmp_path / "absent.data")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.data"
    path.write_text(" 0.0 0.0\n 0.1 0.0 x\n")
    with pytest.raises(ValueError):
        read_sweep(path)
