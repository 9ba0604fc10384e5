# ----------------------------------------------------------------------------
# test_macro_measure.py  access, bit errors, replica gap and supply current
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import march, supply
from husla import macro
from husla.macro import Cycle
from husla.ngspice import SimulationError

VDD  = 1.2
STEP = 0.05e-9


# synthetic whole-macro waveforms
def clock(time, cycles):
    level = np.zeros_like(time)
    for index in range(cycles):
        edge = macro.rise(index)
        level[(time >= edge) & (time < edge + macro.CYCLE / 2)] = VDD
    return level


def settle(time, start, level_from, level_to, at):
    """A 50 ps edge from LEVEL_FROM to LEVEL_TO whose midpoint is AT."""
    return np.interp(time, [start, at - 25e-12, at + 25e-12, start + 1],
                     [level_from, level_from, level_to, level_to])


def waves(words, delays):
    """Q bits going from word to word, one read per cycle after cycle 0."""
    cycles = [Cycle("standby")] + [Cycle("read", index) for index in range(len(words) - 1)]
    time = np.arange(0, macro.rise(len(cycles)), STEP)
    vectors = {"v(clk)": clock(time, len(cycles))}
    for bit in range(macro.BITS):
        signal = np.full_like(time, VDD * ((words[0] >> bit) & 1))
        for index in range(1, len(words)):
            old, new = (words[index - 1] >> bit) & 1, (words[index] >> bit) & 1
            if old != new:
                edge = macro.rise(index)
                moved = settle(time, 0.0, VDD * old, VDD * new, edge + delays[index][bit])
                signal = np.where(time >= edge, moved, signal)
        vectors[f"v(q{bit})"] = signal
    return time, vectors, cycles


def uniform(delay):
    return [delay] * macro.BITS


# clock to Q access
def test_access_is_clock_edge_to_q_midpoint():
    time, vectors, cycles = waves([0x0000, 0xFFFF], {1: uniform(3e-9)})
    errors, access = macro.score_reads(time, vectors, cycles, {1: 0xFFFF}, VDD)
    assert errors == 0
    assert len(access) == 16
    assert max(access) == pytest.approx(3e-9, abs=0.1e-9)


def test_access_of_a_falling_q():
    time, vectors, cycles = waves([0xFFFF, 0x0000], {1: uniform(2e-9)})
    errors, access = macro.score_reads(time, vectors, cycles, {1: 0x0000}, VDD)
    assert errors == 0
    assert max(access) == pytest.approx(2e-9, abs=0.1e-9)


def test_unchanged_bits_give_no_access():
    time, vectors, cycles = waves([0x5555, 0x5555], {})
    errors, access = macro.score_reads(time, vectors, cycles, {1: 0x5555}, VDD)
    assert (errors, access) == (0, [])


@pytest.mark.parametrize("order", [(1e-9, 4e-9), (4e-9, 1e-9)])
def test_slowest_bit_is_the_worst_in_either_order(order):
    delays = uniform(order[0])
    delays[7] = order[1]
    time, vectors, cycles = waves([0x0000, 0xFFFF], {1: delays})
    _, access = macro.score_reads(time, vectors, cycles, {1: 0xFFFF}, VDD)
    assert max(access) == pytest.approx(max(order), abs=0.1e-9)


# bit errors
def test_wrong_bits_are_counted():
    time, vectors, cycles = waves([0x0000, 0x00FF], {1: uniform(2e-9)})
    errors, _ = macro.score_reads(time, vectors, cycles, {1: 0x0FFF}, VDD)
    assert errors == 4


def test_inverted_word_fails_every_bit():
    time, vectors, cycles = waves([0xAAAA, 0x5555], {1: uniform(2e-9)})
    errors, _ = macro.score_reads(time, vectors, cycles, {1: 0xAAAA}, VDD)
    assert errors == 16


def test_missing_clock_edge_fails():
    time, vectors, cycles = waves([0x0000, 0xFFFF], {1: uniform(2e-9)})
    vectors["v(clk)"] = np.zeros_like(time)
    with pytest.raises(SimulationError, match="no clock edge"):
        macro.score_reads(time, vectors, cycles, {1: 0xFFFF}, VDD)


