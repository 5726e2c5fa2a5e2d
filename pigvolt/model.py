import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pigvolt import trim
from pigvolt.design import CENTRE, FIXED_UNITS, STEP_UNITS, TRIM_LAW
from pigvolt.measure import box_tc_ppm, checked_array, finite_scalar, same_length, settle_time, trim_code
from pigvolt.ngspice_data import read_wrdata

TEMPERATURES = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 85]
CORNER_TEMPERATURES = [-40, 27, 85]
NOMINAL_SUPPLY = 3.3
UNUSED_SUPPLY = 2.9
LOAD = 1.2e6
SLOW_RAMP = 1e-3
FAST_RAMP = 1e-6
TAIL = 400e-6
WORKERS = 3
# the cubic step of the model reaches 90% here, in widths from the threshold
EDGE = 2 * math.sin(math.asin(0.8) / 3)
POINT = re.compile(r"^point (\d+) (\S+) (\S+) (\S+)$")

# the drop across R2 splits VREF for the trim law, and the supply current includes the trim pins
PROBES = [("emitter", "avg", "v(xdut.emitter)"), ("isupply", "avg", "i(vsupply)")]


# fits

def fit_temperature(temperatures, vref, nominal=27.0):
    """VREF as a quadratic about `nominal`: the value there, the slope and the curvature."""
    temperatures = checked_array("temperatures", temperatures, minimum=3)
    vref = checked_array("vref", vref, minimum=3)
    same_length(temperatures, vref)
    if np.unique(temperatures).size < 3:
        raise ValueError("a quadratic needs at least three distinct temperatures")
    curvature, slope, value = np.polyfit(temperatures - nominal, vref, 2)
    return float(value), float(slope), float(curvature)


def ptat_line(temperatures, drop, nominal=27.0):
    """The drop across the PTAT resistor as a line about `nominal`: the value there and the slope."""
    temperatures = checked_array("temperatures", temperatures, minimum=2)
    drop = checked_array("drop", drop, minimum=2)
    same_length(temperatures, drop)
    if np.ptp(temperatures) <= 0:
        raise ValueError("a line needs two distinct temperatures")
    slope, value = np.polyfit(temperatures - nominal, drop, 1)
    if value <= 0:
        raise ValueError(f"the drop at {nominal:g} C is {value:g} V, not positive")
    return float(value), float(slope)


def supply_sensitivity(supplies, vref):
    """Slope of VREF against the supply, in V/V, from two or more supplies."""
    supplies = checked_array("supplies", supplies, minimum=2)
    vref = checked_array("vref", vref, minimum=2)
    same_length(supplies, vref)
    if np.ptp(supplies) <= 0:
        raise ValueError("the supplies must differ")
    return float(np.polyfit(supplies, vref, 1)[0])


def output_resistance(unloaded, loaded, load):
    """Resistance seen at VREF from the drop across a load resistor to ground."""
    unloaded = finite_scalar("unloaded", unloaded)
    loaded = finite_scalar("loaded", loaded)
    load = finite_scalar("load", load)
    if load <= 0 or loaded <= 0:
        raise ValueError("the load resistor and the loaded VREF must be positive")
    resistance = (unloaded - loaded) / (loaded / load)
    if resistance <= 0:
        raise ValueError(f"VREF rose from {unloaded:g} to {loaded:g} V under load")
    return resistance


def first_rise(abscissa, values, level):
    """Abscissa at which `values` first reaches `level` from below, interpolated."""
    abscissa = checked_array("abscissa", abscissa, minimum=2)
    values = checked_array("values", values, minimum=2)
    same_length(abscissa, values)
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        raise ValueError(f"never reaches {level:g}")
    index = above[0]
    if index == 0:
        raise ValueError(f"already at {values[0]:g}, above {level:g}, at the start")
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(abscissa[index - 1] + fraction * (abscissa[index] - abscissa[index - 1]))


def start_threshold(supply, vref, final):
    """Threshold and width of the model's enable from a slow power-up, by the 10% and 90% points."""
    final = finite_scalar("final", final)
    if final <= 0:
        raise ValueError("the final VREF must be positive")
    low = first_rise(supply, vref, 0.1 * final)
    high = first_rise(supply, vref, 0.9 * final)
    if high <= low:
        raise ValueError(f"VREF reaches 90% at {high:g} V, not above its 10% point at {low:g} V")
    return (low + high) / 2, (high - low) / (2 * EDGE)


