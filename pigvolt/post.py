import os
import sys
from pathlib import Path

import numpy as np

from pigvolt.measure import (loop_margins, noise_uvrms, settle_time, settled_level,
                             step_response, tian_loop_gain, tone_rejection_db)
from pigvolt.ngspice_data import read_params, read_wrdata

VREF_NOMINAL = 1.2
SETTLE_FAILED_US = 1e6
END_WINDOW = 100e-6
SWITCH_OPEN_V = 0.3
CURRENT_OFF_A = 10e-9
VREF_LIMIT = 0.07
VREF_DRIFT = 0.001
SETTLE_BAND = 0.01
DEAD_VREF = 0.1
SWITCH_CLOSED_V = 0.8
INJECTING_A = 20e-9
SUPPLY_UP = 2.2
OVERSHOOT_FAILED_PCT = 1e3
LOAD_BAND = 0.1e-3
LOAD_TAIL = 50e-6


def format_figure(value):
    text = f"{value:.6g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def _check_kind(data, complex_names=(), real_names=()):
    for name in complex_names:
        if not np.iscomplexobj(data[name]):
            raise ValueError(f"{data.path}: column {name} is real, expected a complex pair")
    for name in real_names:
        if np.iscomplexobj(data[name]):
            raise ValueError(f"{data.path}: column {name} is complex, expected a real column")


# small-signal benches
def operating_point_difference(folder):
    """Largest difference in mV of the operating point from the settled transient, over the nodes
    that the bench wrote to both files, after checking that the point is a running reference."""
    settled = read_params(folder / "settled.txt")
    point = read_params(folder / "operating_point.txt")
    if set(settled) != set(point):
        raise ValueError("settled.txt and operating_point.txt name different nodes")
    if "vref" not in point:
        raise ValueError("operating_point.txt has no vref")
    if not abs(point["vref"] - VREF_NOMINAL) <= VREF_LIMIT * VREF_NOMINAL:
        raise ValueError(f"operating point has VREF {point['vref']} V, not a running reference")
    return max(abs(point[name] - settled[name]) for name in point) * 1e3


def psrr(folder):
    data = read_wrdata(folder / "psrr.txt", ("time", "v(vref)", "v(vdd)"))
    params = read_params(folder / "psrr_params.txt", ("tone_start", "tone_frequency", "tone_periods"))
    _check_kind(data, real_names=("time", "v(vref)", "v(vdd)"))
    periods = params["tone_periods"]
    if periods != int(periods):
        raise ValueError(f"tone_periods {periods:g} is not a whole number")
    begin, frequency = params["tone_start"], params["tone_frequency"]
    window = (data["time"] >= begin) & (data["time"] <= begin + periods / frequency)
    vref = float(np.mean(data["v(vref)"][window])) if np.any(window) else np.nan
    if not abs(vref - VREF_NOMINAL) <= VREF_LIMIT * VREF_NOMINAL:
        raise ValueError(f"VREF averages {vref} V under the tone, not a running reference")
    return {"psrr_db": tone_rejection_db(data["time"], data["v(vref)"], data["v(vdd)"], frequency,
                                         begin, int(periods)),
            "op_difference_mv": operating_point_difference(folder)}


def probe_loop_gain(folder, stem, node, source):
    """Frequency and loop gain of one Tian break, from its two AC runs in `stem`_voltage.txt and
    `stem`_current.txt."""
    names = ("frequency", node, source)
    voltage = read_wrdata(folder / f"{stem}_voltage.txt", names)
    current = read_wrdata(folder / f"{stem}_current.txt", names)
    for data in (voltage, current):
        _check_kind(data, names[1:], names[:1])
    frequency = voltage["frequency"]
    if frequency.shape != current["frequency"].shape or not np.allclose(
        frequency, current["frequency"], rtol=1e-7, atol=0
    ):
        raise ValueError(f"{stem}_voltage.txt and {stem}_current.txt have different sweeps")
    if not np.isclose(frequency[0], 1.0, rtol=1e-6, atol=0):
        raise ValueError(f"{stem}: the sweep starts at {frequency[0]:g} Hz, not 1 Hz")
    return frequency, tian_loop_gain((voltage[node], voltage[source]),
                                      (current[node], current[source]))