# expected words
def test_expected_words_follow_writes_and_preload():
    cycles, preload = march.end_rows()
    expected = march.expected_words(cycles, preload)
    reads = [expected[index] for index in sorted(expected)]
    assert reads[:2] == [macro.checker(0, True), macro.checker(15, True)]
    assert reads[2:4] == [macro.checker(15), macro.checker(0)]
    assert reads[4:] == [macro.checker(0, True), macro.checker(15, True)]


def test_read_before_write_fails():
    with pytest.raises(SimulationError, match="before any write"):
        march.expected_words([Cycle("read", 3)], None)


def test_checkerboard_alternates_by_word():
    assert macro.checker(0) == 0x5555
    assert macro.checker(1) == 0xAAAA
    assert macro.checker(0, inverse=True) == 0xAAAA


# replica against the selected wordline at SAE
NAMES = {f"wl{row}": f"v(xmacro.xcore.wl{row})" for row in range(16)}
NAMES["xrep.dwl"] = "v(xmacro.xcore.xrep.dwl)"


def replica_waves(gaps):
    cycles = [Cycle("standby")] + [Cycle("read", index) for index in range(len(gaps))]
    time = np.arange(0, macro.rise(len(cycles)), STEP)
    sae = np.zeros_like(time)
    dummy = np.zeros_like(time)
    vectors = {}
    for index, gap in enumerate(gaps, start=1):
        edge = macro.rise(index)
        sae[(time >= edge + 3e-9) & (time < edge + macro.CYCLE / 2)] = VDD
        dummy[(time >= edge) & (time < edge + macro.CYCLE / 2)] = 0.78 + gap
        wordline = np.zeros_like(time)
        wordline[(time >= edge) & (time < edge + macro.CYCLE / 2)] = 0.78
        vectors[NAMES[f"wl{index - 1}"]] = wordline
    vectors["v(xmacro.sae)"] = sae
    vectors[NAMES["xrep.dwl"]] = dummy
    return time, vectors, cycles


@pytest.mark.parametrize("gaps", [(0.005, -0.012), (-0.012, 0.005)])
def test_replica_error_is_the_largest_gap_in_either_order(gaps):
    time, vectors, cycles = replica_waves(gaps)
    assert march.replica_error(time, vectors, cycles, NAMES, VDD) == pytest.approx(0.012, abs=1e-6)


def test_replica_error_without_sae_fails():
    time, vectors, cycles = replica_waves((0.005,))
    vectors["v(xmacro.sae)"] = np.zeros_like(time)
    with pytest.raises(SimulationError, match="SAE never rose"):
        march.replica_error(time, vectors, cycles, NAMES, VDD)


# bitline split at SAE
def split_waves(splits):
    """Two reads. SPLITS[i] maps a column to its split in read i; others split 0.3 V."""
    time, vectors, cycles = replica_waves((0.0, 0.0))
    for bit in range(16):
        high = np.full_like(time, VDD)
        low = np.full_like(time, VDD)
        for index, split in enumerate(splits, start=1):
            edge = macro.rise(index)
            window = (time >= edge + 1e-9) & (time < edge + macro.CYCLE / 2)
            low[window] = VDD - split.get(bit, 0.3)
        vectors[f"v(xmacro.bl{bit})"], vectors[f"v(xmacro.blb{bit})"] = (high, low) if bit % 2 else (low, high)
    return time, vectors, cycles


@pytest.mark.parametrize("splits", [({3: 0.080}, {7: 0.060}), ({7: 0.060}, {3: 0.080})])
def test_split_is_the_smallest_over_every_bit_read_in_either_order(splits):
    time, vectors, cycles = split_waves(splits)
    assert march.smallest_split(time, vectors, cycles, VDD) == pytest.approx(0.060, abs=1e-6)


def test_split_is_taken_at_sae_not_after():
    time, vectors, cycles = split_waves(({}, {}))
    late = time >= macro.rise(1) + 3.5e-9
    vectors["v(xmacro.blb0)"] = np.where(late, 0.0, vectors["v(xmacro.blb0)"])
    assert march.smallest_split(time, vectors, cycles, VDD) == pytest.approx(0.3, abs=1e-6)


