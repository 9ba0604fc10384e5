# ----------------------------------------------------------------------------
# test_supply_workload.py  power workload and stopped clock of the supply bench
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import march, supply
from husla import macro
from husla.ngspice import SimulationError

VDD = 1.2


# ---------------------------------------------------------------- workloads
def window_pairs(workload):
    cycles = workload.cycles[workload.first:workload.end]
    return list(zip(cycles[0::2], cycles[1::2]))


@pytest.mark.parametrize("make", supply.WORKLOADS.values())
def test_window_holds_whole_write_read_pairs_with_a_write_after(make):
    workload = make()
    pairs = window_pairs(workload)
    assert len(pairs) >= 3
    assert [(write.op, read.op) for write, read in pairs] == [("write", "read")] * len(pairs)
    assert workload.cycles[workload.end].op == "write"
    assert workload.cycles[workload.end + 1].op == "read"
    assert any(cycle.op == "read" for cycle in workload.cycles[:workload.first])


@pytest.mark.parametrize("make", supply.WORKLOADS.values())
def test_data_and_output_toggle_every_pair(make):
    workload = make()
    expected = march.expected_words(workload.cycles, macro.power_up())
    reads = [expected[index] for index in range(workload.first - 1, workload.end + 2) if index in expected]
    writes = [cycle.data for cycle in workload.cycles[workload.first - 2:workload.end + 1]
              if cycle.op == "write"]
    assert len(reads) == len(writes) == (workload.end - workload.first) // 2 + 2
    assert all(first ^ second == 0xFFFF for first, second in zip(reads, reads[1:]))
    assert all(first ^ second == 0xFFFF for first, second in zip(writes, writes[1:]))


@pytest.mark.parametrize("make", supply.WORKLOADS.values())
def test_every_window_write_flips_its_cells(make):
    workload = make()
    memory = macro.power_up()
    for index, cycle in enumerate(workload.cycles):
        if cycle.op != "write":
            continue
        if workload.first <= index < workload.end:
            assert memory[cycle.address] ^ cycle.data == 0xFFFF
        memory[cycle.address] = cycle.data


def test_checker_workload_is_words_0_to_4_with_word_5_after():
    workload = supply.checker_workload()
    pairs = list(zip(workload.cycles[1::2], workload.cycles[2::2]))
    assert [write.address for write, _ in pairs] == [0, 1, 2, 3, 4, 5]
    assert all(write.address == read.address for write, read in pairs)
    assert workload.cycles[workload.first - 2].address == 0
    assert workload.end == len(workload.cycles) - 2


def test_toggle_workload_moves_three_or_four_address_bits_every_access():
    workload = supply.toggle_workload()
    accesses = [cycle.address for cycle in workload.cycles[workload.first - 1:workload.end]]
    changed = [bin(first ^ second).count("1") for first, second in zip(accesses, accesses[1:])]
    assert all(bits in (3, 4) for bits in changed)
    assert sum(changed) / len(changed) == 3.5


# ---------------------------------------------------------------- worst workload
@pytest.mark.parametrize("means, worst", [({"checker": 130.2e-6, "toggle": 135.0e-6}, "toggle"),
                                          ({"checker": 135.0e-6, "toggle": 130.2e-6}, "checker")])
def test_the_larger_mean_is_taken_in_either_order(means, worst):
    assert supply.worst_workload(means) == (worst, means[worst])
    assert supply.worst_workload(dict(reversed(list(means.items())))) == (worst, means[worst])


def test_no_workload_fails():
    with pytest.raises(SimulationError):
        supply.worst_workload({})


def test_mean_current_of_a_known_square_wave():
    time = np.arange(0, 40e-9, 0.01e-9)
    current = np.where((time % 20e-9) < 5e-9, -400e-6, -40e-6)
    assert supply.mean_current(time, current, 0, 20e-9) == pytest.approx(130e-6, rel=2e-3)


# ---------------------------------------------------------------- stopped clock
def clock_points(text):
    line = next(line for line in text.splitlines() if line.startswith("Vclk "))
    numbers = [float(value) for value in re.findall(r"[-+0-9.eE]+", line.split("PWL(")[1])]
    return list(zip(numbers[0::2], numbers[1::2]))


def standby_deck():
    cycles = [macro.Cycle("standby") for _ in range(supply.STANDBY_CYCLES)]
    text, _ = macro.deck(cycles, VDD, macro.rise(supply.STANDBY_CYCLES))
    return text


@pytest.mark.parametrize("pulses", [1, 3])
def test_clock_stops_low_after_its_pulses(pulses):
    points = clock_points(supply.stop_clock(standby_deck(), VDD, pulses))
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level > before]
    falls = [time for (time, level), (_, before) in zip(points[1:], points) if level < before]
    assert len(rises) == len(falls) == pulses
    assert rises[0] == pytest.approx(macro.rise(0) + macro.EDGE)
    assert falls[-1] == pytest.approx(macro.rise(pulses - 1) + macro.CYCLE / 2 + macro.EDGE)
    assert points[-1][1] == 0.0


def test_only_the_clock_source_changes():
    text = standby_deck()
    stopped = supply.stop_clock(text, VDD, 2)
    changed = [(old, new) for old, new in zip(text.splitlines(), stopped.splitlines()) if old != new]
    assert len(changed) == 1 and changed[0][0].startswith("Vclk ")


def test_deck_without_clock_source_fails():
    text = "\n".join(line for line in standby_deck().splitlines() if not line.startswith("Vclk "))
    with pytest.raises(SimulationError):
        supply.stop_clock(text, VDD, 2)


# ---------------------------------------------------------------- clock check
def square_clock(time, stop_at=None):
    running = (time < stop_at) if stop_at is not None else np.ones_like(time, dtype=bool)
    phase = ((time - macro.FIRST_EDGE) % macro.CYCLE) < macro.CYCLE / 2
    return np.where(running & (time >= macro.FIRST_EDGE) & phase, VDD, 0.0)


def test_running_clock_passes_only_as_running():
    time = np.arange(0, 130e-9, 0.1e-9)
    clock = square_clock(time)
    supply.check_clock(time, clock, 60e-9, VDD, True)
    with pytest.raises(SimulationError):
        supply.check_clock(time, clock, 60e-9, VDD, False)


def test_stopped_clock_passes_only_as_stopped():
    time = np.arange(0, 130e-9, 0.1e-9)
    clock = square_clock(time, stop_at=macro.rise(2))
    supply.check_clock(time, clock, 60e-9, VDD, False)
    with pytest.raises(SimulationError):
        supply.check_clock(time, clock, 60e-9, VDD, True)


def test_clock_check_without_samples_fails():
    time = np.arange(0, 50e-9, 0.1e-9)
    with pytest.raises(SimulationError):
        supply.check_clock(time, square_clock(time), 60e-9, VDD, True)
