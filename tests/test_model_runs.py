# ----------------------------------------------------------------------------
# test_model_runs.py  tests of the model's block runs
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from husla import cells
from husla import macro
from husla import model_runs as runs
from husla.ngspice import Session, SimulationError

ROOT     = Path(__file__).resolve().parents[1]
MODELS   = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
STDCELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD      = 1.2


def cell(name):
    return (ROOT / "cells" / f"{name}.spice").read_text()


def amplifier_lines():
    return cells.subcircuit(cell("husla_sense_amp"), "husla_sense_amp")


# ---------------------------------------------------------------- parsing
@pytest.mark.parametrize("text, value", [("0.26u", 0.26e-6), ("740.00n", 740e-9), ("1.5e-6", 1.5e-6),
                                         ("2meg", 2e6), ("10f", 10e-15), ("4", 4.0)])
def test_spice_numbers(text, value):
    assert runs.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "4.0x", "u", "1.2.3u"])
def test_garbled_number_fails(text):
    with pytest.raises(SimulationError):
        runs.spice_number(text)


def test_sizes_of_the_sense_amplifier():
    sizes = runs.device_sizes(amplifier_lines())
    assert sizes["XMN2"] == ("sg13_lv_nmos", pytest.approx(4.0), pytest.approx(0.26), 1.0)
    assert sizes["XMP5"] == ("sg13_lv_pmos", pytest.approx(1.5), pytest.approx(0.20), 1.0)
    assert sizes["XMN5"][1:3] == (pytest.approx(0.60), pytest.approx(0.15))
    assert len(sizes) == 28


def test_sizes_in_nanometres_and_multiplier():
    lines = [".subckt x d g s", "XN0 d g s s sg13_lv_nmos w=740.00n l=130.00n m=2", ".ends"]
    assert runs.device_sizes(lines)["XN0"] == ("sg13_lv_nmos", pytest.approx(0.74), pytest.approx(0.13), 2.0)


@pytest.mark.parametrize("device", ["XN0 d g s s sg13_lv_nmos w=0.3u",
                                    "XN0 d g s s sg13_lv_nmos w=0.3u l=0.1q3u",
                                    "XN0 d g s s sg13_lv_nmos w=0 l=0.13u"])
def test_missing_or_garbled_size_fails(device):
    with pytest.raises(SimulationError):
        runs.device_sizes([".subckt x d g s", device, ".ends"])


def test_subcircuit_without_devices_fails():
    with pytest.raises(SimulationError):
        runs.device_sizes([".subckt x a b", "R1 a b 1k", ".ends"])