def test_split_without_a_read_fails():
    time, vectors, _ = split_waves(({}, {}))
    with pytest.raises(SimulationError, match="no read"):
        march.smallest_split(time, vectors, [Cycle("standby"), Cycle("write", 0, 0)], VDD)


# wordline excursion above its settled level
def overshoot_waves(bumps):
    cycles = [Cycle("standby")] + [Cycle("read", index) for index in range(len(bumps))]
    time = np.arange(0, macro.rise(len(cycles)), STEP)
    vectors = {}
    for index, bump in enumerate(bumps, start=1):
        edge = macro.rise(index)
        fall = edge + macro.CYCLE / 2
        wordline = np.interp(time, [edge, edge + 1e-9, fall, fall + 0.2e-9, fall + 0.4e-9, fall + 0.6e-9],
                             [0.0, 0.78, 0.78, 0.78 + bump, 0.78 + bump, 0.0], left=0.0, right=0.0)
        vectors[NAMES[f"wl{index - 1}"]] = wordline
    return time, vectors, cycles


@pytest.mark.parametrize("bumps", [(0.170, 0.020), (0.020, 0.170)])
def test_overshoot_is_the_largest_in_either_order(bumps):
    time, vectors, cycles = overshoot_waves(bumps)
    assert march.wordline_overshoot(time, vectors, cycles, NAMES, VDD) == pytest.approx(0.170, abs=1e-3)


def test_overshoot_of_a_clean_wordline_is_zero():
    time, vectors, cycles = overshoot_waves((0.0,))
    assert march.wordline_overshoot(time, vectors, cycles, NAMES, VDD) == pytest.approx(0.0, abs=1e-6)


def test_overshoot_of_a_wordline_that_never_rose_fails():
    time, vectors, cycles = overshoot_waves((0.0,))
    vectors[NAMES["wl0"]] = np.zeros_like(time)
    with pytest.raises(SimulationError, match="not up"):
        march.wordline_overshoot(time, vectors, cycles, NAMES, VDD)


# wordline off to precharge on
def precharge_waves(lags, ops=("read", "write")):
    """The wordline crosses 0.1 V 0.3 ns after CLK falls, PRE_N half a supply LAG later."""
    cycles = [Cycle("standby")] + [Cycle(op, index) for index, op in zip(range(len(lags)), ops)]
    time = np.arange(0, macro.rise(len(cycles)), STEP)
    precharge = np.full_like(time, VDD)
    vectors = {}
    for index, lag in enumerate(lags, start=1):
        edge = macro.rise(index)
        off = edge + macro.CYCLE / 2 + 0.3e-9
        vectors[NAMES[f"wl{index - 1}"]] = np.interp(time, [edge, edge + 1e-9, off - 0.1e-9, off + 0.1e-9],
                                                     [0.0, 0.78, 0.78, 0.0], left=0.0, right=0.0)
        precharge[(time >= edge) & (time < edge + macro.CYCLE / 2)] = VDD
        drop = off + lag
        precharge = np.where((time >= drop - 0.05e-9) & (time < edge + macro.CYCLE),
                             np.interp(time, [drop - 0.05e-9, drop + 0.05e-9], [VDD, 0.0]), precharge)
    vectors["v(xmacro.pre_n)"] = precharge
    return time, vectors, cycles


@pytest.mark.parametrize("lags", [(0.4e-9, 0.15e-9), (0.15e-9, 0.4e-9)])
def test_precharge_gap_is_the_smallest_in_either_order(lags):
    time, vectors, cycles = precharge_waves(lags)
    gap = march.precharge_gap(time, vectors, cycles, NAMES, VDD)
    below = 0.1e-9 - 0.2e-9 * 0.1 / 0.78    # wordline at 0.1 V, after the falling edge's midpoint
    assert gap == pytest.approx(0.15e-9 - below, abs=0.01e-9)


