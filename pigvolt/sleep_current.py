import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pigvolt.hold import average_current, charge_per_clock, scaled_average
from pigvolt.measure import crossings
from pigvolt.ngspice_data import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "seq" / "pigvolt_seq.spice"
VVP = ROOT / "build" / "seq" / "pigvolt_seq.vvp"
HOLD_COLUMNS = ("i(vsupply)", "i(vtrimhigh)", "i(vlogic)", "v(xsh.hdr_off)", "v(xsh.running_d)")
CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CLOCK_HZ = 32768.0
PERIOD = 1 / CLOCK_HZ
HOLD_CLOCKS = 1024
SETTLE = 8
SAMPLE = 4
EDGE = 1e-9
RUNNING_DELAY = 100e-6
RUNNING_FALL = 10e-6
STEP = 100e-9
MAX_STEP = 2e-6
SHUNT = 1e-17
WORKERS = 3
HOLD_WINDOW = 4
ONE_PERIOD_CLOCKS = 1100
WAKE_SETTLING = 2
MINUTES = 20
FULL_MINUTES = 600
FLOPS = 25
FAILURE = re.compile(r"error|timestep too small|aborted|interrupted|singular", re.IGNORECASE)

# state register: hdr_off, smp_open, state[1], state[0]
STATES = {
    "continuous": (0, 0, 0, 0),
    "sampling": (0, 0, 0, 1),
    "opened": (0, 1, 0, 0),
    "waking": (0, 1, 0, 1),
    "settling": (0, 1, 1, 0),
    "holding": (1, 1, 0, 0),
}


class BenchError(Exception):
    pass


# netlist

@dataclass(frozen=True)
class Register:
    """Instance and output net of every flip-flop, by register bit (count[3], state[0], ready)."""
    flops: dict
    outputs: dict


def registers(text):
    flops = re.findall(r"(?mi)^(x\S+) (\S+) (\S+) (\S+) (\S+) vddd vss sg13g2_dfrbpq_1\s*$", text)
    if len(flops) != FLOPS:
        raise BenchError(f"expected {FLOPS} sg13g2_dfrbpq_1 in the netlist, found {len(flops)}")
    jumpers = dict((port.lower(), net) for port, net in
                   re.findall(r"(?mi)^v\S* (hdr_off|smp_open) (\S+) dc 0\s*$", text))
    if set(jumpers) != {"hdr_off", "smp_open"}:
        raise BenchError("the netlist lacks the jumpers from hdr_off and smp_open to the state bits")

    buses, named = {}, {}
    for instance, output, _, data, _ in flops:
        match = re.fullmatch(r"(\d+)\.(\d+)", output)
        if match:
            buses.setdefault(match[1], {})[int(match[2])] = (instance, output, data)
        else:
            named[output.lower()] = instance

    def bus_with(test, what):
        found = [key for key, bits in buses.items() if test(key, bits)]
        if len(found) != 1:
            raise BenchError(f"expected one register for {what}, found {len(found)}")
        return found[0]

    state = bus_with(lambda key, bits: jumpers["smp_open"] == f"{key}.2", "state")
    sleep_sync = bus_with(lambda key, bits: bits.get(0, ("", "", ""))[2] == "sleep", "sleep_sync")
    running_sync = bus_with(lambda key, bits: bits.get(0, ("", "", ""))[2] == "running_d", "running_sync")
    others = set(buses) - {state, sleep_sync, running_sync}
    count = bus_with(lambda key, bits: key in others and len(bits) == 14, "count")
    hold_code = bus_with(lambda key, bits: key in others and len(bits) == 2, "hold_code")
    if others != {count, hold_code} or set(named) != {"hdr_off", "smp_open", "ready"}:
        raise BenchError(f"unexpected flip-flop outputs: {sorted(others - {count, hold_code})} {sorted(named)}")

    flop_of, output_of = {}, {}
    for name, key, width in [("state", state, 2), ("count", count, 14), ("hold_code", hold_code, 2),
                             ("sleep_sync", sleep_sync, 2), ("running_sync", running_sync, 2)]:
        if sorted(buses[key]) != list(range(width)):
            raise BenchError(f"{name} has bits {sorted(buses[key])}, not 0 to {width - 1}")
        for bit, (instance, output, _) in buses[key].items():
            flop_of[f"{name}[{bit}]"] = instance
            output_of[f"{name}[{bit}]"] = output
    flop_of["state[3]"], flop_of["state[2]"], flop_of["ready"] = named["hdr_off"], named["smp_open"], named["ready"]
    return Register(flop_of, output_of)