LIBRARY = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
"""


def test_coefficients_from_text():
    assert runs.mismatch_coefficients(LIBRARY) == {"sg13_lv_nmos": pytest.approx(0.0039),
                                                   "sg13_lv_pmos": pytest.approx(0.0022)}


def test_coefficients_of_the_kit():
    coefficients = runs.kit_coefficients()
    assert coefficients["sg13_lv_nmos"] == pytest.approx(0.0039)
    assert coefficients["sg13_lv_pmos"] == pytest.approx(0.0022)


@pytest.mark.parametrize("text", [LIBRARY.replace(".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n", ""),
                                  LIBRARY.replace("0.0022", "0.00z2"),
                                  LIBRARY + ".param sg13g2_lv_nmos_delvto_mm = 0.004\n",
                                  LIBRARY.replace("0.0039", "3.9")])
def test_missing_or_garbled_coefficient_fails(text):
    with pytest.raises(SimulationError):
        runs.mismatch_coefficients(text)


def test_unknown_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError):
        runs.kit_coefficients()


# ---------------------------------------------------------------- offset sum
def test_threshold_sigma_of_the_input_pair():
    assert runs.threshold_sigma(0.0039, 4.0, 0.26) == pytest.approx(3.824e-3, rel=1e-3)
    assert runs.threshold_sigma(0.0039, 4.0, 0.26, 2) == pytest.approx(3.824e-3 / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_sigma_sum_with_unequal_terms(order):
    sensitivities = {"a": 1.0, "b": -0.4}
    sigmas = {"a": 3e-3, "b": 10e-3}
    result = runs.offset_sigma({name: sensitivities[name] for name in order},
                               {name: sigmas[name] for name in reversed(order)})
    assert result == pytest.approx(5e-3, rel=1e-9)


def test_sigma_sum_with_devices_that_differ_fails():
    with pytest.raises(SimulationError):
        runs.offset_sigma({"a": 1.0, "b": 0.5}, {"a": 3e-3, "c": 3e-3})


def test_sigma_sum_with_unfinished_term_fails():
    with pytest.raises(SimulationError):
        runs.offset_sigma({"a": float("nan")}, {"a": 3e-3})


# ---------------------------------------------------------------- shifted copies
def source_of(text):
    line = next(line for line in text.splitlines() if line.startswith("VSHIFT"))
    _, plus, minus, _, value = line.split()
    return plus, minus, float(value)


def test_nmos_shift_lowers_its_gate():
    name, text = runs.shifted_amplifier(amplifier_lines(), "XMN2", 0.004)
    assert name == "husla_sense_amp_xmn2"
    plus, minus, value = source_of(text)
    # V(plus) - V(minus) = value, so the inner gate sits below BL
    assert (plus, minus, value) == ("BL", "xmn2_gate", 0.004)
    device = next(line for line in text.splitlines() if line.startswith("XMN2"))
    assert device.split()[1:4] == ["DI_BL", "xmn2_gate", "TAIL"]


def test_pmos_shift_raises_its_gate():
    _, text = runs.shifted_amplifier(amplifier_lines(), "XMP5", 0.004)
    assert source_of(text) == ("xmp5_gate", "OUT_BLB", 0.004)


def test_copy_keeps_every_other_line():
    name, text = runs.shifted_amplifier(amplifier_lines(), "XMN7", -0.007)
    copy = text.splitlines()
    original = amplifier_lines()
    assert copy[0].split()[1] == name and copy[-1] == f".ends {name}"
    assert len(copy) == len(original) + 1
    changed = [line for line in copy[1:-1] if line not in original]
    assert len(changed) == 2


def test_shift_of_unknown_device_fails():
    with pytest.raises(SimulationError):
        runs.shifted_amplifier(amplifier_lines(), "XMN99", 0.004)


def test_sense_enable_driver_from_control():
    text = runs.sense_enable_driver(cell("husla_control"))
    lines = text.splitlines()
    assert lines[0].split()[1] == "husla_sense_enable"
    assert [line.split()[0] for line in lines[1:-1]] == list(runs.DRIVER_DEVICES)


def test_control_without_driver_fails():
    text = "\n".join(line for line in cell("husla_control").splitlines() if not line.startswith("XMPSD"))
    with pytest.raises(SimulationError):
        runs.sense_enable_driver(text)


def test_driver_reaching_another_net_fails():
    text = cell("husla_control").replace("XMNSD   SAE          sense_n", "XMNSD   SAE          gclk")
    with pytest.raises(SimulationError):
        runs.sense_enable_driver(text)


# ---------------------------------------------------------------- trip point
GAIN = 0.8
INJECTION = 0.0004


def comparator(trip, undecided_at=None, disagree_at=None):
    """Bisection steps that a clean comparator tripping at TRIP (in split) gives the deck."""
    steps = []
    lower, upper = -runs.RANGE, runs.RANGE
    for index in range(runs.STEPS):
        draw = runs.RANGE if index == 0 else -runs.RANGE if index == 1 else (lower + upper) / 2
        split = INJECTION + GAIN * draw
        high = split > trip
        q = VDD if high else 0.0
        out, outb = (VDD, 0.0) if high else (0.0, VDD)
        if index == undecided_at:
            q = VDD / 2
        if index == disagree_at:
            out, outb = outb, out
        steps.append({"draw": draw, "split": split, "bl": 1.21 + split / 2, "blb": 1.21 - split / 2,
                      "q": q, "out": out, "outb": outb})
        if index >= 2:
            if high:
                upper = draw
            else:
                lower = draw
    return steps


@pytest.mark.parametrize("trip", [0.0123, -0.0071])
def test_known_trip_either_sign(trip):
    assert runs.trip_point(comparator(trip), VDD) == pytest.approx(trip, abs=2e-5)


def test_trip_above_range_fails():
    with pytest.raises(SimulationError):
        runs.trip_point(comparator(0.09), VDD)


def test_trip_below_range_fails():
    with pytest.raises(SimulationError):
        runs.trip_point(comparator(-0.09), VDD)


def test_wrong_draw_fails():
    steps = comparator(0.004)
    steps[6]["draw"] += 0.001
    with pytest.raises(SimulationError):
        runs.trip_point(steps, VDD)


def test_undecided_output_fails():
    with pytest.raises(SimulationError):
        runs.trip_point(comparator(0.004, undecided_at=5), VDD)


def test_latch_against_output_fails():
    with pytest.raises(SimulationError):
        runs.trip_point(comparator(0.004, disagree_at=4), VDD)


def test_decision_against_its_split_fails():
    steps = comparator(0.004)
    steps[1]["split"] = 0.05
    with pytest.raises(SimulationError):
        runs.trip_point(steps, VDD)


def test_unmeasured_bitline_fails():
    steps = comparator(0.004)
    steps[3]["blb"] = -1
    with pytest.raises(SimulationError):
        runs.trip_point(steps, VDD)


def test_missing_step_result_fails():
    results = {}
    for step, point in enumerate(comparator(0.004)):
        for field, value in point.items():
            results[f"{field}_3_{step}"] = value
    assert runs.column_steps(results, 3)[5]["draw"] == results["draw_3_5"]
    del results["q_3_9"]
    with pytest.raises(SimulationError):
        runs.column_steps(results, 3)


# ---------------------------------------------------------------- sense time
T0, TAU = 400e-12, 35e-12


def law(split):
    return T0 + TAU * math.log(runs.SPLIT_REF / abs(split))


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_recovers_known_law(sign):
    points = [(sign * split, law(split)) for split in (0.022, 0.074, 0.222)]
    t0, tau, residual = runs.fit_sense_time(points)
    assert t0 == pytest.approx(T0, rel=1e-9)
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert residual < 1e-18


def test_fit_reports_a_bent_point():
    points = [(split, law(split)) for split in (0.022, 0.074, 0.222)]
    points[1] = (points[1][0], points[1][1] + 6e-12)
    assert runs.fit_sense_time(points)[2] == pytest.approx(4e-12, rel=1e-6)


def test_delay_that_grows_with_split_fails():
    points = [(split, 2 * T0 - law(split)) for split in (0.022, 0.074, 0.222)]
    with pytest.raises(SimulationError):
        runs.fit_sense_time(points)


@pytest.mark.parametrize("points", [[(0.03, 4e-10), (0.1, 3.8e-10)],
                                    [(0.0, 4e-10), (0.1, 3.8e-10), (0.3, 3.6e-10)],
                                    [(0.03, float("nan")), (0.1, 3.8e-10), (0.3, 3.6e-10)]])
def test_too_few_or_garbled_points_fail(points):
    with pytest.raises(SimulationError):
        runs.fit_sense_time(points)


@pytest.mark.parametrize("rise, fall, slower", [(400e-12, 450e-12, "fall"), (450e-12, 400e-12, "rise")])
def test_slower_edge_either_order(rise, fall, slower):
    fits = {"rise": (rise, 35e-12, 0.0), "fall": (fall, 30e-12, 0.0)}
    assert runs.slower_fit(fits) == slower


def sense_results(targets):
    results = {}
    for k, target in enumerate(targets):
        results.update({f"bl_{k}": 1.21 + 0.7 * target / 2, f"blb_{k}": 1.21 - 0.7 * target / 2,
                        f"delay_{k}": law(0.7 * target)})
    return results


def test_sense_points_are_signed_splits():
    targets = [0.03, 0.1, -0.03]
    points = runs.sense_points(sense_results(targets), targets, VDD)
    assert [split for split, _ in points] == pytest.approx([0.021, 0.07, -0.021])


@pytest.mark.parametrize("field, value", [("delay_1", -1), ("bl_0", -1), ("blb_2", 1.4)])
def test_failed_sense_measure_fails(field, value):
    targets = [0.03, 0.1, -0.03]
    results = sense_results(targets)
    results[field] = value
    with pytest.raises(SimulationError):
        runs.sense_points(results, targets, VDD)


def test_missing_sense_result_fails():
    targets = [0.03, 0.1, -0.03]
    results = sense_results(targets)
    del results["delay_2"]
    with pytest.raises(SimulationError):
        runs.sense_points(results, targets, VDD)


# ---------------------------------------------------------------- path decks
def test_core_keeps_the_drawn_connections():
    text = runs.blocks_core(20e-15)
    original = cells.subcircuit(cell("husla_core"), "husla_core")
    core = cells.subcircuit(text, "husla_core_blocks")
    assert core[0].split()[2:] == original[0].split()[2:]
    for line in original[1:-1]:
        if line.split() and line.split()[-1] != "husla_array":
            assert line in core
    array = cells.subcircuit(text, "husla_array_row0")
    bitcells = [line for line in array if line.split()[-1] == "husla_bitcell"]
    assert len(bitcells) == 16 and all(line.split()[3] == "WL0" for line in bitcells)
    rows = [line for line in array if line.startswith("CROW")]
    assert len(rows) == 15
    assert all(float(line.split()[-1]) == pytest.approx(19.25e-15) for line in rows)
    assert sum(line.startswith(("CBL", "CBLB")) for line in array) == 32


def test_macro_keeps_the_generated_connections():
    copy = cells.subcircuit(runs.blocks_macro(), "husla_macro_blocks")
    original = cells.subcircuit(cell("husla_macro"), "husla_macro")
    assert len(copy) == len(original)
    for ours, theirs in zip(copy[1:-1], original[1:-1]):
        if theirs.startswith("XCORE "):
            assert ours.split()[:-1] == theirs.split()[:-1]
            assert ours.split()[-1] == "husla_core_blocks"
        else:
            assert ours == theirs


def test_path_deck_starts_only_row_zero():
    text, saved = runs.path_deck(VDD, 4, 20e-15)
    start = next(line for line in text.splitlines() if line.startswith(".ic "))
    assert start.count("xarray.xr0c") == 32
    assert "xarray.xr1c" not in start and "xarray.xr15c" not in start
    assert "husla_macro_blocks" in next(line for line in text.splitlines() if line.startswith("XMACRO"))
    assert set(runs.PROBES.values()) <= set(saved)


def waveforms(wordline_at=1.0e-9, sense_at=3.1e-9, sense_width=7.2e-9, level=0.78, early_sense=False):
    """A standby cycle and a read, the wordline rising linearly over 400 ps to LEVEL."""
    time = np.arange(0, 49.5e-9, 5e-12)
    edge = macro.rise(1)
    corners, levels = [0.0], [0.0]
    for rise in (macro.rise(0), edge):
        for at, low, high in ((rise, 0.0, VDD), (rise + macro.CYCLE / 2, VDD, 0.0)):
            corners += [at - 25e-12, at + 25e-12]
            levels += [low, high]
    clock = np.interp(time, corners + [1.0], levels + [0.0])
    wordline = np.interp(time, [0, edge + wordline_at - 200e-12, edge + wordline_at + 200e-12,
                                edge + 10e-9, edge + 10.2e-9, 1],
                         [0, 0, level, level, 0, 0])
    sense = np.interp(time, [0, edge + sense_at - 25e-12, edge + sense_at + 25e-12,
                             edge + sense_at + sense_width - 25e-12,
                             edge + sense_at + sense_width + 25e-12, 1],
                      [0, 0, VDD, VDD, 0, 0])
    if early_sense:
        sense[(time > 15e-9) & (time < 16e-9)] = VDD
    return time, {"v(clk)": clock, runs.PROBES["wl"]: wordline, runs.PROBES["sae"]: sense,
                  runs.PROBES["vcl"]: np.full_like(time, level)}


def test_path_figures_of_a_known_read():
    figures = runs.path_figures(*waveforms(), VDD)
    assert figures["clk_to_wl_s"] == pytest.approx(1.0e-9, abs=2e-12)
    assert figures["clk_to_sae_s"] == pytest.approx(3.1e-9, abs=2e-12)
    assert figures["wl_level_v"] == pytest.approx(0.78, abs=1e-6)
    assert figures["sae_width_s"] == pytest.approx(7.2e-9, abs=2e-12)


def test_wordline_taken_at_half_its_own_level():
    # Against half of VDD the crossing would come 67 ps later.
    figures = runs.path_figures(*waveforms(level=0.9), VDD)
    assert figures["clk_to_wl_s"] == pytest.approx(1.0e-9, abs=2e-12)


@pytest.mark.parametrize("change", [{"wordline_at": 9.85e-9}, {"sense_at": 11e-9}, {"level": 0.2},
                                    {"early_sense": True}])
def test_read_that_went_wrong_fails(change):
    with pytest.raises(SimulationError):
        runs.path_figures(*waveforms(**change), VDD)


def test_path_run_needs_a_trim_code():
    with pytest.raises(SimulationError):
        runs.path_delays(None, 8)


# ---------------------------------------------------------------- simulation
def session(monkeypatch, tmp_path, names, library=MODELS):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} mos_tt\n.option method=gear reltol=1e-4\n.temp 27\n.param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([cell(name) for name in names] + [Path(STDCELLS).read_text()]))
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", VDD), ("SIGNOFF_TEMP", 27),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    return Session()


COLUMN = ("husla_sense_amp", "husla_precharge", "husla_write_driver", "husla_control")


def test_sense_delay_falls_with_split(monkeypatch, tmp_path):
    run = session(monkeypatch, tmp_path, COLUMN)
    body, targets = runs.sense_deck(run.netlist.read_text(), VDD, 20e-15)
    results, _ = runs.timed_run(run, "sense_time", body, None)
    points = runs.sense_points(results, targets, VDD)
    for edge in (1, -1):
        delays = [delay for split, delay in points if split * edge > 0]
        assert delays[0] > delays[1] > delays[2] > 100e-12
    t0, tau, _ = runs.fit_sense_time([point for point in points if point[0] > 0])
    assert 100e-12 < t0 < 2e-9 and tau > 0


def test_sense_run_without_control_fails(monkeypatch, tmp_path):
    run = session(monkeypatch, tmp_path, COLUMN[:3])
    with pytest.raises(SimulationError):
        runs.sense_amp(run, 20e-15)


def test_sense_run_on_unknown_kit_fails(monkeypatch, tmp_path):
    run = session(monkeypatch, tmp_path, COLUMN, library="/opt/pdk/nokit/models/cornerMOSlv.lib")
    body, _ = runs.sense_deck(run.netlist.read_text(), VDD, 20e-15)
    with pytest.raises(SimulationError):
        runs.timed_run(run, "sense_time", body, None)


def test_path_run_without_decoder_fails(monkeypatch, tmp_path):
    names = ("husla_control", "husla_precharge", "husla_write_driver", "husla_sense_amp",
             "husla_bitcell", "husla_clamp", "husla_wl_driver")
    with pytest.raises(SimulationError):
        runs.path_delays(session(monkeypatch, tmp_path, names), 4)


def point_with(q, out, outb):
    return {"draw": 0.001, "split": 0.001, "bl": VDD, "blb": VDD, "q": q, "out": out, "outb": outb}


def test_a_latch_still_resolving_on_one_side_decides():
    assert runs.decision(point_with(0.0, 0.22 * VDD, 0.77 * VDD), VDD, "low") is False
    assert runs.decision(point_with(VDD, 0.77 * VDD, 0.22 * VDD), VDD, "high") is True


@pytest.mark.parametrize("out, outb", [(0.5, 0.9), (0.1, 0.5)])
def test_a_latch_output_near_mid_supply_is_undecided(out, outb):
    with pytest.raises(SimulationError):
        runs.decision(point_with(0.0, out * VDD, outb * VDD), VDD, "mid")