LOOP_BREAKS = {"loop": ("v(x)", "i(vprobe)"), "stage": ("v(out1)", "i(vgate)")}


def loop(folder):
    difference = operating_point_difference(folder)
    frequency, gain = probe_loop_gain(folder, "loop", *LOOP_BREAKS["loop"])
    main = loop_margins(frequency, gain)
    stage = loop_margins(*probe_loop_gain(folder, "stage", *LOOP_BREAKS["stage"]))
    return {
        "pm_deg": main.phase_deg,
        "gm_db": main.gain_db,
        "least_return": main.least_return,
        "unity_khz": main.unity_hz / 1e3,
        "gain_1hz_db": 20 * np.log10(abs(gain[0])),
        "stage_pm_deg": stage.phase_deg,
        "stage_gm_db": stage.gain_db,
        "stage_least_return": stage.least_return,
        "op_difference_mv": difference,
    }


def noise(folder):
    difference = operating_point_difference(folder)
    data = read_wrdata(folder / "noise.txt", ("frequency", "onoise_spectrum"))
    _check_kind(data, real_names=("frequency", "onoise_spectrum"))
    return {"noise_uvrms": noise_uvrms(data["frequency"], data["onoise_spectrum"], 10.0, 1e4),
            "op_difference_mv": difference}


# transient benches

SETTLE_COLUMNS = ("time", "v(vref)", "i_core", "i_inject", "switch_vref", "switch_casc", "supply")


def _window(time, values, begin, end):
    """Samples of `values` from `begin` to `end`, with both ends interpolated."""
    inside = (time > begin) & (time < end)
    times = np.concatenate(([begin], time[inside], [end]))
    return times, np.interp(times, time, values)


def _read_settle(folder, names):
    data = read_wrdata(folder / "settle.txt", SETTLE_COLUMNS)
    params = read_params(folder / "settle_params.txt", names)
    _check_kind(data, real_names=SETTLE_COLUMNS)
    if np.any(np.diff(data["time"]) < 0):
        raise ValueError("settle.txt time is not increasing")
    return data, params


def _clip(data, begin, end):
    """The settle columns from `begin` to `end`, with both ends interpolated."""
    times, _ = _window(data["time"], data["time"], begin, end)
    clipped = {name: np.interp(times, data["time"], data[name]) for name in SETTLE_COLUMNS[1:]}
    return {"time": times, **clipped}


def _end_state(data, label, start):
    """Final VREF over the last 100 us of `data`, and what is wrong with the end state."""
    time = data["time"]
    end = time[-1]
    if not time[0] <= start <= end:
        raise ValueError(f"{label} {start:g} s is outside the record")
    if end - start < END_WINDOW:
        raise ValueError(f"settle.txt holds only {(end - start) * 1e6:g} us after {label}")

    failures = []
    begin = end - END_WINDOW
    window_time, vref = _window(time, data["v(vref)"], begin, end)
    _, supply = _window(time, data["supply"], begin, end)
    final = np.trapezoid(vref, window_time) / END_WINDOW
    for name in ("switch_vref", "switch_casc"):
        _, gate = _window(time, data[name], begin, end)
        worst = np.max(np.abs(gate - supply))
        if worst > SWITCH_OPEN_V:
            failures.append(f"{name} is {worst:.3g} V from the supply, switch not open")

    # currents are compared by magnitude, so either sign convention of the bench works
    _, inject = _window(time, data["i_inject"], begin, end)
    if np.max(np.abs(inject)) >= CURRENT_OFF_A:
        failures.append(f"injector current reaches {np.max(np.abs(inject)) * 1e9:.3g} nA")
    vref_end = data["v(vref)"][-1]
    if abs(vref_end - VREF_NOMINAL) > VREF_LIMIT * VREF_NOMINAL:
        failures.append(f"VREF ends at {vref_end:.4g} V")
    drift = (vref.max() - vref.min()) / abs(final) if final else np.inf
    if drift >= VREF_DRIFT:
        failures.append(f"VREF moves {drift * 100:.3g} % over the end window")
    return final, failures