def register_values(state, count, hold_code=1, sleep=1, running=0, ready=1):
    """Value of every flip-flop for a state of the sequencer."""
    if state not in STATES:
        raise ValueError(f"no state {state!r}")
    if not 0 <= count < 2 ** 14 or not 0 <= hold_code < 4:
        raise ValueError("count or hold code out of range")
    values = {f"state[{3 - index}]": bit for index, bit in enumerate(STATES[state])}
    values.update({f"count[{bit}]": (count >> bit) & 1 for bit in range(14)})
    values.update({f"hold_code[{bit}]": (hold_code >> bit) & 1 for bit in range(2)})
    values.update({f"sleep_sync[{bit}]": sleep for bit in range(2)})
    values.update({f"running_sync[{bit}]": running for bit in range(2)})
    values["ready"] = ready
    return values


def initial_conditions(register, values, vddd):
    """.ic lines that put each flip-flop's slave latch in its value; the master follows its input."""
    if set(values) != set(register.flops):
        raise ValueError(f"values and flip-flops differ: {sorted(set(values) ^ set(register.flops))}")
    lines = []
    for name, value in sorted(values.items()):
        node = f"xseq.{register.flops[name]}".lower()
        high, low = (vddd, 0.0) if value else (0.0, vddd)
        lines.append(f".ic v({node}.net5)={high:g} v({node}.net2)={low:g} v({node}.net1)={low:g}")
    return lines


# decks

@dataclass(frozen=True)
class Window:
    name: str
    clocks: int
    values: dict = None
    running: list = None
    sleep: list = None
    reset: float = 0.0
    raw: bool = False

    @property
    def stop(self):
        return (self.clocks + 0.3) * PERIOD if self.clocks else 0.5 * PERIOD


def pwl(points, vddd):
    if not points:
        return "0"
    text = "\n+ ".join(f"{time:.12g} {level * vddd:g}" for time, level in points)
    return f"pwl({text})"


def level_changes(changes):
    """PWL points for a logic level that starts at changes[0] and toggles at each later time."""
    start, *times = changes
    points, level = [(0.0, start)], start
    for time in times:
        points += [(time, level), (time + EDGE, 1 - level)]
        level = 1 - level
    return points


def clock_points(clocks):
    """PWL points of `clocks` rising edges, the first half a clock from the start."""
    points = [(0.0, 0)]
    for index in range(clocks):
        rise = PERIOD / 2 + index * PERIOD
        points += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + EDGE, 0)]
    return points


