from dataclasses import dataclass

import numpy as np

from pigvolt.measure import checked_array, finite_scalar, same_length, window_mean


def _record(time, values, name):
    time = checked_array("time", time, minimum=2)
    values = checked_array(name, values, minimum=2)
    same_length(time, values)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, values


def _inside(time, begin, end, what):
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"{what} {begin:g} to {end:g} s is outside the record "
                         f"{time[0]:g} to {time[-1]:g} s")


# held error

def held_error(time, pin, reference, begin, end=None):
    """Largest distance of `pin` from `reference` between `begin` and `end`, signed."""
    time, pin = _record(time, pin, "pin")
    reference = finite_scalar("reference", reference)
    end = time[-1] if end is None else finite_scalar("end", end)
    _inside(time, finite_scalar("begin", begin), end, "window")
    inside = (time > begin) & (time < end)
    times = np.concatenate(([begin], time[inside], [end]))
    error = np.interp(times, time, pin) - reference
    return float(error[np.argmax(np.abs(error))])


# switch edges

@dataclass(frozen=True)
class EdgeStep:
    edge: float
    before: float
    after: float

    @property
    def step(self):
        return self.after - self.before


def edge_steps(time, pin, edges, settle, window):
    """Level of `pin` over `window` before each edge and over `window` from `settle` after it."""
    time, pin = _record(time, pin, "pin")
    settle = finite_scalar("settle", settle)
    window = finite_scalar("window", window)
    if settle < 0 or window <= 0:
        raise ValueError("settle must not be negative and window must be positive")
    edges = checked_array("edges", edges)
    if np.any(np.diff(edges) <= settle + window):
        raise ValueError("edges must rise and lie further apart than settle and window together")
    steps = []
    for edge in edges:
        _inside(time, edge - window, edge + settle + window, "edge window")
        before, _ = window_mean(time, pin, edge - window, edge)
        after, _ = window_mean(time, pin, edge + settle, edge + settle + window)
        steps.append(EdgeStep(float(edge), before, after))
    return steps


def droop(time, pin, opened, closed, settle, window):
    """Fall of `pin` from `settle` after the switch opens to the instant it closes again."""
    if not opened + settle + window < closed - window:
        raise ValueError(f"hold from {opened:g} to {closed:g} s is too short for the windows")
    start = edge_steps(time, pin, [opened], settle, window)[0].after
    end = edge_steps(time, pin, [closed], 0.0, window)[0].before
    return start - end


# supply current

def average_current(time, current, start, period, count):
    """Mean of `current` over `count` whole periods from `start`."""
    time, current = _record(time, current, "current")
    period = finite_scalar("period", period)
    if period <= 0 or int(count) != count or count < 1:
        raise ValueError("period must be positive and count a whole number of at least 1")
    end = start + count * period
    _inside(time, finite_scalar("start", start), end, "periods")
    mean, _ = window_mean(time, current, start, end)
    return mean


def charge_per_clock(time, current, start, clocks, clock_hz, leakage):
    """Charge drawn in each of `clocks` whole clock periods from `start`, above `leakage`."""
    clock_hz = finite_scalar("clock_hz", clock_hz)
    if clock_hz <= 0:
        raise ValueError("clock_hz must be positive")
    mean = average_current(time, current, start, 1 / clock_hz, clocks)
    return (mean - finite_scalar("leakage", leakage)) / clock_hz


def scaled_average(states, clock_hz):
    """Average current over a period made of states, each a (clocks, charge per clock, leakage).

    The charge of each clock is drawn at its edges, and the leakage flows for the whole time
    that the state lasts.
    """
    clock_hz = finite_scalar("clock_hz", clock_hz)
    if clock_hz <= 0:
        raise ValueError("clock_hz must be positive")
    if not states:
        raise ValueError("no states")
    total_clocks = 0
    charge = 0.0
    for name, (clocks, per_clock, leakage) in states.items():
        if int(clocks) != clocks or clocks < 0:
            raise ValueError(f"{name}: clocks must be a whole number, not {clocks}")
        per_clock = finite_scalar(f"{name} charge", per_clock)
        leakage = finite_scalar(f"{name} leakage", leakage)
        total_clocks += clocks
        charge += clocks * (per_clock + leakage / clock_hz)
    if total_clocks == 0:
        raise ValueError("the states hold no clock")
    return charge * clock_hz / total_clocks