def overshoot_pct(time, vref, begin, final):
    """Largest VREF from `begin` on, in percent above `final`, and 0 if it never exceeds it."""
    if not time[0] <= begin <= time[-1]:
        raise ValueError(f"overshoot start {begin:g} s is outside the record")
    if not final > 0:
        raise ValueError(f"settled VREF {final:g} V is not positive")
    _, values = _window(time, vref, begin, time[-1])
    return max(float(np.max(values)) / final - 1, 0.0) * 100


def closures(time, supply, gate, begin, end):
    """Times the switches go from open to closed between `begin` and `end`, supply at or above 2.2 V.

    A switch is closed when its gate is more than 0.8 V below the supply and open when it
    is within 0.3 V of it, and between the two it keeps its last state. Below 2.2 V the
    inverters cannot pull the gates far enough for either, and the start-up may fire
    more than once while the supply rises through the core's own minimum, so those
    samples are not classified.
    """
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"closure window {begin:g} to {end:g} s is outside the record")
    inside = (time >= begin) & (time <= end) & (supply >= SUPPLY_UP)
    state = None
    count = 0
    for level, drive in zip(supply[inside], gate[inside]):
        below = level - drive
        new = True if below > SWITCH_CLOSED_V else False if below < SWITCH_OPEN_V else state
        if state is False and new:
            count += 1
        if new is not None:
            state = new
    return count


def _settle(folder, rearm):
    data, params = _read_settle(folder, ("crossing", "dip_start", "dip_end", "first_crossing")
                                if rearm else ("crossing",))
    time = data["time"]
    final, failures = _end_state(data, "crossing", params["crossing"])
    end_state_ok = not failures

    collapse = True
    if rearm:
        dip_start, dip_end = params["dip_start"], params["dip_end"]
        if not time[0] <= dip_start < dip_end <= time[-1]:
            raise ValueError("dip_start and dip_end must lie in the record, in that order")
        _, core = _window(time, data["i_core"], dip_start, dip_end)
        core_min = np.min(np.abs(core))
        collapse = core_min < CURRENT_OFF_A
        if not collapse:
            failures.append(f"core current only falls to {core_min * 1e9:.3g} nA in the dip")

    if end_state_ok and collapse:
        settle = settle_time(time, data["v(vref)"], params["crossing"], final, SETTLE_BAND) * 1e6
    else:
        settle = SETTLE_FAILED_US
    for failure in failures:
        print(f"post: {failure}", file=sys.stderr)

    first = params["first_crossing"] if rearm else params["crossing"]
    overshoot = overshoot_pct(time, data["v(vref)"], first, final) if end_state_ok \
        else OVERSHOOT_FAILED_PCT
    figures = {"settle_us": settle, "end_state_ok": int(end_state_ok), "overshoot_pct": overshoot}
    gate = data["switch_vref"]
    if rearm:
        figures["collapse_seen"] = int(collapse)
        figures["core_min_na"] = core_min * 1e9
        # the re-arm counts once whatever the supply at which it fired
        _, inject = _window(time, data["i_inject"], params["dip_start"], time[-1])
        fired = int(np.max(np.abs(inject)) > INJECTING_A)
        figures["firings"] = fired + closures(time, data["supply"], gate, params["dip_end"], time[-1])
    else:
        figures["reclosures"] = closures(time, data["supply"], gate, time[0], time[-1])
    return figures


def startup(folder):
    return _settle(folder, rearm=False)


def rearm(folder):
    return _settle(folder, rearm=True)