def time_constant(time, supply, vref, threshold, final):
    """First-order time constant that settles to 1% when the circuit does, counted from the threshold."""
    start = first_rise(time, supply, threshold)
    settle = settle_time(time, vref, start, final, 0.01)
    if settle <= 0:
        raise ValueError("VREF is settled as the supply crosses the threshold")
    return settle / math.log(100)


def largest_difference(model, circuit):
    """Largest |model - circuit| over the same points, and the point where it falls."""
    if not model or set(model) != set(circuit):
        missing = sorted(set(circuit) ^ set(model), key=str)
        raise ValueError(f"model and circuit points differ: {missing[:5]}")
    worst = max(model, key=lambda point: abs(finite_scalar(f"model {point}", model[point])
                                             - finite_scalar(f"circuit {point}", circuit[point])))
    return abs(model[worst] - circuit[worst]), worst


# simulations

def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def power_up_deck(name, ramp, supply, lines, device, cell):
    return "\n".join([
        f"pigvolt power-up in {ramp:g} s",
        f".include {os.environ['SIGNOFF_HEADER']}",
        *lines,
        f"vsupply source 0 pwl(0 0 {ramp:g} {supply:g})",
        "rsupply source vdd 10",
        *trim.code_pins(CENTRE, "vdd"),
        f"{device} vdd 0 vref trim0 trim1 trim2 trim3 trim4 {cell}",
        "cload vref 0 2p",
        ".control",
        f"tran {min(ramp, 1e-6) / 10:g} {ramp + TAIL:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(vdd) v(vref)",
        ".endc",
        ".end",
    ]) + "\n"


def circuit_lines():
    return [f".include {os.environ['SIGNOFF_NETLIST']}", f".include {trim.TOP}"]


def power_up(name, ramp, supply, lines, device, cell):
    trim.run_deck(name, power_up_deck(name, ramp, supply, lines, device, cell))
    data = read_wrdata(folder() / f"{name}.txt", ("v(vdd)", "v(vref)"))
    return data["time"], data["v(vdd)"], data["v(vref)"]


def circuit_sweep(pool, code, temperatures, supply, load=0.0, tag="", probes=()):
    name = f"circuit_code{code}_{supply:g}V{tag}"
    return pool.submit(trim.simulate, code, temperatures, (), f"{supply:g}", load, name, probes)


def probe_figures(name, probe, temperatures):
    text = (folder() / f"{name}.log").read_text()
    figures = trim.read_figures(re.compile(rf"^{probe}_(\w+) = (\S+)$"), text)
    if sorted(figures) != sorted(temperatures):
        raise RuntimeError(f"{name}: expected {probe} at {temperatures}, read {sorted(figures)}")
    return figures


def model_card(parameters, name="pigvolt_fitted"):
    values = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} pigvolt {values}"


def model_points(parameters, points):
    """VREF of the compiled model at each (code, supply, temperature)."""
    settings = sorted({(code, supply) for code, supply, _ in points})
    lines = ["pigvolt model points", f".include {os.environ['SIGNOFF_HEADER']}", model_card(parameters)]
    for index, (code, supply) in enumerate(settings):
        lines.append(f"vsupply{index} supply{index} 0 {supply:g}")
        pins = [f"supply{index}" if (code >> bit) & 1 else "0" for bit in range(5)]
        lines.append(f"nmodel{index} supply{index} 0 vref{index} {' '.join(pins)} pigvolt_fitted")
    lines.append(".control")
    for temperature in sorted({temperature for _, _, temperature in points}):
        lines += [f"option temp={temperature:g}", "op"]
        for index, (code, supply) in enumerate(settings):
            lines += [f"let value = v(vref{index})", f'echo "point {code} {supply:g} {temperature:g} $&value"']
        lines.append("destroy all")
    lines += [".endc", ".end"]
    values = {}
    for line in trim.run_deck("model_points", "\n".join(lines) + "\n").splitlines():
        match = POINT.match(line.strip())
        if match:
            code, supply, temperature, value = match.groups()
            values[(int(code), float(supply), float(temperature))] = float(value)
    missing = set(points) - set(values)
    if missing:
        raise RuntimeError(f"the model deck printed no VREF at {sorted(missing)[:3]}")
    return {point: values[point] for point in points}


# bench