def deck_text(window, register, header, cells, netlist, vddd):
    clock = pwl(clock_points(window.clocks), vddd) if window.clocks else "0"
    reset = f"pwl(0 0 {window.reset:.9g} 0 {window.reset + EDGE:.9g} {vddd:g})" if window.reset else f"{vddd:g}"
    probes = ["v(hdr_off)", "v(smp_open)", "v(ready)",
              *(f"v(xseq.{register.outputs[f'state[{bit}]']})" for bit in (1, 0))]
    lines = [
        f"pigvolt_seq supply current, {window.name}",
        f".include {header}",
        f".include {cells}",
        f".include {netlist}",
        # a clock edge can otherwise collapse the step to below its least, on a node that is not
        # switching; 1e-17 F a node shifts the charge a clock by well under a percent
        f".option cshunt={SHUNT:g}",
        f"vddd vddd 0 {vddd:g}",
        f"vclk clk 0 {clock}",
        f"vrst_n rst_n 0 {reset}",
        f"vsleep sleep 0 {pwl(level_changes(window.sleep or [1]), vddd)}",
        f"vhold0 hold0 0 {vddd:g}",
        "vhold1 hold1 0 0",
        f"vrunning running_d 0 {pwl(level_changes(window.running or [0]), vddd)}",
        "xseq vddd 0 clk rst_n sleep hold0 hold1 running_d hdr_off smp_open ready pigvolt_seq",
        *(initial_conditions(register, window.values, vddd) if window.values else []),
    ]
    # a long run writes its raw file as it goes, so that a run cut short can still be read
    if window.raw:
        nodes = ["vddd#branch", "vclk#branch", *(probe[2:-1] for probe in probes)]
        lines += [f".save {' '.join(nodes)}", f".tran {STEP:g} {window.stop:.9g} 0 {MAX_STEP:g}"]
    else:
        lines += [
            ".control",
            f"tran {STEP:g} {window.stop:.9g} 0 {MAX_STEP:g}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {window.name}.txt i(vddd) i(vclk) {' '.join(probes)}",
            ".endc",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text, minutes=MINUTES, raw=False):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    command = ["ngspice", "-b", *(["-r", f"{name}.raw"] if raw else []), path.name]
    try:
        with log.open("w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, text=True,
                                  timeout=60 * minutes)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} ran past {minutes} minutes") from error
    failures = [line for line in log.read_text(errors="replace").splitlines()
                if FAILURE.search(line) and "OSDI(debug)" not in line]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"ngspice exited {done.returncode}"
        raise BenchError(f"{name}: {reason.strip()}; see {log}")
    return read_raw(folder / f"{name}.raw") if raw else read_wrdata(folder / f"{name}.txt")


def read_raw(path, partial=False):
    """Vectors of a binary ngspice raw file of real data; with `partial`, the whole points written so far."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: no binary section")
    header = content[:marker].decode(errors="replace")
    count = re.search(r"(?m)^No\. Variables: *(\d+)", header)
    points = re.search(r"(?m)^No\. Points: *(\d+)", header)
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t\S+", header)
    if not count or not points or "Flags: real" not in header:
        raise BenchError(f"{path}: unreadable header")
    if [int(index) for index, _ in names] != list(range(int(count[1]))) or names[0][1] != "time":
        raise BenchError(f"{path}: variables {names} do not match their count {count[1]}")
    values = np.frombuffer(content[marker + len("Binary:\n"):], dtype="<f8")
    whole = values.size // len(names)
    if not partial and (whole != int(points[1]) or values.size % len(names)):
        raise BenchError(f"{path}: {values.size / len(names):g} points, the header gives {points[1]}")
    table = values[:whole * len(names)].reshape(whole, len(names))
    if whole < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: fewer than two points, or a value that is not finite")
    return {name: table[:, index].copy() for index, (_, name) in enumerate(names)}


# records

@dataclass(frozen=True)
class Record:
    time: np.ndarray
    current: np.ndarray
    clock: np.ndarray
    states: list


def record(data, register, vddd):
    """Supply current of the logic and of the clock driver, and the state held after each clock edge.

    The clock driver's share is the charge that its source sends into the clock pins, which a
    CMOS driver on vddd draws from the supply and returns to vss.
    """
    time = data["time"]
    bits = [data["v(hdr_off)"], data["v(smp_open)"],
            *(data[f"v(xseq.{register.outputs[f'state[{bit}]']})"] for bit in (1, 0))]
    edges = PERIOD / 2 + PERIOD * np.arange(int((time[-1] - PERIOD / 2) / PERIOD) + 1)
    states = []
    for edge in edges:
        if edge + PERIOD / 2 > time[-1]:
            break
        levels = [np.interp(edge + PERIOD / 2, time, bit) / vddd for bit in bits]
        if any(0.1 < level < 0.9 for level in levels):
            raise BenchError(f"a state bit is between levels {PERIOD / 2:g} s after the edge at {edge:g} s")
        code = tuple(int(level > 0.5) for level in levels)
        names = [name for name, value in STATES.items() if value == code]
        if not names:
            raise BenchError(f"state bits {code} after the edge at {edge:g} s are no state")
        states.append(names[0])
    return Record(time, -data["i(vddd)"], np.clip(-data["i(vclk)"], 0, None), states)


def leakage(record):
    """Mean current with the clock low before the first edge."""
    return average_current(record.time, record.current, 0.1 * PERIOD, 0.3 * PERIOD, 1)


def runs(states, name):
    """(first clock, clocks) of each run of `name` in the states after each edge."""
    found, start = [], None
    for index, state in enumerate(states + [None]):
        if state == name and start is None:
            start = index
        elif state != name and start is not None:
            found.append((start, index - start))
            start = None
    return found


def state_charge(record, name, leakage_current):
    """Charge a clock of state `name` above its leakage, with the clock driver's, over its one run."""
    found = runs(record.states, name)
    if len(found) != 1:
        raise BenchError(f"expected one run of {name} in the window, found {len(found)}")
    first, clocks = found[0]
    start = PERIOD / 4 + first * PERIOD
    logic = charge_per_clock(record.time, record.current, start, clocks, CLOCK_HZ, leakage_current)
    driver = charge_per_clock(record.time, record.clock, start, clocks, CLOCK_HZ, 0.0)
    return clocks, logic, driver