def dead(folder):
    names = ("release_first", "dip_start", "dip_end", "release_second")
    data, params = _read_settle(folder, names + ("first_crossing",))
    time = data["time"]
    release_first, dip_start, dip_end, release_second = (params[name] for name in names)
    if not time[0] <= params["first_crossing"] < release_first < dip_start < dip_end \
            <= release_second <= time[-1]:
        raise ValueError(f"first_crossing, {', '.join(names)} must lie in the record, in that order")

    # dead state at each release
    for name, release in (("release_first", release_first), ("release_second", release_second)):
        vref = np.interp(release, time, data["v(vref)"])
        core = abs(np.interp(release, time, data["i_core"]))
        if not vref < DEAD_VREF:
            raise ValueError(f"VREF is {vref:.3g} V at {name}, not a dead start")
        if not core < CURRENT_OFF_A:
            raise ValueError(f"core current is {core * 1e9:.3g} nA at {name}, not a dead start")

    # the first restart is judged before the dip, the second at the end of the record
    figures = {}
    overshoots = []
    reclosures = 0
    first_crossing = params["first_crossing"]
    for figure, name, begin, end in (("start_settle_us", "release_first", first_crossing, dip_start),
                                     ("rearm_settle_us", "release_second", dip_start, time[-1])):
        episode = _clip(data, begin, end)
        final, failures = _end_state(episode, name, params[name])
        for failure in failures:
            print(f"post: after {name}, {failure}", file=sys.stderr)
        if failures:
            figures[figure] = SETTLE_FAILED_US
            overshoots.append(OVERSHOOT_FAILED_PCT)
        else:
            figures[figure] = settle_time(episode["time"], episode["v(vref)"], params[name],
                                          final, SETTLE_BAND) * 1e6
            overshoots.append(overshoot_pct(episode["time"], episode["v(vref)"], begin, final))
        reclosures += closures(time, data["supply"], data["switch_vref"], params[name], end)
    figures["overshoot_pct"] = max(overshoots)
    figures["reclosures"] = reclosures
    return figures


# load step

def load_step(folder):
    data = read_wrdata(folder / "load_step.txt", ("time", "v(vref)"))
    params = read_params(folder / "load_step_params.txt", ("step_on", "step_off"))
    _check_kind(data, real_names=("time", "v(vref)"))
    time, vref = data["time"], data["v(vref)"]
    step_on, step_off = params["step_on"], params["step_off"]
    if not time[0] + LOAD_TAIL <= step_on < step_off < time[-1]:
        raise ValueError(f"step_on {step_on:g} s and step_off {step_off:g} s must follow "
                         f"{LOAD_TAIL * 1e6:g} us of record and lie in it, in that order")

    try:
        before = settled_level(time, vref, step_on - LOAD_TAIL, step_on, LOAD_BAND)
    except ValueError as error:
        raise ValueError(f"before step_on: {error}") from error
    if not abs(before - VREF_NOMINAL) <= VREF_LIMIT * VREF_NOMINAL:
        raise ValueError(f"VREF is {before:.4g} V before the step, not a running reference")

    figures = {}
    for edge, begin, end in (("on", step_on, step_off), ("off", step_off, time[-1])):
        try:
            response = step_response(time, vref, begin, end, LOAD_BAND, LOAD_TAIL)
        except ValueError as error:
            raise ValueError(f"{edge} edge: {error}") from error
        if not abs(response.excursion) > LOAD_BAND:
            raise ValueError(f"{edge} edge: VREF stays within {LOAD_BAND * 1e3:g} mV of its final "
                             f"value, so the load did not step")
        figures[f"{edge}_excursion_mv"] = response.excursion * 1e3
        figures[f"{edge}_settle_us"] = response.settle * 1e6
        figures[f"{edge}_ring"] = response.ring
    figures["ring"] = max(figures["on_ring"], figures["off_ring"])
    return figures


BENCHES = {"psrr": psrr, "loop": loop, "noise": noise, "startup": startup, "rearm": rearm,
           "dead": dead, "load_step": load_step}


def run_bench(program, benches, argv):
    """Runs the post script of the bench named in `argv` on SIGNOFF_DIR and prints its figures."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m pigvolt.{program} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[0]](signoff_dir())
    except (OSError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


def main(argv=None):
    return run_bench("post", BENCHES, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
