import re
from pathlib import Path

import numpy as np

from pigvolt import post
from pigvolt.measure import loop_margins, noise_uvrms
from pigvolt.ngspice_data import read_params, read_wrdata
from pigvolt.trim import TEMPERATURES

CORNERS = ("typical", "slow", "fast")
VREF_LINE = re.compile(r"^vref_([mp])(\d+) = (\S+)$")
PARAM_LINE = re.compile(r"^\.param (\w+)=(\S+)$")
TEMP_LINE = re.compile(r"^\.temp (\S+)$")


class RunError(ValueError):
    pass


def finished_run(run):
    run = Path(run)
    if not run.is_dir():
        raise RunError(f"{run}: no such run folder")
    # signoff writes the table of values when every simulation of the run has ended
    if not (run / "spec" / "values.csv").is_file():
        raise RunError(f"{run}: run not finished, spec/values.csv is missing")
    return run


def bench_folders(run, bench):
    """Simulation folders of one bench in a finished signoff run, by folder name."""
    bench_folder = finished_run(run) / "spec" / bench
    folders = {path.name: path for path in sorted(bench_folder.glob("*")) if path.is_dir()}
    if not folders:
        raise RunError(f"{run}: no {bench} simulations under spec/{bench}")
    return folders


def corner_of(name):
    corner = name.split("_")[0]
    if corner not in CORNERS:
        raise RunError(f"simulation folder {name} does not start with a corner name")
    return corner


def settings(folder):
    """Temperature and parameters that signoff set in the deck of a simulation folder."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise RunError(f"{folder}: no run.sp")
    found = {}
    for line in deck.read_text().splitlines():
        temp = TEMP_LINE.match(line)
        param = PARAM_LINE.match(line)
        if temp:
            name, value = "temp", temp.group(1)
        elif param:
            name, value = param.groups()
        else:
            continue
        try:
            found[name] = float(value)
        except ValueError:
            pass
    if "temp" not in found:
        raise RunError(f"{deck}: no .temp line")
    return found


def setting(folder, name):
    values = settings(folder)
    if name not in values:
        raise RunError(f"{folder}/run.sp: no parameter {name}")
    return values[name]


# trim

def trim_curve(folder):
    """Trimmed code and VREF over temperature from one trim simulation folder."""
    code = read_params(folder / "command.log", ("code",))["code"]
    if code != int(code):
        raise RunError(f"{folder}/command.log: code {code:g} is not a whole number")
    log = folder / f"trim_code{int(code)}.log"
    if not log.is_file():
        raise RunError(f"{log}: no such file")

    curve = {}
    for line in log.read_text().splitlines():
        match = VREF_LINE.match(line.strip())
        if not match:
            continue
        sign, degrees, value = match.groups()
        try:
            curve[-int(degrees) if sign == "m" else int(degrees)] = float(value)
        except ValueError:
            raise RunError(f"{log}: not a number in {line.strip()!r}") from None
    if sorted(curve) != TEMPERATURES:
        raise RunError(f"{log}: VREF at {sorted(curve)} C, expected {TEMPERATURES[0]} to "
                       f"{TEMPERATURES[-1]} C in {len(TEMPERATURES)} steps")
    values = np.array([curve[temperature] for temperature in TEMPERATURES])
    if not np.all(np.isfinite(values)):
        raise RunError(f"{log}: VREF is not finite at every temperature")
    return int(code), np.array(TEMPERATURES, dtype=float), values


def trim_corners(runs):
    """Trimmed curves by corner from the corner folders of one or more trim runs."""
    curves = {}
    for run in runs:
        for name, folder in bench_folders(run, "trim").items():
            if name in CORNERS:
                if name in curves:
                    raise RunError(f"corner {name} is in more than one run")
                curves[name] = trim_curve(folder)
    if not curves:
        raise RunError("no corner simulations in the trim runs")
    return {corner: curves[corner] for corner in CORNERS if corner in curves}


# transient and small-signal benches

def startup_wave(folder):
    data = read_wrdata(folder / "settle.txt", ("time", "v(vref)", "supply"))
    if np.any(np.diff(data["time"]) < 0):
        raise RunError(f"{folder}/settle.txt: time is not increasing")
    return data["time"], data["v(vref)"], data["supply"]


def psrr_point(folder):
    """Tone frequency and rejection in dB, measured as the psrr bench measures it."""
    frequency = read_params(folder / "psrr_params.txt", ("tone_frequency",))["tone_frequency"]
    return frequency, post.psrr(folder)["psrr_db"]


def loop_gain(folder):
    """Frequency, and the complex loop gain and margins of each break, from one loop simulation
    folder, as {break: (gain, margins)}."""
    try:
        post.operating_point_difference(folder)
        breaks = {}
        for stem, (node, source) in post.LOOP_BREAKS.items():
            frequency, gain = post.probe_loop_gain(folder, stem, node, source)
            breaks[stem] = (gain, loop_margins(frequency, gain))
    except ValueError as error:
        raise RunError(f"{folder}: {error}") from error
    return frequency, breaks


def noise_density(folder):
    """Frequency, output noise density in V/rtHz and its 10 Hz to 10 kHz integral in uVrms."""
    data = read_wrdata(folder / "noise.txt", ("frequency", "onoise_spectrum"))
    frequency, density = data["frequency"], data["onoise_spectrum"]
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise RunError(f"{folder}/noise.txt: noise density is not real and positive")
    return frequency, density, noise_uvrms(frequency, density, 10.0, 1e4)
