import numpy as np
import pytest

from pigvolt.hold import (average_current, charge_per_clock, droop, edge_steps, held_error,
                          scaled_average)

CLOCK = 32768.0


def hold_record():
    """A pin at 1.2 V that steps by -0.1 mV when the switch opens at 1 ms, droops by 10 uV/ms
    over the 31.25 ms hold, and returns to 1.2 V within 50 us of the switch closing."""
    opened, closed = 1e-3, 1e-3 + 1024 / CLOCK
    # a sample at each edge, as a simulator's breakpoint gives
    time = np.unique(np.concatenate([np.linspace(0, 2e-3, 2001), np.linspace(2.001e-3, 40e-3, 37999),
                                     [closed]]))
    pin = np.full_like(time, 1.2)
    held = (time > opened) & (time <= closed)
    pin[held] = 1.2 - 0.1e-3 - 10e-3 * (time[held] - opened)
    after = time > closed
    start = 1.2 - 0.1e-3 - 10e-3 * (closed - opened)
    pin[after] = 1.2 + (start - 1.2) * np.exp(-(time[after] - closed) / 10e-6)
    return time, pin, opened, closed


def test_held_error_is_the_largest_distance():
    time, pin, opened, closed = hold_record()
    expected = -0.1e-3 - 10e-3 * (closed - opened)
    assert held_error(time, pin, 1.2, 0.5e-3) == pytest.approx(expected, abs=1e-9)
    assert held_error(time, pin, 1.2, 0.0, opened - 1e-6) == pytest.approx(0, abs=1e-12)


def test_edge_steps_and_droop():
    time, pin, opened, closed = hold_record()
    steps = edge_steps(time, pin, [opened, closed], settle=0.5e-3, window=0.1e-3)
    assert steps[0].step == pytest.approx(-0.1e-3 - 10e-3 * 0.55e-3, abs=2e-9)
    assert steps[1].step == pytest.approx(0.1e-3 + 10e-3 * (closed - opened - 0.05e-3), abs=2e-9)
    hold_droop = droop(time, pin, opened, closed, settle=0.5e-3, window=0.1e-3)
    assert hold_droop == pytest.approx(10e-3 * (closed - opened - 0.55e-3 - 0.05e-3), rel=1e-6)


def test_average_current_over_whole_periods():
    period = 1024 / CLOCK
    time = np.linspace(0, 3 * period, 30001)
    # 1 nA, with a 20 nA burst of a tenth of each period
    current = 1e-9 + 20e-9 * ((time % period) < period / 10)
    assert average_current(time, current, 0.0, period, 2) == pytest.approx(3e-9, rel=1e-3)
    with pytest.raises(ValueError):
        average_current(time, current, 0.5 * period, period, 3)


def test_charge_per_clock_and_scaled_average():
    # 0.5 nA of leakage, and 40 fC at each rising edge spread over ten samples of 1000 a clock
    step = 1 / CLOCK / 1000
    index = np.arange(64001)
    time = index * step
    current = 0.5e-9 + np.where(index % 1000 < 10, 40e-15 / (10 * step), 0.0)
    charge = charge_per_clock(time, current, 0.0, 32, CLOCK, 0.5e-9)
    assert charge == pytest.approx(40e-15, rel=2e-3)
    states = {"hold": (1008, charge, 0.5e-9), "awake": (16, 2 * charge, 0.8e-9)}
    expected = (1008 * 40e-15 + 16 * 80e-15) * CLOCK / 1024 + (1008 * 0.5e-9 + 16 * 0.8e-9) / 1024
    assert scaled_average(states, CLOCK) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("call", [
    lambda time, pin: held_error(time, pin, 1.2, -1.0),
    lambda time, pin: held_error(time, pin, np.nan, 0.0),
    lambda time, pin: held_error(time[::-1], pin, 1.2, 0.0),
    lambda time, pin: held_error(time, np.where(time > 1e-3, np.nan, pin), 1.2, 0.0),
    lambda time, pin: held_error(time[:-1], pin, 1.2, 0.0),
    lambda time, pin: edge_steps(time, pin, [1e-3, 1.05e-3], 0.5e-3, 0.1e-3),
    lambda time, pin: edge_steps(time, pin, [39.99e-3], 0.5e-3, 0.1e-3),
    lambda time, pin: edge_steps(time, pin, [1e-3], -1e-6, 0.1e-3),
    lambda time, pin: edge_steps(time, pin, [1e-3], 0.5e-3, 0.0),
    lambda time, pin: droop(time, pin, 1e-3, 1.5e-3, 0.5e-3, 0.1e-3),
    lambda time, pin: average_current(time, pin, 0.0, 1e-3, 2.5),
    lambda time, pin: average_current(time, pin, 0.0, -1e-3, 2),
    lambda time, pin: charge_per_clock(time, pin, 0.0, 4, 0.0, 0.0),
    lambda time, pin: scaled_average({}, CLOCK),
    lambda time, pin: scaled_average({"hold": (10.5, 1e-15, 1e-9)}, CLOCK),
    lambda time, pin: scaled_average({"hold": (0, 1e-15, 1e-9)}, CLOCK),
    lambda time, pin: scaled_average({"hold": (10, np.inf, 1e-9)}, CLOCK),
])
def test_garbled_inputs_fail(call):
    time, pin, _, _ = hold_record()
    with pytest.raises(ValueError):
        call(time, pin)
