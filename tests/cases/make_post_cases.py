import shutil
from functools import partial
from pathlib import Path

import numpy as np

POST = Path(__file__).resolve().parent / "post"
STEP = 2e-6
TAU = 20e-6
VREF_FINAL = 1.19


def write_wrdata(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = [name for name, values in columns for _ in range(2 if np.iscomplexobj(values) else 1)]
    lines = ["".join(f" {name:<15}" for name in names)]
    rows = len(columns[0][1])
    for row in range(rows):
        fields = []
        for _, values in columns:
            value = values[row]
            if np.iscomplexobj(values):
                fields += [value.real, value.imag]
            else:
                fields.append(value)
        lines.append("".join(f" {field:.8e} " for field in fields))
    path.write_text("\n".join(lines) + "\n")


def write_params(path, params):
    path.write_text("".join(f"{name} = {value}\n" for name, value in params.items()))


def rise(time, begin, final, tau=TAU):
    return np.where(time > begin, final * (1 - np.exp(-(time - begin) / tau)), 0.0)


def pwl(time, points):
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def crossing(points, level, after=0.0):
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        if time_a >= after and value_a < level <= value_b:
            return time_a + (level - value_a) / (value_b - value_a) * (time_b - time_a)
    raise ValueError("supply never rises through the level")


# ac cases

def psrr_case(name, vref_level=1.2, complex_vref=False):
    time = np.arange(0, 25e-3 + 5e-6, 10e-6)
    supply = 3.3 + 0.05 * np.sin(2 * np.pi * 100 * time)
    vref = vref_level + 1e-4 * np.sin(2 * np.pi * 100 * time + 0.5)
    if complex_vref:
        vref = vref + 0j
    write_wrdata(POST / name / "psrr.txt", [("time", time), ("v(vref)", vref), ("v(vdd)", supply)])
    write_params(POST / name / "psrr_params.txt",
                 {"tone_start": "4e-3", "tone_frequency": "100", "tone_periods": "2"})


SETTLED = {"first": 0.577, "second": 3.3, "out1": 2.542, "vref": 1.2009}


def operating_point_files(folder, shift=None, vref=None):
    """settled.txt and operating_point.txt as the small-signal benches write them, the point
    equal to the settled values but for the node and amount in `shift`."""
    folder.mkdir(parents=True, exist_ok=True)
    point = dict(SETTLED)
    if shift:
        point[shift[0]] += shift[1]
    if vref is not None:
        point["vref"] = vref
    write_params(folder / "settled.txt", SETTLED)
    write_params(folder / "operating_point.txt", point)


def noise_case():
    frequency = 10 ** (np.arange(101) / 20)
    density = np.sqrt(50e-9 ** 2 + 1e-6 ** 2 / frequency)
    write_wrdata(POST / "noise" / "noise.txt",
                 [("frequency", frequency), ("onoise_spectrum", density)])


# start-up cases

def startup_case(name, closed_switch=None, inject_end=0.5e-9, vref_final=VREF_FINAL,
                 drift=0.0, drop_inject=False, params_text=None):
    time = np.arange(0, 500e-6 + STEP / 2, STEP)
    supply_points = [(0.0, 0.0), (100e-6, 3.3), (500e-6, 3.3)]
    supply = pwl(time, supply_points)
    start = 80e-6
    opened = start + 60e-6

    vref = rise(time, start, vref_final) - drift * np.where(time > start, np.exp(-(time - start) / 1e-3), 0)
    core = rise(time, start, 20e-6)
    inject = np.where((time > 66e-6) & (time < start + 40e-6), 8e-6, inject_end)
    gates = {}
    for switch in ("switch_vref", "switch_casc"):
        open_gate = supply - 0.01
        if switch == closed_switch:
            gates[switch] = np.zeros_like(time)
        else:
            gates[switch] = np.where(time > opened, open_gate, 0.0)

    columns = [("time", time), ("v(vref)", vref), ("i_core", core), ("i_inject", inject),
               ("switch_vref", gates["switch_vref"]),
               ("switch_casc", gates["switch_casc"]), ("supply", supply)]
    if drop_inject:
        columns = [column for column in columns if column[0] != "i_inject"]
    folder = POST / name
    write_wrdata(folder / "settle.txt", columns)
    if params_text is None:
        write_params(folder / "settle_params.txt", {"crossing": f"{crossing(supply_points, 2.2):.9e}"})
    else:
        (folder / "settle_params.txt").write_text(params_text)


# re-arm cases

def rearm_case(name, dip_low, core_floor, refire=False):
    time = np.arange(0, 600e-6 + STEP / 2, STEP)
    supply_points = [(0.0, 3.3), (100e-6, 3.3), (110e-6, dip_low), (150e-6, dip_low),
                     (160e-6, 3.3), (600e-6, 3.3)]
    supply = pwl(time, supply_points)
    restart = 166e-6

    collapsed = core_floor < 1e-6
    if collapsed:
        vref = np.where(time < 100e-6, VREF_FINAL,
                        pwl(time, [(100e-6, VREF_FINAL), (110e-6, 0.0)]))
        vref = np.where(time > restart, rise(time, restart, VREF_FINAL), vref)
        core = pwl(time, [(0.0, 20e-6), (100e-6, 20e-6), (110e-6, core_floor), (restart, core_floor)])
        core = np.where(time > restart, core_floor + rise(time, restart, 20e-6 - core_floor), core)
    else:
        vref = pwl(time, [(0.0, VREF_FINAL), (100e-6, VREF_FINAL), (110e-6, 1.1), (160e-6, 1.1),
                          (200e-6, VREF_FINAL), (600e-6, VREF_FINAL)])
        core = pwl(time, [(0.0, 20e-6), (100e-6, 20e-6), (110e-6, core_floor), (150e-6, core_floor),
                          (160e-6, 20e-6), (600e-6, 20e-6)])
    inject = np.full_like(time, 0.5e-9)
    gate = supply - 0.01
    if collapsed:
        inject = np.where((time > 156e-6) & (time < restart + 40e-6), 8e-6, inject)
        gate = np.where((time > 156e-6) & (time < restart + 60e-6), 0.0, gate)
    if refire:
        gate = np.where((time > 300e-6) & (time < 320e-6), 0.0, gate)

    folder = POST / name
    write_wrdata(folder / "settle.txt",
                 [("time", time), ("v(vref)", vref), ("i_core", core), ("i_inject", inject),
                  ("switch_vref", gate), ("switch_casc", gate), ("supply", supply)])
    write_params(folder / "settle_params.txt", {
        "crossing": f"{crossing(supply_points, 2.2, after=150e-6):.9e}",
        "first_crossing": "0.0",
        "dip_start": "1.0e-4",
        "dip_end": "1.6e-4",
    })


# dead-start cases

DEAD_PARAMS = {"first_crossing": 2.2 / 3.3 * 1e-6, "release_first": 100e-6, "dip_start": 400e-6, "dip_end": 501e-6,
               "release_second": 600e-6}
DEAD_DELAYS = (10e-6, 30e-6)


def dead_case(name, first_vref=0.0, second_core=0.2e-9, rearm=True, drop=None, params_text=None):
    time = np.arange(0, 900e-6 + STEP / 2, STEP)
    _, release_first, dip_start, dip_end, release_second = DEAD_PARAMS.values()
    supply = pwl(time, [(0.0, 0.0), (1e-6, 3.3), (dip_start, 3.3), (dip_start + 1e-6, 0.3),
                        (dip_end, 0.3), (dip_end + 1e-6, 3.3), (900e-6, 3.3)])
    first = release_first + DEAD_DELAYS[0]
    second = release_second + DEAD_DELAYS[1]

    # held dead until each restart, collapsed by the dip
    vref = np.where(time < first, first_vref, rise(time, first, VREF_FINAL))
    core = np.where(time < first, 0.2e-9, rise(time, first, 20e-6))
    vref = np.where(time > dip_start, 0.0, vref)
    core = np.where(time > dip_start, 0.2e-9, core)
    if rearm:
        vref = np.where(time > second, rise(time, second, VREF_FINAL), vref)
        core = np.where(time > second, rise(time, second, 20e-6), core)
    core = np.where((time > release_second - 20e-6) & (time < second), second_core, core)

    closed = (time < first + 60e-6) | ((time > dip_end) & (time < second + 60e-6))
    if not rearm:
        closed |= time > dip_end
    inject = np.where(closed, 8e-6, 0.5e-9)
    gate = np.where(closed, 0.0, supply - 0.01)

    columns = [("time", time), ("v(vref)", vref), ("i_core", core), ("i_inject", inject),
               ("switch_vref", gate), ("switch_casc", gate), ("supply", supply)]
    columns = [column for column in columns if column[0] != drop]
    folder = POST / name
    write_wrdata(folder / "settle.txt", columns)
    if params_text is None:
        write_params(folder / "settle_params.txt",
                     {key: f"{value:.9e}" for key, value in DEAD_PARAMS.items()})
    else:
        (folder / "settle_params.txt").write_text(params_text)


# load-step cases

LOAD_STEP = {"step_on": 100e-6, "step_off": 300e-6}
LOAD_END = 500e-6
LOAD_SHIFT = 5e-6
LOAD_EDGE = 50e-9


def load_step_time(fine_ns=50, span_ns=50_000):
    """Time in whole nanoseconds, 1 us apart, and `fine_ns` apart for `span_ns` after each edge,
    so that no two samples print alike."""
    coarse = np.arange(0, round(LOAD_END * 1e9) + 1, 1000)
    fine = [round(edge * 1e9) + np.arange(0, span_ns, fine_ns) for edge in LOAD_STEP.values()]
    return np.unique(np.concatenate([coarse, *fine])) * 1e-9


def first_order(time, edge, amplitude, tau):
    after = np.maximum(time - edge, 0.0)
    return np.where(time >= edge, amplitude * np.exp(-after / tau), 0.0)


def damped(time, edge, amplitude, tau, frequency):
    after = np.maximum(time - edge, 0.0)
    return np.where(time >= edge,
                    amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after), 0.0)