# bench

def windows(register, running_delay):
    if running_delay < PERIOD / 2:
        raise ValueError("the running delay must be at least half a clock")

    # the header turned on at the edge before the window, half a clock before it starts
    waking = register_values("waking", 0)
    rise = running_delay - PERIOD / 2
    first_seen = math.ceil((rise + EDGE - PERIOD / 2) / PERIOD)
    wake_clocks = first_seen + 2 + WAKE_SETTLING
    return [
        # from 4 to 8 the count toggles two bits a clock, the mean over a whole hold
        Window("holding", HOLD_WINDOW, register_values("holding", HOLD_WINDOW)),
        Window("wake", wake_clocks, waking, running=[0, rise]),
        # the last four clocks of the settling time, the sample and the next opening
        Window("sample", SETTLE - 4 + SAMPLE + 2, register_values("settling", 3, running=1), running=[1]),
        Window("settling_leakage", 0, register_values("settling", 4, running=1), running=[1]),
        Window("sampling_leakage", 0, register_values("sampling", 2, running=1), running=[1]),
        Window("opened_leakage", 0, register_values("opened", 0, running=1), running=[1]),
    ]


def full_window(register, running_delay):
    """Reset, continuous mode, sleep, and one whole refresh period to the next opening of the switch."""
    if running_delay < PERIOD / 2:
        raise ValueError("the running delay must be at least half a clock")
    edge = lambda index: PERIOD / 2 + index * PERIOD

    # ready rises on edge 10 (two in the synchroniser, SETTLE + 1 counts), sleep is seen on edge 12
    sleep_at = edge(10) + PERIOD / 4
    opened = 13
    waking = opened + 1 + HOLD_CLOCKS
    first_seen = math.ceil((running_delay + EDGE) / PERIOD - 1)
    reopened = waking + first_seen + 3 + SETTLE + SAMPLE
    window = Window("full", reopened + 1, running=[1, edge(opened + 1) + RUNNING_FALL, edge(waking) + running_delay],
                    sleep=[0, sleep_at], reset=PERIOD / 4, raw=True)
    expected = (["continuous"] * opened + ["opened"] + ["holding"] * HOLD_CLOCKS + ["waking"] * (first_seen + 3)
                + ["settling"] * SETTLE + ["sampling"] * SAMPLE + ["opened"])
    return window, expected, opened, reopened


