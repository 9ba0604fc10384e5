# ----------------------------------------------------------------------------
# test_model.py  equations of the macro model
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from husla import model

TEMP = 27.0


def clamp():
    return model.Clamp(vt=0.30, slope=1.5, ispec=1e-7, length=0.5e-6)


def condition(**changes):
    values = dict(vdd=1.2, temp=TEMP, bleed=16e-6, widths=[10e-6 * (index + 1) for index in range(8)],
                  clamp=clamp(), path=model.ReadPath(1e-4, 0.40, 2.0), margin=model.ReadMargin(0.45, 2000.0),
                  snm_sigma=0.010, access_sigma=0.02, write_margin=0.40,
                  bitline=30e-15, clk_to_wl=1.0e-9, clk_to_sae=2.0e-9, sense_t0=0.3e-9,
                  sense_tau=0.1e-9, sense_ref=0.1, offset_sigma=0.008)
    values.update(changes)
    return model.Condition(**values)


# thermal voltage and clamp
def test_thermal_voltage_at_27_c():
    assert model.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-3)


def test_clamp_current_at_threshold_is_ln2_squared():
    # hand-worked: Ispec W/L ln(2)^2 = 1e-7 * 10 * 0.48045
    assert model.clamp_current(0.30, 5e-6, clamp(), TEMP) == pytest.approx(4.8045e-7, rel=1e-4)


def test_clamp_vgs_inverts_the_current():
    current = model.clamp_current(0.45, 20e-6, clamp(), TEMP)
    assert model.clamp_vgs(current, 20e-6, clamp(), TEMP) == pytest.approx(0.45, abs=1e-9)


def test_wider_clamp_drops_less():
    narrow = model.clamp_vgs(16e-6, 9e-6, clamp(), TEMP)
    wide = model.clamp_vgs(16e-6, 112e-6, clamp(), TEMP)
    assert wide < narrow
    assert model.read_wordline(1.2, 16e-6, 112e-6, clamp(), TEMP) > model.read_wordline(1.2, 16e-6, 9e-6, clamp(), TEMP)


def test_clamp_fit_recovers_its_parameters():
    truth = model.Clamp(vt=0.34, slope=1.1, ispec=1.2e-7, length=0.5e-6)
    currents, widths = np.meshgrid([8e-6, 16e-6, 32e-6], [9e-6, 22e-6, 48e-6, 112e-6])
    vgs = model.clamp_vgs(currents, widths, truth, TEMP)
    fitted = model.fit_clamp(currents, widths, vgs, 0.5e-6, TEMP)
    assert fitted.vt == pytest.approx(0.34, abs=2e-3)
    assert fitted.slope == pytest.approx(1.1, rel=1e-2)


@pytest.mark.parametrize("vgs", [[0.4, 0.41, float("nan"), 0.43], [0.4, 0.41]])
def test_clamp_fit_rejects_garbled_or_short_points(vgs):
    size = len(vgs)
    with pytest.raises(model.ModelError):
        model.fit_clamp([16e-6] * size, [10e-6 * (index + 1) for index in range(size)], vgs, 0.5e-6, TEMP)


def test_clamp_vgs_needs_a_current():
    with pytest.raises(model.ModelError):
        model.clamp_vgs(0.0, 10e-6, clamp(), TEMP)


# read current
def test_read_current_known_answer():
    # 1e-4 * (0.9 - 0.4)^2
    assert model.read_current(0.9, model.ReadPath(1e-4, 0.4, 2.0)) == pytest.approx(2.5e-5)
    assert model.read_current(0.3, model.ReadPath(1e-4, 0.4, 2.0)) == 0.0


def test_read_path_fit_recovers_alpha():
    wordline = np.linspace(0.0, 1.2, 121)
    current = model.read_current(wordline, model.ReadPath(1.4e-4, 0.42, 1.8)) + 1e-12
    fitted = model.fit_read_path(wordline, current, 0.54)
    assert fitted.alpha == pytest.approx(1.8, rel=1e-2)
    assert fitted.vt == pytest.approx(0.42, abs=5e-3)


def test_read_path_fit_needs_points():
    with pytest.raises(model.ModelError):
        model.fit_read_path([0.1, 0.2, 0.3], [1e-9, 2e-9, 3e-9], 0.5)