def test_precharge_before_the_wordline_is_off_gives_a_negative_gap():
    time, vectors, cycles = precharge_waves((-0.2e-9,))
    assert march.precharge_gap(time, vectors, cycles, NAMES, VDD) < -0.1e-9


def test_precharge_gap_without_a_falling_pre_n_fails():
    time, vectors, cycles = precharge_waves((0.2e-9,))
    vectors["v(xmacro.pre_n)"] = np.full_like(time, VDD)
    with pytest.raises(SimulationError, match="did not fall"):
        march.precharge_gap(time, vectors, cycles, NAMES, VDD)


# held read and core trim slots
def test_slot_levels_read_each_code_at_the_end_of_its_slot():
    time = np.linspace(0, 8e-6, 8001)
    staircase = 0.70 + 0.02 * np.floor(time / 1e-6)
    levels = macro.slot_levels(time, {"v(vrep)": staircase}, range(7), 1e-6)
    assert [round(levels[code]["v(vrep)"], 4) for code in range(3)] == [0.72, 0.74, 0.76]


def test_slot_levels_follow_the_start_offset():
    time = np.linspace(0, 3e-6, 3001)
    ramp = time * 1e6
    levels = macro.slot_levels(time, {"x": ramp}, [5, 2], 1e-6, start=0.5e-6)
    assert levels[5]["x"] == pytest.approx(1.5) and levels[2]["x"] == pytest.approx(2.5)


def test_slot_levels_of_a_run_that_stopped_early_fail():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(SimulationError, match="stopped before"):
        macro.slot_levels(time, {"x": time}, range(8), 1e-6)


# core nets, schematic or extracted
HIERARCHICAL = """.subckt husla_core BL0 VDD VSS
XDRV0 RS_N0 RD WR WL0 VCL VDD VSS husla_wl_driver
XARRAY BL0 BLB0
+ WL0 VDD VSS husla_array
.ends husla_core
"""
FLAT = """.subckt husla_core BL0 VDD VSS
X0 VSS xarray_xr10c1_qb xarray_xr10c1_q VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
"""


def test_core_is_flat_only_when_extracted():
    assert not macro.core_is_flat(HIERARCHICAL)
    assert macro.core_is_flat(FLAT)


def test_core_net_names():
    assert macro.core_net("xarray.xr0c3.q", False) == "xmacro.xcore.xarray.xr0c3.q"
    assert macro.core_net("xarray.xr0c3.q", True) == "xmacro.xcore.xarray_xr0c3_q"
    assert macro.core_net("wl5", True, prefix="xcore") == "xcore.wl5"


UNMATCHED = """.subckt husla_core BL0 VDD VSS
X1 vclr net_n45_63 VSS VSS sg13_lv_nmos w=2u l=2u
X2 wl0 vcl net_n12_3 VSS sg13_lv_pmos w=5u l=0.13u
.ends
"""


def test_core_nets_take_the_matched_name_first():
    nets = macro.CoreNets(FLAT)
    assert macro.core_net("xarray.xr10c1.q", nets) == "xmacro.xcore.xarray_xr10c1_q"


def test_core_nets_fall_back_to_top_cell_labels():
    nets = macro.CoreNets(UNMATCHED)
    assert macro.core_net("xrep.vclr", nets, prefix="xcore") == "xcore.vclr"
    assert macro.core_net("wl0", nets) == "xmacro.xcore.wl0"


def test_core_nets_refuse_an_unlabelled_net_that_is_missing():
    with pytest.raises(SimulationError, match="not in the extracted core"):
        macro.core_net("xarray.xr0c0.q", macro.CoreNets(UNMATCHED))


def test_core_nets_keep_the_schematic_hierarchy():
    assert macro.core_net("xrep.vclr", macro.CoreNets(HIERARCHICAL)) == "xmacro.xcore.xrep.vclr"


def test_netlist_without_a_core_fails():
    with pytest.raises(SimulationError, match="husla_core"):
        macro.core_is_flat(".subckt other A B\n.ends\n")


