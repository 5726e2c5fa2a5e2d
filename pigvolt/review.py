import sys

import numpy as np

from pigvolt.measure import settle_time, window_mean
from pigvolt.ngspice_data import read_params, read_wrdata
from pigvolt.post import run_bench

VREF_NOMINAL = 1.2
RUNNING = 0.07
STILL = 1e-3
WINDOW = 100e-6
BAND = 0.01
SPECIFIED_SUPPLY = 2.2
SECOND_VREF = 2.0
FULL_RECORD = 1 - 1e-6


def _array(name, values, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a non-finite value")
    return array


def _time(time):
    time = _array("time", time)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time


def _columns(time, *signals):
    time = _time(time)
    arrays = [_array(name, values) for name, values in signals]
    if any(array.size != time.size for array in arrays):
        raise ValueError("columns differ in length")
    return time, arrays


# waveform measures

def settled_level(time, vref, end, window=WINDOW):
    """Mean VREF over the window ending at `end`; fails unless it is a running, still reference."""
    level, samples = window_mean(time, vref, end - window, end)
    if not abs(level - VREF_NOMINAL) <= RUNNING * VREF_NOMINAL:
        raise ValueError(f"VREF settles at {level:.4g} V, not a running reference")
    swing = (samples.max() - samples.min()) / level
    if not swing < STILL:
        raise ValueError(f"VREF still moves by {swing * 100:.3g} % over {window * 1e6:g} us "
                         f"before {end * 1e6:g} us")
    return level


def extremes(values):
    """Smallest and largest of named figures, with their names."""
    if not values:
        raise ValueError("no figures to compare")
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return (low, values[low]), (high, values[high])


def band_exit(time, vref, supply, begin, reference, band=BAND):
    """Supply at the first instant after `begin` at which VREF leaves reference*(1 +- band)."""
    time, (vref, supply) = _columns(time, ("vref", vref), ("supply", supply))
    if not time[0] <= begin < time[-1]:
        raise ValueError(f"sweep start {begin:g} s is outside the record")
    if not reference > 0 or not band > 0:
        raise ValueError("reference and band must be positive")
    half_width = reference * band
    start_vref = np.interp(begin, time, vref)
    if abs(start_vref - reference) > half_width:
        raise ValueError(f"VREF is {start_vref:.4g} V at the sweep start, outside the band "
                         f"around {reference:.4g} V")

    after = time > begin
    times = np.concatenate(([begin], time[after]))
    vrefs = np.concatenate(([start_vref], vref[after]))
    supplies = np.concatenate(([np.interp(begin, time, supply)], supply[after]))
    outside = np.flatnonzero(np.abs(vrefs - reference) > half_width)
    if outside.size == 0:
        raise ValueError(f"VREF stays within {band * 100:g} % down to {supplies[-1]:.4g} V, "
                         f"the end of the sweep")

    # interpolate to the band edge between the last sample inside and the first outside
    index = outside[0]
    edge = reference + half_width if vrefs[index] > reference else reference - half_width
    fraction = (edge - vrefs[index - 1]) / (vrefs[index] - vrefs[index - 1])
    return float(supplies[index - 1] + fraction * (supplies[index] - supplies[index - 1]))


def return_time(time, vref, final, start, band=BAND, floor=SECOND_VREF):
    """Time from `start`, where VREF must lie above `floor`, until VREF is within the band for good."""
    time, (vref,) = _columns(time, ("vref", vref))
    if not time[0] <= start < time[-1]:
        raise ValueError(f"release {start:g} s is outside the record")
    level = np.interp(start, time, vref)
    if not level > floor:
        raise ValueError(f"VREF is {level:.4g} V at the release, not above {floor:g} V")
    return settle_time(time, vref, start, final, band)


# benches

def _record(folder, name, columns, stop=None):
    data = read_wrdata(folder / name, ("time",) + columns)
    for column in ("time",) + columns:
        if np.iscomplexobj(data[column]):
            raise ValueError(f"{data.path}: column {column} is complex, expected a transient")
    time = _time(data["time"])
    if stop is not None and time[-1] < stop * FULL_RECORD:
        raise ValueError(f"{data.path}: ends at {time[-1] * 1e6:g} us, before {stop * 1e6:g} us")
    return data


def headroom(folder):
    params = read_params(folder / "headroom_params.txt", ("stop",))
    data = _record(folder, "headroom.txt", ("v(vref)", "vce_q1", "vce_q2"), params["stop"])
    time = data["time"]
    end = time[-1]
    settled_level(time, data["v(vref)"], end)
    vce = {name: window_mean(time, data[name], end - WINDOW, end)[0]
           for name in ("vce_q1", "vce_q2")}
    (_, low), (_, high) = extremes(vce)
    return {**vce, "vce_min": low, "vce_max": high}


def comparator(folder):
    params = read_params(folder / "comparator_params.txt", ("stop",))
    data = _record(folder, "comparator.txt", ("v(vref)", "i_copy", "i_sink"), params["stop"])
    time = data["time"]
    end = time[-1]
    settled_level(time, data["v(vref)"], end)

    # currents by magnitude, whatever the sign convention of the device
    copy, _ = window_mean(time, np.abs(data["i_copy"]), end - WINDOW, end)
    sink, _ = window_mean(time, np.abs(data["i_sink"]), end - WINDOW, end)
    if not sink > 0:
        raise ValueError("the sink carries no current")
    return {"copy_na": copy * 1e9, "sink_na": sink * 1e9, "copy_over_sink": copy / sink}


def dropout(folder):
    params = read_params(folder / "dropout_params.txt", ("settle", "stop"))
    data = _record(folder, "dropout.txt", ("v(vref)", "v(vdd)"), params["stop"])
    time = data["time"]
    reference = settled_level(time, data["v(vref)"], params["settle"])
    supply = band_exit(time, data["v(vref)"], data["v(vdd)"], params["settle"], reference)
    return {"vref_start": reference, "dropout_v": supply,
            "dropout_margin_v": SPECIFIED_SUPPLY - supply}


def second(folder):
    point = read_params(folder / "operating_point.txt", ("vref_op", "idd_op"))
    if not point["vref_op"] > SECOND_VREF:
        raise ValueError(f"operating point has VREF {point['vref_op']:.4g} V, "
                         f"not a held point above {SECOND_VREF:g} V")
    params = read_params(folder / "second_params.txt", ("release", "stop"))
    data = _record(folder, "second.txt", ("v(vref)",), params["stop"])
    time = data["time"]
    final = settled_level(time, data["v(vref)"], time[-1])
    settle = return_time(time, data["v(vref)"], final, params["release"])
    return {"held_vref": point["vref_op"], "held_ua": abs(point["idd_op"]) * 1e6,
            "vref_final": final, "return_us": settle * 1e6}


BENCHES = {"headroom": headroom, "comparator": comparator, "dropout": dropout, "second": second}


def main(argv=None):
    return run_bench("review", BENCHES, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
