# ----------------------------------------------------------------------------
# test_supply_workload.py  power workload and stopped clock of the supply bench
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import supply
from husla import macro
from husla.ngspice import SimulationError

VDD = 1.2


# ---------------------------------------------------------------- workload
def test_workload_is_write_then_read_of_words_0_to_4():
    cycles = supply.active_cycles()
    assert cycles[0].op == "standby"
    pairs = list(zip(cycles[1::2], cycles[2::2]))
    assert [(write.op, read.op) for write, read in pairs] == [("write", "read")] * 5
    assert [write.address for write, _ in pairs] == [0, 1, 2, 3, 4]
    assert all(write.address == read.address for write, read in pairs)


def test_data_address_and_output_toggle_every_pair():
    pairs = list(zip(supply.active_cycles()[1::2], supply.active_cycles()[2::2]))
    for (first, _), (second, _) in zip(pairs, pairs[1:]):
        assert first.data ^ second.data == 0xFFFF
        assert (first.address ^ second.address) & 1 == 1


def test_every_write_flips_its_cells():
    start = macro.power_up()
    for cycle in supply.active_cycles()[1::2]:
        assert start[cycle.address] ^ cycle.data == 0xFFFF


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


def test_steady_window_starts_after_the_wake_up_pair():
    cycles = supply.active_cycles()
    assert cycles[supply.STEADY_FROM - 2].op == "write" and cycles[supply.STEADY_FROM - 1].op == "read"
    assert cycles[supply.STEADY_FROM].op == "write"
    assert all(cycle.op != "standby" for cycle in cycles[supply.STEADY_FROM:])
