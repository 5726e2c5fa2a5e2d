import sys

import numpy as np

from pigvolt.measure import crossings, window_mean
from pigvolt.ngspice_data import read_record
from pigvolt.post import run_bench

COLUMNS = ("time", "v(vref)", "v(xsh.smp_open)", "v(xsh.hdr_off)", "v(ready)", "v(xsh.running_d)",
           "v(xsh.smp_g)", "v(xsh.vddr)", "v(vdd)")
PARAMS = ("sleep_at", "event_at", "event", "timeout", "vddd")
CONTINUOUS_WINDOW = 100e-6
BAND = 0.01
BEFORE = 1e-6
SETTLED = 100e-6
RECOVERING = (1, 2)
LOST_LOGIC = 2
RAIL_ON = 0.9
SWITCH_CLOSED_V = 0.5
DIP = 3
RELEASE = 4
NEVER_STARTS = 6


def recovery(time, pin, target, start):
    """Time from `start` until the pin last leaves the band of 1% about `target`, 0 if it never does.

    The pin must end inside the band and stay there for the last 100 us of the record.
    """
    after = time >= start
    outside = after & (np.abs(pin - target) > BAND * abs(target))
    if time[-1] - start < SETTLED:
        raise ValueError(f"the record ends {(time[-1] - start) * 1e6:.3g} us after {start:g} s")
    if np.any(outside & (time > time[-1] - SETTLED)):
        raise ValueError(f"the pin is outside 1% of {target:.4g} V in the last {SETTLED * 1e6:g} us")
    if not np.any(outside):
        return 0.0
    return float(time[np.flatnonzero(outside)[-1]] - start)


def modes(folder):
    data, params = read_record(folder, "modes", COLUMNS, PARAMS)
    time, pin = data["time"], data["v(vref)"]
    sleep_at, event_at, timeout, half = (params["sleep_at"], params["event_at"], params["timeout"],
                                         0.5 * params["vddd"])
    event = int(round(params["event"]))
    if event not in (*RECOVERING, DIP, RELEASE, NEVER_STARTS) or event != params["event"]:
        raise ValueError(f"no event {params['event']:g}")
    if not time[0] + CONTINUOUS_WINDOW <= sleep_at < event_at < time[-1]:
        raise ValueError("sleep_at and event_at must lie in the record, in that order")
    continuous, _ = window_mean(time, pin, sleep_at - CONTINUOUS_WINDOW, sleep_at)

    # the event must find the sequencer holding
    opened = crossings(time, data["v(xsh.smp_open)"], half, True)
    header_off = crossings(time, data["v(xsh.hdr_off)"], half, True)
    if not (len(opened) and opened[0] < event_at and len(header_off) and header_off[0] < event_at
            and np.interp(event_at, time, data["v(xsh.hdr_off)"]) > half):
        raise ValueError(f"the header is not off at the event at {event_at:g} s")

    figures = {"continuous_v": continuous}
    if event in RECOVERING:
        figures["recovery_us"] = recovery(time, pin, continuous, event_at) * 1e6
    # without vddd the shifters alone must hold the header on and the switch closed
    if event == LOST_LOGIC:
        figures["safe_state"] = int(data["v(xsh.vddr)"][-1] > RAIL_ON * data["v(vdd)"][-1]
                                    and data["v(xsh.smp_g)"][-1] < SWITCH_CLOSED_V)
    if event == DIP:
        closed = crossings(time, data["v(xsh.smp_open)"], half, False)
        closed = closed[closed > event_at]
        if not len(closed):
            raise ValueError("the switch does not close after the dip")
        figures["recovery_us"] = recovery(time, pin, continuous, closed[0]) * 1e6
    elif event == RELEASE:
        before = float(np.interp(event_at - BEFORE, time, pin))
        after = time >= event_at
        if np.interp(time[-1], time, data["v(xsh.smp_open)"]) > half:
            raise ValueError("the switch is still open at the end of the record after sleep fell")
        figures["pin_move_mv"] = float(np.max(np.abs(pin[after] - before))) * 1e3
    elif event == NEVER_STARTS:
        woken = crossings(time, data["v(xsh.hdr_off)"], half, False)
        woken = woken[woken > event_at]
        if not len(woken) or woken[0] + timeout + 4 * timeout / 32 > time[-1]:
            raise ValueError("the record ends before the wake's timeout")
        wake = woken[0]
        ready = data["v(ready)"]
        inside = (time >= wake) & (time <= wake + timeout)
        figures["running_rose"] = int(np.max(data["v(xsh.running_d)"][inside]) > half)
        figures["ready_dropped"] = int(np.interp(wake, time, ready) > half
                                       and np.interp(time[-1], time, ready) < half)
    return figures


RUNNING_COLUMNS = ("time", "v(vref)", "v(smp_open)", "v(hdr_off)", "v(running_seen)")
RUNNING_PARAMS = ("sleep_at", "fall_at", "fall_end", "vddd")
CLOCK = 1 / 32768
REOPEN_CLOCKS = 4


def running_fall(folder):
    """The pin's largest move from 1 us before running_d falls during a sample to the end of the
    record, which holds the new wake, its sample and the next opening."""
    data, params = read_record(folder, "running", RUNNING_COLUMNS, RUNNING_PARAMS)
    time, pin = data["time"], data["v(vref)"]
    sleep_at, fall_at, fall_end, half = (params["sleep_at"], params["fall_at"], params["fall_end"],
                                         0.5 * params["vddd"])
    if not time[0] < sleep_at < fall_at < fall_end < time[-1]:
        raise ValueError("sleep_at, fall_at and fall_end must lie in the record, in that order")
    switch = data["v(smp_open)"]
    opened = crossings(time, switch, half, True)
    header_off = crossings(time, data["v(hdr_off)"], half, True)
    header_on = crossings(time, data["v(hdr_off)"], half, False)
    # the fall must come in a sample of sleep mode, after a hold, with the switch closed
    if not (len(opened) and opened[0] < fall_at and len(header_off) and header_off[0] < fall_at
            and len(header_on) and header_on[0] < fall_at and np.interp(fall_at, time, switch) < half):
        raise ValueError(f"running_d falls at {fall_at:g} s outside a sample after a hold")
    if np.interp(0.5 * (fall_at + fall_end), time, data["v(running_seen)"]) > half:
        raise ValueError("running_d is high in the middle of its fall")
    reopened = opened[opened > fall_at]
    if not len(reopened) or reopened[0] > fall_at + REOPEN_CLOCKS * CLOCK:
        raise ValueError(f"the switch does not open within {REOPEN_CLOCKS} clocks of the fall")
    before = float(np.interp(fall_at - BEFORE, time, pin))
    after = time >= fall_at
    return {"pin_move_mv": float(np.max(np.abs(pin[after] - before))) * 1e3,
            "reopen_us": float(reopened[0] - fall_at) * 1e6}


def main(argv=None):
    return run_bench("modes_post", {"modes": modes, "running": running_fall},
                     sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