def load_step_case(name, on, off, before=None, level=VREF_FINAL, params=None, nan=False,
                   shift=LOAD_SHIFT, fine_ns=50):
    """vref at `level`, and `shift` lower under the load, plus the deviations `on` and `off`,
    functions of time and of a start `LOAD_EDGE` after their edge."""
    time = load_step_time(fine_ns)
    step_on, step_off = LOAD_STEP.values()
    vref = np.full_like(time, level)
    if before is not None:
        vref += before(time)

    # the shift is spread over 5 ns, so each edge starts from the level before it
    edge_shift = partial(first_order, amplitude=shift, tau=5e-9)
    loaded = (time >= step_on) & (time < step_off)
    on_part = level - shift + on(time, step_on + LOAD_EDGE) + edge_shift(time, step_on)
    vref[loaded] = on_part[loaded]
    released = time >= step_off
    off_part = level + off(time, step_off + LOAD_EDGE) - edge_shift(time, step_off)
    vref[released] = off_part[released]
    if nan:
        vref[len(time) // 2] = np.nan

    folder = POST / name
    write_wrdata(folder / "load_step.txt", [("time", time), ("v(vref)", vref)])
    if params is None:
        write_params(folder / "load_step_params.txt",
                     {key: f"{value:.9e}" for key, value in LOAD_STEP.items()})
    else:
        (folder / "load_step_params.txt").write_text(params)


def main():
    psrr_case("psrr")
    psrr_case("psrr_complex", complex_vref=True)
    psrr_case("psrr_dead", vref_level=0.0)
    for case in ("psrr", "psrr_complex", "psrr_dead"):
        operating_point_files(POST / case)
    noise_case()
    operating_point_files(POST / "noise", shift=("first", -0.0123))
    (POST / "noise_point_dead").mkdir(exist_ok=True)
    shutil.copy(POST / "noise" / "noise.txt", POST / "noise_point_dead" / "noise.txt")
    operating_point_files(POST / "noise_point_dead", vref=0.001)
    (POST / "noise_nodes_differ").mkdir(exist_ok=True)
    shutil.copy(POST / "noise" / "noise.txt", POST / "noise_nodes_differ" / "noise.txt")
    operating_point_files(POST / "noise_nodes_differ")
    (POST / "noise_nodes_differ" / "operating_point.txt").write_text(
        "first = 0.577\nsecond = 3.3\nvref = 1.2009\n")
    startup_case("startup_ok")
    startup_case("startup_vref_switch_closed", closed_switch="switch_vref")
    startup_case("startup_casc_switch_closed", closed_switch="switch_casc")
    startup_case("startup_injector_on", inject_end=20e-9)
    startup_case("startup_vref_moving", drift=0.03)
    startup_case("startup_vref_low", vref_final=1.05)
    startup_case("startup_no_inject_column", drop_inject=True)
    startup_case("startup_garbled_params", params_text="crossing = 6.67e-5s\n")
    rearm_case("rearm_ok", dip_low=0.5, core_floor=0.2e-9)
    rearm_case("rearm_no_collapse", dip_low=2.0, core_floor=5e-6)
    rearm_case("rearm_refires", dip_low=0.5, core_floor=0.2e-9, refire=True)
    dead_case("dead_ok")
    dead_case("dead_vref_not_dead", first_vref=0.6)
    dead_case("dead_core_not_dead", second_core=50e-9)
    dead_case("dead_no_rearm", rearm=False)
    dead_case("dead_no_core_column", drop="i_core")
    dead_case("dead_garbled_params", params_text=(
        "release_first = 1.0e-4\ndip_start = 4.0e-4\ndip_end = 5.01e-4\nrelease_second = 6.0e-4 s\n"))

    ringing_on = partial(damped, amplitude=-4e-3, tau=8e-6, frequency=50e3)
    quiet_off = partial(first_order, amplitude=2.5e-3, tau=6e-6)
    load_step_case("load_step_ok", ringing_on, quiet_off)
    load_step_case("load_step_off_rings", partial(first_order, amplitude=-3e-3, tau=5e-6),
                   partial(damped, amplitude=2e-3, tau=12e-6, frequency=40e3))
    load_step_case("load_step_off_unsettled", ringing_on,
                   partial(first_order, amplitude=2.5e-3, tau=60e-6))
    load_step_case("load_step_rising_before", ringing_on, quiet_off,
                   before=partial(first_order, edge=0.0, amplitude=-1e-3, tau=30e-6))
    load_step_case("load_step_dead", ringing_on, quiet_off, level=0.3)
    load_step_case("load_step_nan", ringing_on, quiet_off, nan=True)
    load_step_case("load_step_garbled_params", ringing_on, quiet_off,
                   params="step_on = 1.0e-4\nstep_off = 3.0e-4 s\n")
    load_step_case("load_step_edges_reversed", ringing_on, quiet_off,
                   params="step_on = 3.0e-4\nstep_off = 1.0e-4\n")
    load_step_case("load_step_no_step", partial(first_order, amplitude=0.0, tau=1e-6),
                   partial(first_order, amplitude=0.0, tau=1e-6), shift=0.0)

    # a 1 MHz ring sampled every 100 ns, as the bench's largest time step
    load_step_case("load_step_ring_1mhz", partial(damped, amplitude=-8e-3, tau=1.2e-6, frequency=1e6),
                   quiet_off, fine_ns=100)
    load_step_case("load_step_large_shift", ringing_on, quiet_off, shift=0.3e-3)


if __name__ == "__main__":
    main()