def full(folder, running_delay):
    """Average vddd current over one whole period with the logic at transistor level."""
    header, cells, vddd = environment()
    netlist = netlist_path()
    register = registers(netlist.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    window, expected, opened, reopened = full_window(register, running_delay)
    data = run_deck(folder, window.name, deck_text(window, register, header, cells, netlist, vddd), FULL_MINUTES,
                    raw=True)
    run = record(data, register, vddd)
    if run.states != expected:
        wrong = next(index for index, (got, want) in enumerate(zip(run.states + [None] * len(expected), expected))
                     if got != want)
        raise BenchError(f"the whole period left its sequence at edge {wrong}: "
                         f"{run.states[max(wrong - 2, 0):wrong + 3]}")
    start = PERIOD / 4 + opened * PERIOD
    clocks = reopened - opened
    logic = average_current(run.time, run.current, start, PERIOD, clocks)
    clock = average_current(run.time, run.clock, start, PERIOD, clocks)
    return {"full_logic_na": (logic + clock) * 1e9, "full_clock_pin_na": clock * 1e9, "full_period_clocks": clocks}


def tail(folder, running_delay):
    """The last clocks of a hold, from .ic, through a wake that starts on its own edge, to the next opening."""
    header, cells, vddd = environment()
    netlist = netlist_path()
    register = registers(netlist.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    last = 7
    waking = last
    first_seen = math.ceil((running_delay + EDGE) / PERIOD - 1)
    reopened = waking + first_seen + 3 + SETTLE + SAMPLE
    window = Window("tail", reopened + 1, register_values("holding", HOLD_CLOCKS - 1 - last),
                    running=[0, PERIOD / 2 + waking * PERIOD + running_delay])
    data = run_deck(folder, window.name, deck_text(window, register, header, cells, netlist, vddd))
    run = record(data, register, vddd)
    expected = (["holding"] * last + ["waking"] * (first_seen + 3) + ["settling"] * SETTLE
                + ["sampling"] * SAMPLE + ["opened"])
    if run.states != expected:
        raise BenchError(f"the tail ran {run.states}")
    start = PERIOD / 4 + waking * PERIOD
    clocks = reopened + 1 - waking
    wake = average_current(run.time, run.current + run.clock, start, PERIOD, clocks)
    return {"tail_wake_na": wake * 1e9, "tail_wake_clocks": clocks}


def progress(folder):
    """How far a whole-period run has got, and the mean current of the hold clocks it has finished."""
    netlist = netlist_path()
    register = registers(netlist.read_text())
    data = read_raw(folder / "full.raw", partial=True)
    vddd = float(os.environ.get("SIGNOFF_VDDD") or np.max(data["v(ready)"]))
    run = record(data, register, vddd)
    _, expected, _, _ = full_window(register, RUNNING_DELAY)
    if run.states != expected[:len(run.states)]:
        raise BenchError(f"the whole-period run left its sequence: {run.states}")
    figures = {"full_reached_ms": data["time"][-1] * 1e3, "full_clocks_done": len(run.states)}
    found = runs(run.states, "holding")
    if found and found[0][1] > 2:
        first, clocks = found[0]
        # the last clock may be cut short, so it is left out
        clocks -= 1 if first + clocks == len(run.states) else 0
        start = PERIOD / 4 + first * PERIOD
        logic = average_current(run.time, run.current + run.clock, start, PERIOD, clocks)
        figures.update({"full_holding_clocks": clocks, "full_holding_na": logic * 1e9})
    return figures


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_VDDD", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    cells = Path(os.environ["PDK_ROOT"]) / CELLS
    for path in (Path(os.environ["SIGNOFF_HEADER"]), cells):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return Path(os.environ["SIGNOFF_HEADER"]), cells, float(os.environ["SIGNOFF_VDDD"])


def netlist_path():
    if not NETLIST.is_file():
        done = subprocess.run(["make", "-C", str(ROOT), "seq-netlist"], capture_output=True, text=True)
        if done.returncode != 0 or not NETLIST.is_file():
            raise BenchError(f"make seq-netlist failed to write {NETLIST}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return NETLIST


@dataclass(frozen=True)
class HoldRecord:
    vdd: float
    vddd: float
    running_delay: float
    periods: int


def hold_figures(path):
    """Mean supply currents over the whole periods of the hold bench's record, and the mean time
    from the header turning on to running_d rising.

    The periods run from the first rise of hdr_off to the last. The vdd share holds the trim pins'
    source, since the pins are driven from the same supply, and the vddd share is the shifters',
    since the sequencer runs there as a logic model.
    """
    data = read_wrdata(path, HOLD_COLUMNS)
    time = data["time"]
    header, running = data["v(xsh.hdr_off)"], data["v(xsh.running_d)"]
    offs = crossings(time, header, 0.5 * np.max(header), True)
    ons = crossings(time, header, 0.5 * np.max(header), False)
    if len(offs) < 2:
        raise BenchError(f"{path}: fewer than two rises of hdr_off, so no whole period")
    start, end = offs[0], offs[-1]
    runs = crossings(time, running, 0.5 * np.max(running), True)
    delays = []
    for on in ons[(ons > start) & (ons < end)]:
        later = runs[runs > on]
        if not len(later):
            raise BenchError(f"{path}: running_d never rises after the header turns on at {on:g} s")
        delays.append(later[0] - on)
    if len(delays) != len(offs) - 1:
        raise BenchError(f"{path}: {len(delays)} wakes in {len(offs) - 1} periods")
    vdd = -(data["i(vsupply)"] + data["i(vtrimhigh)"])
    vddd = -data["i(vlogic)"]
    return HoldRecord(average_current(time, vdd, start, end - start, 1),
                      average_current(time, vddd, start, end - start, 1),
                      float(np.mean(delays)), len(offs) - 1)


def hold_deck(deck):
    """The hold bench's deck with the corner's header and the cells, as a signoff run has it."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    if not VVP.is_file():
        done = subprocess.run(["make", "-C", str(ROOT), "seq-vvp"], capture_output=True, text=True)
        if done.returncode != 0 or not VVP.is_file():
            raise BenchError(f"make seq-vvp failed to write {VVP}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    title, *lines = (ROOT / deck).read_text().splitlines()
    # the project's own includes go in whole, since ngspice leaves $ROOT in them as it is
    body = re.sub(r"(?mi)^\.include\s+(?!/)(\S+)\s*$", lambda match: (ROOT / match[1]).read_text(),
                  "\n".join(lines)).replace("$ROOT", str(ROOT))
    # one whole period and the next turning off of the header are enough here
    body, count = re.subn(r"(?m)^\.param stop=.*$", f".param stop='sleep_at+{ONE_PERIOD_CLOCKS}*clock'", body)
    if count != 1:
        raise BenchError(f"{deck} has {count} lines '.param stop=', not one")
    # the deck's measures look for edges of the second period, which this run leaves out
    body = re.sub(r"(?mi)^(meas|echo) .*\n", "", body)
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", body]) + "\n"


def run_hold(folder, deck):
    run_deck(folder, "hold", hold_deck(deck))
    return hold_figures(folder / "hold.txt")


def bench(folder, running_delay, deck=None, jobs=WORKERS):
    """The sequencer's vddd current over a period, scaled from its windows. With the hold bench's
    deck, that deck runs beside them, gives the running delay of the wake window and adds its
    own supply currents."""
    header, cells, vddd = environment()
    netlist = netlist_path()
    register = registers(netlist.read_text())
    folder.mkdir(parents=True, exist_ok=True)

    # the wake window waits for the running delay that the hold deck gives
    with ThreadPoolExecutor(jobs + (deck is not None)) as pool:
        hold = pool.submit(run_hold, folder, deck) if deck is not None else None
        submit = lambda window: pool.submit(run_deck, folder, window.name,
                                            deck_text(window, register, header, cells, netlist, vddd))
        futures = {window.name: submit(window) for window in windows(register, running_delay)
                   if window.name != "wake"}
        supplies = hold.result() if hold is not None else None
        delay = supplies.running_delay if supplies is not None else running_delay
        futures["wake"] = submit(next(window for window in windows(register, delay) if window.name == "wake"))
        records = {name: record(future.result(), register, vddd) for name, future in futures.items()}
    figures = logic_figures(records)
    figures["running_delay_us"] = delay * 1e6
    if supplies is not None:
        figures["vdd_na"] = supplies.vdd * 1e9
        figures["shift_vddd_na"] = supplies.vddd * 1e9
        figures["hold_periods"] = supplies.periods
        figures["average_na"] = (supplies.vdd + supplies.vddd) * 1e9 + figures["logic_na"]
    return figures


def logic_figures(records):
    leak = {"holding": leakage(records["holding"]), "waking": leakage(records["wake"])}
    for name in ("settling", "sampling", "opened"):
        leak[name] = leakage(records[f"{name}_leakage"])

    holding = records["holding"]
    if holding.states != ["holding"] * HOLD_WINDOW:
        raise BenchError(f"the hold window left its state: {holding.states}")
    wake = records["wake"]
    waking_clocks = len(wake.states) - WAKE_SETTLING
    if waking_clocks < 1 or wake.states != ["waking"] * waking_clocks + ["settling"] * WAKE_SETTLING:
        raise BenchError(f"the wake window ran {wake.states}")
    sample = records["sample"]
    if sample.states != ["settling"] * (SETTLE - 4) + ["sampling"] * SAMPLE + ["opened", "holding"]:
        raise BenchError(f"the sample window ran {sample.states}")

    # the period of hold code 1, each state with its clocks in it and its charge from its window
    # The wake window opens a clock after the header turned on, so the wake holds one clock more.
    states, driver = {}, {}
    for name, window, clocks in [("holding", holding, HOLD_CLOCKS), ("waking", wake, waking_clocks + 1),
                                 ("settling", sample, SETTLE), ("sampling", sample, SAMPLE),
                                 ("opened", sample, 1)]:
        _, logic, clock = state_charge(window, name, leak[name])
        states[name] = (clocks, logic + clock, leak[name])
        driver[name] = clock

    period_clocks = sum(clocks for clocks, _, _ in states.values())
    average = scaled_average(states, CLOCK_HZ)
    leakage_average = sum(clocks * leakage for clocks, _, leakage in states.values()) / period_clocks
    charge_average = sum(clocks * charge for clocks, charge, _ in states.values()) / period_clocks
    figures = {
        "logic_na": average * 1e9,
        "logic_leakage_na": leakage_average * 1e9,
        "logic_charge_fc": charge_average * 1e15,
        "clock_pin_charge_fc": driver["holding"] * 1e15,
        "period_clocks": period_clocks,
        "waking_clocks": states["waking"][0],
    }
    for name, (clocks, charge, leakage_current) in states.items():
        figures[f"{name}_charge_fc"] = charge * 1e15
        figures[f"{name}_leakage_na"] = leakage_current * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--running-delay", type=float, default=RUNNING_DELAY,
                        help="seconds from the header turning on to running_d rising")
    parser.add_argument("--hold-deck", type=Path,
                        help="the hold bench's deck, run beside the windows for the supply currents and the running delay")
    parser.add_argument("--out", type=Path, help="folder for the decks and records")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--full", action="store_true",
                        help="simulate one whole period from reset in place of the windows")
    parser.add_argument("--tail", action="store_true",
                        help="simulate the end of a hold and a whole wake to the next opening")
    parser.add_argument("--progress", action="store_true",
                        help="read how far the whole-period run in --out has got")
    arguments = parser.parse_args(argv)
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sleep_current")
    try:
        if arguments.progress:
            figures = progress(folder.resolve())
        elif arguments.tail:
            figures = tail(folder.resolve(), arguments.running_delay)
        elif arguments.full:
            figures = full(folder.resolve(), arguments.running_delay)
        else:
            figures = bench(folder.resolve(), arguments.running_delay, arguments.hold_deck, arguments.jobs)
    except (BenchError, ValueError) as error:
        print(f"sleep_current: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