def main():
    supply = float(os.environ["SIGNOFF_VDD"])
    second = 2.2 if supply > UNUSED_SUPPLY else 3.6

    with ThreadPoolExecutor(WORKERS) as pool:
        centre = circuit_sweep(pool, CENTRE, TEMPERATURES, supply, probes=PROBES)
        other = circuit_sweep(pool, CENTRE, [27], second)
        loaded = circuit_sweep(pool, CENTRE, [27], supply, LOAD, "_loaded")
        slow = pool.submit(power_up, "circuit_slow", SLOW_RAMP, supply, circuit_lines(), "xdut", "pigvolt")
        fast = pool.submit(power_up, "circuit_fast", FAST_RAMP, supply, circuit_lines(), "xdut", "pigvolt")
        ends = {code: circuit_sweep(pool, code, TEMPERATURES, supply) for code in (0, 31)}
        unused = {code: circuit_sweep(pool, code, CORNER_TEMPERATURES, UNUSED_SUPPLY) for code in (0, 31)}

        centre_curve = centre.result()
        code = trim_code(centre_curve[27], TRIM_LAW)
        if code == CENTRE:
            trimmed = centre
        else:
            trimmed = circuit_sweep(pool, code, TEMPERATURES, supply)
        ends[code] = trimmed
        unused[code] = circuit_sweep(pool, code, CORNER_TEMPERATURES, UNUSED_SUPPLY, tag="_unused")

        # fit at the centre code
        vref27, slope, curvature = fit_temperature(TEMPERATURES, [centre_curve[t] for t in TEMPERATURES])
        drop = probe_figures(f"circuit_code{CENTRE}_{supply:g}V", "emitter", TEMPERATURES)
        current = -probe_figures(f"circuit_code{CENTRE}_{supply:g}V", "isupply", TEMPERATURES)[27]
        drop27, drop_slope = ptat_line(TEMPERATURES, [drop[t] for t in TEMPERATURES])
        sensitivity = supply_sensitivity([supply, second], [centre_curve[27], other.result()[27]])
        resistance = output_resistance(centre_curve[27], loaded.result()[27], LOAD)
        time, vdd, vref = slow.result()
        threshold, width = start_threshold(vdd, vref, vref[-1])
        time, vdd, vref = fast.result()
        tau = time_constant(time, vdd, vref, threshold, vref[-1])

        circuit = {}
        for each, future in ends.items():
            circuit.update({(each, supply, float(t)): value for t, value in future.result().items()})
        for each, future in unused.items():
            circuit.update({(each, UNUSED_SUPPLY, float(t)): value for t, value in future.result().items()})

    vref0 = vref27 + sensitivity * (NOMINAL_SUPPLY - supply)
    parameters = {
        "vref0": vref0,
        "tc1": slope,
        "tc2": curvature,
        "supply": sensitivity,
        "vnominal": NOMINAL_SUPPLY,
        "rout": resistance,
        "threshold": threshold,
        "width": width,
        "tau": tau,
        "current": current,
        "vbe": vref0 / TRIM_LAW.k - drop27,
        "ptc": drop_slope / drop27,
        "k": TRIM_LAW.k,
        "fixed": FIXED_UNITS,
        "step": STEP_UNITS,
        "centre": CENTRE,
    }
    corner = os.environ["SIGNOFF_CORNER"]
    (folder() / "pigvolt_model.spice").write_text(model_card(parameters, f"pigvolt_{corner}") + "\n")

    # the compiled model on the same points
    model = model_points(parameters, list(circuit))
    error, worst = largest_difference(model, circuit)
    trimmed_curve = [model[(code, supply, float(t))] for t in TEMPERATURES]
    time, vdd, vref = power_up("model_fast", FAST_RAMP, supply, [model_card(parameters)], "nmodel", "pigvolt_fitted")
    crossing = FAST_RAMP * 2.2 / supply

    print(f"vref0 = {parameters['vref0']:.6f}")
    print(f"tc1_uv = {slope * 1e6:.4f}")
    print(f"tc2_nv = {curvature * 1e9:.4f}")
    print(f"supply_mv = {sensitivity * 1e3:.4f}")
    print(f"rout_ohm = {resistance:.4g}")
    print(f"threshold_v = {threshold:.4f}")
    print(f"width_v = {width:.4f}")
    print(f"tau_us = {tau * 1e6:.4f}")
    print(f"current_ua = {current * 1e6:.4f}")
    print(f"vbe = {parameters['vbe']:.5f}")
    print(f"ptc_ppm = {parameters['ptc'] * 1e6:.1f}")
    print(f"code = {code}")
    print(f"points = {len(circuit)}")
    print(f"worst_code = {worst[0]}")
    print(f"worst_supply = {worst[1]:g}")
    print(f"worst_temp = {worst[2]:g}")
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"tc_ppm = {box_tc_ppm(TEMPERATURES, trimmed_curve):.3f}")
    print(f"settle_us = {settle_time(time, vref, crossing, vref[-1]) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
