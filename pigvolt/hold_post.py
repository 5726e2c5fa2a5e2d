import sys

import numpy as np

from pigvolt.measure import crossings, window_mean
from pigvolt.ngspice_data import read_record
from pigvolt.post import VREF_LIMIT, VREF_NOMINAL, run_bench

COLUMNS = ("time", "v(vref)", "v(xsh.vcore)", "v(xsh.vddr)", "v(xsh.xsample.hold)", "v(xsh.hdr_off)")
EDGES = ("open1", "close1", "open2", "close2", "open3")
CONTINUOUS_WINDOW = 100e-6
BEFORE = 1e-6
STEP_WINDOW = 10e-6
DROOP_START = 20e-6
SETTLED_AFTER = 20e-6
DEAD_CORE = 0.1
CLOCK = 1 / 32768
HOLD_CLOCKS = 1024
CLOCK_SLACK = 0.25


def hold(folder):
    data, params = read_record(folder, "hold", COLUMNS, EDGES)
    time, pin = data["time"], data["v(vref)"]
    edges = [params[name] for name in EDGES]
    if not (time[0] + CONTINUOUS_WINDOW <= edges[0] and edges[-1] + STEP_WINDOW <= time[-1]
            and all(np.diff(edges) > DROOP_START)):
        raise ValueError(f"{', '.join(EDGES)} must lie in the record, in that order, with "
                         f"{CONTINUOUS_WINDOW * 1e6:g} us before the first and "
                         f"{STEP_WINDOW * 1e6:g} us after the last")

    continuous, _ = window_mean(time, pin, edges[0] - CONTINUOUS_WINDOW, edges[0])
    if not abs(continuous - VREF_NOMINAL) <= VREF_LIMIT * VREF_NOMINAL:
        raise ValueError(f"the pin averages {continuous:.4g} V before sleep, not a running reference")

    # the sequencer must have counted every clock of each hold, since it runs beside the solver
    header = data["v(xsh.hdr_off)"]
    rises = crossings(time, header, 0.5 * np.max(header), True)
    falls = crossings(time, header, 0.5 * np.max(header), False)
    if len(rises) < 2 or len(falls) < 2 or not rises[0] < falls[0] < rises[1] < falls[1]:
        raise ValueError("hdr_off does not rise and fall twice in the record")
    for begin, end in zip(rises[:2], falls[:2]):
        if abs((end - begin) / CLOCK - HOLD_CLOCKS) > CLOCK_SLACK:
            raise ValueError(f"a hold lasts {(end - begin) / CLOCK:.2f} clocks, not {HOLD_CLOCKS}")

    # each hold must have let the core die, or it held nothing
    holds = ((params["open1"], params["close1"]), (params["open2"], params["close2"]))
    for number, (begin, end) in enumerate(holds, start=1):
        inside = (time > begin) & (time < end)
        lowest = float(np.min(np.abs(data["v(xsh.vcore)"][inside])))
        if not lowest < DEAD_CORE:
            raise ValueError(f"vcore stays at {lowest:.3g} V or more in hold {number}, header not off")

    def before(edge):
        return float(np.interp(edge - BEFORE, time, pin))

    def largest_step(edge):
        inside = (time >= edge) & (time <= edge + STEP_WINDOW)
        return float(np.max(np.abs(pin[inside] - before(edge))))

    def settled_step(edge):
        return abs(float(np.interp(edge + SETTLED_AFTER, time, pin)) - before(edge))

    after = time >= edges[0]
    held = float(np.max(np.abs(pin[after] - continuous)))
    opening = max(largest_step(params[name]) for name in ("open1", "open2", "open3"))
    closing = max(largest_step(params[name]) for name in ("close1", "close2"))
    droop = max(abs(before(end) - float(np.interp(begin + DROOP_START, time, pin)))
                for begin, end in holds)
    return {
        "held_error_mv": held * 1e3,
        "refresh_step_mv": max(opening, closing) * 1e3,
        "open_step_mv": opening * 1e3,
        "close_step_mv": closing * 1e3,
        "settled_step_mv": max(settled_step(edge) for edge in edges) * 1e3,
        "droop_mv": droop * 1e3,
        "continuous_v": continuous,
    }


def main(argv=None):
    return run_bench("hold", {"hold": hold}, ["hold"] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
