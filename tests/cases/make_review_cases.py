"""Writes the review bench cases in review/ beside this script."""

import shutil
from pathlib import Path

import numpy as np

REVIEW = Path(__file__).resolve().parent / "review"
STEP = 2e-6
TAU = 20e-6
VREF_FINAL = 1.2
STOP = 500e-6


def write_wrdata(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["".join(f" {name:<15}" for name, _ in columns)]
    for row in range(len(columns[0][1])):
        lines.append("".join(f" {values[row]:.8e} " for _, values in columns))
    path.write_text("\n".join(lines) + "\n")


def write_params(path, params):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in params.items()))


def rise(time, begin, final, tau=TAU):
    return np.where(time > begin, final * (1 - np.exp(-(time - begin) / tau)), 0.0)


def power_up(stop=STOP):
    time = np.arange(0, stop + STEP / 2, STEP)
    return time, rise(time, 20e-6, VREF_FINAL)


# headroom cases

def headroom_case(name, vce_q1, vce_q2, vref_final=VREF_FINAL, stop=STOP, recorded=STOP):
    time, vref = power_up(recorded)
    vref = vref * vref_final / VREF_FINAL
    ramp = np.minimum(time / 100e-6, 1.0)
    write_wrdata(REVIEW / name / "headroom.txt",
                 [("time", time), ("v(vref)", vref), ("vce_q1", vce_q1 * ramp),
                  ("vce_q2", vce_q2 * ramp)])
    write_params(REVIEW / name / "headroom_params.txt", {"stop": stop})


# comparator cases

def comparator_case(name, copy, sink, drop_sink=False):
    time, vref = power_up()
    # four Q1 collectors in the deck sum to the copy; the sink is negative as ngspice prints ids
    columns = [("time", time), ("v(vref)", vref), ("i_copy", rise(time, 20e-6, copy))]
    if not drop_sink:
        columns.append(("i_sink", -rise(time, 5e-6, sink)))
    write_wrdata(REVIEW / name / "comparator.txt", columns)
    write_params(REVIEW / name / "comparator_params.txt", {"stop": STOP})


# dropout cases

DROPOUT_STEP = 5e-6
DROPOUT = {"settle": 400e-6, "stop": 4e-3, "start": 3.3, "floor": 1.5}


def dropout_case(name, knee=2.0, rising=False, settled=True, recorded=None, params_text=None):
    settle, stop, start, floor = DROPOUT.values()
    time = np.arange(0, (recorded or stop) + DROPOUT_STEP / 2, DROPOUT_STEP)
    supply = np.interp(time, [0, 10e-6, settle, stop], [0, start, start, floor])
    vref = rise(time, 20e-6, VREF_FINAL)
    if not settled:
        vref = rise(time, 20e-6, VREF_FINAL, tau=100e-6)

    # below the knee VREF follows the supply one for one, down or up
    below = np.clip(knee - supply, 0.0, None) * (time > settle)
    vref = vref + below if rising else vref - below
    write_wrdata(REVIEW / name / "dropout.txt",
                 [("time", time), ("v(vref)", vref), ("v(vdd)", supply)])
    params = REVIEW / name / "dropout_params.txt"
    if params_text is None:
        write_params(params, {"settle": settle, "stop": stop})
    else:
        params.write_text(params_text)


# held start cases

SECOND_RELEASE = 10e-6
SECOND_DELAY = 50e-6


def second_case(name, op_vref=2.4, start_vref=2.4, returns=True, stop=STOP):
    time = np.arange(0, stop + STEP / 2, STEP)
    vref = np.full_like(time, start_vref)
    if returns:
        excess = (start_vref - VREF_FINAL) * np.exp(-(time - SECOND_DELAY) / TAU)
        vref = np.where(time > SECOND_DELAY, VREF_FINAL + excess, start_vref)
    write_wrdata(REVIEW / name / "second.txt", [("time", time), ("v(vref)", vref)])
    write_params(REVIEW / name / "second_params.txt", {"release": SECOND_RELEASE, "stop": stop})
    write_params(REVIEW / name / "operating_point.txt", {"vref_op": op_vref, "idd_op": -12e-6})


def main():
    if REVIEW.exists():
        shutil.rmtree(REVIEW)

    headroom_case("headroom_ok", 0.62, 0.45)
    headroom_case("headroom_swapped", 0.45, 0.62)
    headroom_case("headroom_dead", 0.62, 0.45, vref_final=0.05)
    headroom_case("headroom_short", 0.62, 0.45, stop=STOP, recorded=300e-6)
    headroom_case("headroom_garbled", 0.62, 0.45)
    text = (REVIEW / "headroom_garbled" / "headroom.txt").read_text().splitlines()
    text[100] = text[100].replace("e-01", "e-O1", 1)
    (REVIEW / "headroom_garbled" / "headroom.txt").write_text("\n".join(text) + "\n")

    comparator_case("comparator_ok", 300e-9, 30e-9)
    comparator_case("comparator_no_sink", 300e-9, 30e-9, drop_sink=True)
    comparator_case("comparator_dead_sink", 300e-9, 0.0)

    dropout_case("dropout_ok")
    dropout_case("dropout_rising", rising=True)
    dropout_case("dropout_holds", knee=1.0)
    dropout_case("dropout_unsettled", settled=False)
    dropout_case("dropout_short", recorded=2e-3)
    dropout_case("dropout_garbled_params", params_text="settle = 4e-4\nstop 4e-3\n")

    second_case("second_ok")
    second_case("second_running_op", op_vref=1.2)
    second_case("second_started_low", start_vref=1.2)
    second_case("second_stuck", returns=False)


if __name__ == "__main__":
    main()