# supply current
def test_mean_current_of_a_square_wave():
    time = np.arange(0, 40e-9, 0.01e-9)
    current = np.where((time % 20e-9) < 5e-9, -200e-6, -40e-6)
    assert supply.mean_current(time, current, 0, 40e-9) == pytest.approx(80e-6, rel=0.01)


def test_mean_current_is_positive_when_drawn_from_vdd():
    time = np.linspace(0, 10e-9, 101)
    assert supply.mean_current(time, np.full_like(time, -5e-6), 0, 10e-9) > 0


def test_mean_current_with_too_few_samples_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(SimulationError, match="too few samples"):
        supply.mean_current(time, np.zeros_like(time), 4.1e-9, 4.2e-9)


# waveform file
def test_waveform_with_wrong_columns_fails(tmp_path):
    class Folder:
        def table(self, name):
            return np.zeros((5, 3))
    with pytest.raises(SimulationError, match="columns"):
        macro.waves(Folder(), ["v(clk)", "i(vdd)", "v(q0)"])


# power-up state
def test_power_up_sets_every_word():
    memory = macro.power_up({3: 0x1234})
    assert sorted(memory) == list(range(16))
    assert memory[3] == 0x1234
    assert memory[0] == 0xAAAA and memory[1] == 0x5555


@pytest.mark.parametrize("inverse", [False, True])
def test_every_write_of_the_march_flips_its_cells(inverse):
    cycles, preload = march.all_words(inverse)
    for cycle in cycles:
        if cycle.op == "write":
            assert cycle.data == preload[cycle.address] ^ 0xFFFF