def test_current_sigma_known_answer():
    # alpha sigma / overdrive = 2 * 0.02 / 0.4
    assert model.current_sigma(0.8, model.ReadPath(1e-4, 0.4, 2.0), 0.02) == pytest.approx(0.1)


# read margin
def test_read_snm_falls_with_current():
    margin = model.ReadMargin(0.45, 2000.0)
    assert model.read_snm(2e-5, margin) == pytest.approx(0.41)


def test_read_margin_fit_sign_and_value():
    currents = np.array([5e-6, 1e-5, 2e-5, 4e-5])
    fitted = model.fit_read_margin(currents, 0.46 - 2500.0 * currents)
    assert fitted.resistance == pytest.approx(2500.0)
    assert fitted.hold == pytest.approx(0.46)


def test_read_margin_fit_needs_two_currents():
    with pytest.raises(model.ModelError):
        model.fit_read_margin([1e-5, 1e-5], [0.4, 0.4])


# mismatch
def test_pelgrom_sigma_of_the_access_device():
    # 3.9 mV um / sqrt(0.30 um * 0.13 um)
    assert model.pelgrom_sigma(0.0039, 0.30e-6, 0.13e-6) == pytest.approx(0.019748, rel=1e-4)


def test_combined_sigma_in_both_orders():
    assert model.combined_sigma([1.0, 2.0], [3.0, 4.0]) == pytest.approx(math.sqrt(73.0))
    assert model.combined_sigma([2.0, 1.0], [4.0, 3.0]) == pytest.approx(math.sqrt(73.0))
    assert model.combined_sigma([-2.0, 1.0], [4.0, 3.0]) == pytest.approx(math.sqrt(73.0))


def test_combined_sigma_needs_matching_lists():
    with pytest.raises(model.ModelError):
        model.combined_sigma([1.0, 2.0], [3.0])


def test_tail_known_answer_and_sign():
    assert model.tail(3.0, 1.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.tail(-1.0, 1.0) == pytest.approx(0.84134, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.tail(1.0, 0.0)


# access
def test_bitline_split_and_its_limit():
    # 10 uA for 1 ns into 50 fF
    assert model.bitline_split(10e-6, 1e-9, 50e-15, 1.0) == pytest.approx(0.2)
    assert model.bitline_split(20e-6, 1e-9, 20e-15, 0.5) == pytest.approx(0.5)
    with pytest.raises(model.ModelError):
        model.bitline_split(10e-6, 1e-9, 0.0, 1.0)


def test_sense_delay_grows_as_the_split_shrinks():
    assert model.sense_delay(0.1 / math.e, 0.3e-9, 0.1e-9, 0.1) == pytest.approx(0.4e-9)
    assert model.sense_delay(0.01, 0.3e-9, 0.1e-9, 0.1) > model.sense_delay(0.2, 0.3e-9, 0.1e-9, 0.1)
    with pytest.raises(model.ModelError):
        model.sense_delay(0.0, 0.3e-9, 0.1e-9, 0.1)


def test_predict_known_access():
    figures = model.predict(condition(), 4)
    wordline = 1.2 - model.clamp_vgs(16e-6, 50e-6, clamp(), TEMP)
    current = 1e-4 * (wordline - 0.4) ** 2
    split = min(current * 1e-9 / 30e-15, 0.9 * 1.2)
    assert figures["wordline_v"] == pytest.approx(wordline)
    assert figures["split_v"] == pytest.approx(split)
    assert figures["access_s"] == pytest.approx(2.0e-9 + 0.3e-9 + 0.1e-9 * math.log(0.1 / split))


def test_predict_moves_the_right_way():
    base = model.predict(condition(), 4)
    assert model.predict(condition(bitline=60e-15), 4)["access_s"] > base["access_s"]
    assert model.predict(condition(snm_sigma=0.05), 4)["pfail"] > base["pfail"]
    assert model.predict(condition(), 7)["snm_v"] < model.predict(condition(), 0)["snm_v"]
    with pytest.raises(model.ModelError):
        model.predict(condition(), 8)


def test_error_pct_in_both_orders():
    assert model.error_pct(5.5e-9, 5.0e-9) == pytest.approx(10.0)
    assert model.error_pct(5.0e-9, 5.5e-9) == pytest.approx(100.0 / 11.0)
    with pytest.raises(model.ModelError):
        model.error_pct(5.0e-9, float("nan"))