# pin sources
def test_pwl_times_stay_increasing_for_late_steps():
    text = macro._pwl([(0.0, 0), (6e-6, 1), (12.02e-6, 0)], VDD)
    times = [float(value) for value in text[4:-1].split()[0::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[2] - times[1] == pytest.approx(macro.EDGE, rel=1e-6)


# operating point raw file
RAW = """Title: * deck
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
	0	v(vdd)	voltage
	1	v(xmacro.xcore.vcl)	voltage
	2	v(xmacro.x1#dnode)	voltage
	3	i(vdd)	current
Values:
 0	1.080000000000000e+00
	9.800000000000000e-01
	5.000000000000000e-01
	-4.000000000000000e-06
"""


def test_operating_point_reads_node_voltages(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert macro.operating_point(path) == {"vdd": pytest.approx(1.08), "xmacro.xcore.vcl": pytest.approx(0.98)}


def test_operating_point_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        macro.operating_point(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(SimulationError):
        macro.operating_point(path)
    path.write_text(RAW.replace("9.800000000000000e-01", "nine"))
    with pytest.raises(SimulationError):
        macro.operating_point(path)


# ---------------------------------------------------------------- mode changes
def test_cs_moves_in_the_low_phase_and_the_next_cycle_restores_it():
    cycles = [Cycle("standby", cs_low_phase=1), Cycle("standby"), Cycle("read", 0),
              Cycle("read", 1, cs_low_phase=0), Cycle("read", 2), Cycle("write", 3)]
    changes = macro._pins(cycles)["cs"]
    assert [time for time, _ in changes] == sorted(time for time, _ in changes)
    rise_at = macro.rise(0) + macro.CYCLE / 2 + macro.LOW_PHASE_DELAY
    assert (pytest.approx(rise_at), 1) in [(pytest.approx(time), level) for time, level in changes]
    level_at = lambda when: [level for time, level in changes if time <= when][-1]
    assert level_at(macro.rise(0) + macro.CYCLE / 2) == 0
    assert level_at(macro.rise(1)) == 1
    drop = macro.rise(3) + macro.CYCLE / 2 + macro.LOW_PHASE_DELAY
    assert level_at(drop - 1e-12) == 1
    assert level_at(macro.rise(4)) == 0
    assert level_at(macro.rise(4) + macro.SETTLE) == 1


def test_rows_march_keeps_both_low_phase_cases():
    cycles, _ = march.end_rows()
    assert march.late_standby_cycles(cycles) == [1]
    dropped = [index for index, cycle in enumerate(cycles) if cycle.cs_low_phase == 0]
    assert len(dropped) == 1
    assert cycles[dropped[0]].op == "read" and cycles[dropped[0] + 1].op == "read"


def held_waves(moving_bit=None, at=None):
    cycles = [Cycle("standby", cs_low_phase=1), Cycle("standby"), Cycle("read", 0)]
    time = np.arange(0, macro.rise(3), STEP)
    vectors = {f"v(q{bit})": np.zeros_like(time) for bit in range(macro.BITS)}
    if moving_bit is not None:
        vectors[f"v(q{moving_bit})"] = np.where(time >= at, VDD, 0.0)
    return time, vectors, cycles


def test_quiet_outputs_through_the_late_standby_give_no_error():
    assert march.held_output_errors(*held_waves(), VDD) == 0


def test_an_output_moving_in_the_late_standby_is_counted():
    assert march.held_output_errors(*held_waves(5, macro.rise(1) + 4e-9), VDD) == 1


def test_an_output_moving_in_the_read_after_it_is_not_counted():
    assert march.held_output_errors(*held_waves(5, macro.rise(2) + 3e-9), VDD) == 0


def cell_vectors(memory, flipped=()):
    names, vectors = {}, {}
    for word, value in memory.items():
        for bit in range(macro.BITS):
            name = f"v(cell{word}_{bit})"
            names[f"cell{word}_{bit}"] = name
            level = VDD * ((value >> bit) & 1)
            if (word, bit) in flipped:
                level = VDD - level
            vectors[name] = np.array([VDD - level, level])
    return names, vectors


def test_final_words_follow_the_writes():
    cycles, preload = march.end_rows()
    memory = march.final_words(cycles, preload)
    assert memory[0] == macro.checker(0, inverse=True)
    assert memory[15] == macro.checker(15, inverse=True)
    assert memory[7] == macro.checker(7, inverse=True)
    assert len(memory) == macro.WORDS


@pytest.mark.parametrize("flipped", [[(3, 0)], [(15, 15), (0, 1)]])
def test_cells_off_their_word_are_counted(flipped):
    memory = macro.power_up()
    names, vectors = cell_vectors(memory, flipped)
    assert march.cell_errors(None, vectors, names, memory, VDD) == len(flipped)
    names, vectors = cell_vectors(memory)
    assert march.cell_errors(None, vectors, names, memory, VDD) == 0


def test_a_cell_missing_from_the_waveforms_fails():
    memory = macro.power_up()
    names, vectors = cell_vectors(memory)
    del vectors[names["cell9_3"]]
    with pytest.raises(KeyError):
        march.cell_errors(None, vectors, names, memory, VDD)


def boost_waves(cycles, pulses):
    time = np.arange(0, macro.rise(len(cycles)), STEP)
    level = np.zeros_like(time)
    for index in pulses:
        start = macro.rise(index) - macro.CYCLE / 2 + 0.2e-9
        level[(time >= start) & (time < start + 6e-9)] = VDD
    return time, {"v(xmacro.bst)": level}


CYCLES_WAKE = [Cycle("standby"), Cycle("read", 0), Cycle("write", 1, 0), Cycle("read", 1),
               Cycle("standby"), Cycle("write", 2, 0), Cycle("read", 2)]


def test_boosts_before_reads_on_a_stale_clamp_are_wakeups():
    assert march.boosts(*boost_waves(CYCLES_WAKE, [1, 6]), CYCLES_WAKE, VDD) == (0, 2)


@pytest.mark.parametrize("index", [2, 3, 5])
def test_a_boost_anywhere_else_is_a_misfire(index):
    assert march.boosts(*boost_waves(CYCLES_WAKE, [1, index]), CYCLES_WAKE, VDD) == (1, 1)


def test_boosts_without_the_strobe_fail():
    cycles = [Cycle("standby"), Cycle("read", 0)]
    with pytest.raises(KeyError):
        march.boosts(np.arange(0, macro.rise(2), STEP), {}, cycles, VDD)


# ---------------------------------------------------------------- power breakdown
MACRO_TEXT = """* top
.subckt husla_macro CLK Q0 VDD VSS
XCTRL CLK N1 VDD VSS husla_control
XPRE0 BL0 BLB0 N1 VDD husla_precharge
XPRE1 BL1 BLB1 N1 VDD husla_precharge
CW_N1 N1 VSS 30f
.ends husla_macro
"""


def test_split_supplies_gives_each_block_type_its_port():
    text, blocks = supply.split_supplies(MACRO_TEXT)
    assert blocks == ["husla_control", "husla_precharge"]
    lines = text.splitlines()
    assert lines[0].split()[-2:] == ["VDD_husla_control", "VDD_husla_precharge"]
    assert "XPRE1 BL1 BLB1 N1 VDD_husla_precharge husla_precharge" in lines
    assert "XCTRL CLK N1 VDD_husla_control VSS husla_control" in lines
    assert lines[-1] == f".ends {supply.SPLIT_MACRO}"


def test_split_supplies_refuses_an_instance_without_vdd():
    with pytest.raises(SimulationError):
        supply.split_supplies(MACRO_TEXT.replace("N1 VDD husla_precharge", "N1 VSS husla_precharge", 1))


def test_phase_means_keep_reads_and_writes_apart():
    cycles = [Cycle("standby"), Cycle("write", 0, 0), Cycle("read", 0), Cycle("write", 1, 0), Cycle("read", 1)]
    time = np.arange(0, macro.rise(len(cycles)), STEP)
    current = np.full_like(time, -10e-6)
    for index, cycle in enumerate(cycles):
        if cycle.op == "read":
            current[(time >= macro.rise(index)) & (time < macro.rise(index) + macro.CYCLE)] = -30e-6
    means = supply.phase_means(time, current, supply.Workload(cycles, 0, len(cycles)))
    assert means["read"] == pytest.approx(30e-6, rel=0.02)
    assert means["write"] == pytest.approx(10e-6, rel=0.02)


def test_phase_means_leave_out_the_cycles_outside_the_window():
    cycles = [Cycle("standby"), Cycle("write", 0, 0), Cycle("read", 0), Cycle("write", 1, 0), Cycle("read", 1),
              Cycle("write", 2, 0), Cycle("read", 2)]
    time = np.arange(0, macro.rise(len(cycles)), STEP)
    current = np.full_like(time, -10e-6)
    current[time < macro.rise(3)] = -90e-6
    current[time >= macro.rise(5)] = -70e-6
    means = supply.phase_means(time, current, supply.Workload(cycles, 3, 5))
    assert means["read"] == pytest.approx(10e-6, rel=0.02)
    assert means["write"] == pytest.approx(10e-6, rel=0.02)


def test_phase_means_without_a_read_fail():
    cycles = [Cycle("standby"), Cycle("write", 0, 0)]
    time = np.arange(0, macro.rise(len(cycles)), STEP)
    with pytest.raises(SimulationError):
        supply.phase_means(time, np.zeros_like(time), supply.Workload(cycles, 0, len(cycles)))


# ---------------------------------------------------------------- shunted rerun
class FakeSession:
    def __init__(self, folder, log_text):
        self.folder, self.log_text, self.decks = folder, log_text, []

    def run(self, name, text, temp=None, vdd=None, include=()):
        self.decks.append((name, text))
        if "rshunt" not in text:
            (self.folder / f"{name}.log").write_text(self.log_text)
            raise SimulationError("ngspice exited 1")
        return {"done": 1}


def test_a_deck_that_stops_on_its_step_runs_again_shunted(tmp_path):
    session = FakeSession(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 4e-10")
    assert macro.run_deck(session, "trim_macro", macro.SOLVER + "\nR1 a 0 1k", None, None) == {"done": 1}
    assert [name for name, _ in session.decks] == ["trim_macro", "trim_macro_shunt"]
    assert "rshunt=1e12" in session.decks[1][1]


def test_a_deck_that_fails_otherwise_is_not_rerun(tmp_path):
    session = FakeSession(tmp_path, "Error: no such vector")
    with pytest.raises(SimulationError):
        macro.run_deck(session, "trim_macro", macro.SOLVER + "\nR1 a 0 1k", None, None)
    assert len(session.decks) == 1
