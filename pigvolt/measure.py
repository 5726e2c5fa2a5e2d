from dataclasses import dataclass
from typing import Sequence

import numpy as np

TRIM_CODES = 32


def checked_array(name, values, dtype=float, minimum=1):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a non-finite value")
    return array


def same_length(*arrays):
    if len({array.size for array in arrays}) != 1:
        raise ValueError("arrays differ in length")


def _frequency(frequency, minimum=2):
    frequency = checked_array("frequency", frequency, minimum=minimum)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    return frequency


def finite_scalar(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


# temperature coefficient

def box_tc_ppm(temperatures, vref):
    """Box-method temperature coefficient in ppm/C."""
    temperatures = checked_array("temperatures", temperatures, minimum=3)
    vref = checked_array("vref", vref, minimum=3)
    same_length(temperatures, vref)
    if np.any(np.diff(temperatures) <= 0):
        raise ValueError("temperatures must be strictly increasing")
    mean = vref.mean()
    if mean <= 0:
        raise ValueError("mean reference voltage must be positive")
    span = temperatures[-1] - temperatures[0]
    return float((vref.max() - vref.min()) / (mean * span) * 1e6)


# averages

def window_mean(time, values, begin, end):
    """Average of `values` from `begin` to `end`, both ends interpolated, and the samples used."""
    time = checked_array("time", time, minimum=2)
    values = checked_array("values", values, minimum=2)
    same_length(time, values)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"window {begin:g} to {end:g} s is outside the record "
                         f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > begin) & (time < end)
    times = np.concatenate(([begin], time[inside], [end]))
    samples = np.interp(times, time, values)
    return float(np.trapezoid(samples, times) / (end - begin)), samples


# settling

def settle_time(time, signal, start, final, tolerance=0.01):
    """Time after `start` at which `signal` last entered final*(1 +- tolerance)."""
    time = checked_array("time", time, minimum=2)
    signal = checked_array("signal", signal, minimum=2)
    same_length(time, signal)
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time must be increasing")
    start = finite_scalar("start", start)
    final = finite_scalar("final", final)
    tolerance = finite_scalar("tolerance", tolerance)
    if not time[0] <= start <= time[-1]:
        raise ValueError(f"start {start:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    if final == 0 or tolerance <= 0:
        raise ValueError("final value and tolerance must be nonzero and the tolerance positive")

    half_width = abs(final) * tolerance
    low, high = final - half_width, final + half_width
    if not low <= signal[-1] <= high:
        raise ValueError(f"signal ends at {signal[-1]:g}, outside {low:g} to {high:g}")

    after = time > start
    times = np.concatenate(([start], time[after]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[after]))
    outside = np.flatnonzero((values < low) | (values > high))
    if outside.size == 0:
        return 0.0

    # the last sample outside the band is followed by one inside
    index = outside[-1]
    edge = high if values[index] > high else low
    fraction = (edge - values[index]) / (values[index + 1] - values[index])
    crossing = times[index] + fraction * (times[index + 1] - times[index])
    return float(crossing - start)



# load steps

def settled_level(time, values, begin, end, band):
    """Mean of `values` from `begin` to `end`, which must stay within half of `band` of it."""
    band = finite_scalar("band", band)
    if band <= 0:
        raise ValueError("band must be positive")
    level, samples = window_mean(time, values, begin, end)
    worst = float(np.max(np.abs(samples - level)))
    if worst > band / 2:
        raise ValueError(f"signal moves {worst:.3g} from its mean of {level:.6g} between "
                         f"{begin:g} and {end:g} s, more than half the band of {band:g}")
    return level


@dataclass(frozen=True)
class StepResponse:
    final: float
    excursion: float
    ring: float
    settle: float


def step_response(time, signal, step, end, band, tail):
    """Response of `signal` to an edge at `step`, up to `end`.

    The final value is the mean over the last `tail` seconds before `end`, and the deviation from
    it must stay within half of `band` there, or else the window is too short to settle. The
    deviation is split into lobes where it changes sign. The excursion is the signed extreme of
    the first lobe to leave the band, or of the largest lobe if none does, so the small offset
    at the edge left by the change of the final value does not count. The ring is the ratio to
    it of the extreme of the next lobe on the same side, and 0 where there is none. The settling
    time is the time after `step` at which the deviation last came within the band.
    """
    time = checked_array("time", time, minimum=2)
    signal = checked_array("signal", signal, minimum=2)
    same_length(time, signal)
    step = finite_scalar("step", step)
    end = finite_scalar("end", end)
    band = finite_scalar("band", band)
    tail = finite_scalar("tail", tail)
    if not time[0] <= step < end <= time[-1]:
        raise ValueError(f"window {step:g} to {end:g} s is outside the record "
                         f"{time[0]:g} to {time[-1]:g} s")
    if not 0 < tail < end - step:
        raise ValueError(f"tail {tail:g} s must be positive and shorter than the window "
                         f"{step:g} to {end:g} s")
    final = settled_level(time, signal, end - tail, end, band)

    inside = (time > step) & (time < end)
    times = np.concatenate(([step], time[inside], [end]))
    deviation = np.interp(times, time, signal) - final

    # zero samples join the lobe before them, or the first lobe at the start
    sign = np.sign(deviation)
    nonzero = np.flatnonzero(sign)
    if nonzero.size == 0:
        return StepResponse(final, 0.0, 0.0, 0.0)
    sign[:nonzero[0]] = sign[nonzero[0]]
    sign = sign[np.maximum.accumulate(np.where(sign != 0, np.arange(sign.size), 0))]
    bounds = np.concatenate(([0], np.flatnonzero(np.diff(sign)) + 1, [sign.size]))
    peaks = [begin + int(np.argmax(np.abs(deviation[begin:stop])))
             for begin, stop in zip(bounds[:-1], bounds[1:])]
    magnitudes = np.abs(deviation[peaks])
    leaving = np.flatnonzero(magnitudes > band)
    first = int(leaving[0]) if leaving.size else int(np.argmax(magnitudes))
    excursion = float(deviation[peaks[first]])
    ring = float(magnitudes[first + 2] / magnitudes[first]) if first + 2 < len(peaks) else 0.0

    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return StepResponse(final, excursion, ring, 0.0)
    index = outside[-1]
    edge = band if deviation[index] > 0 else -band
    fraction = (edge - deviation[index]) / (deviation[index + 1] - deviation[index])
    crossing = times[index] + fraction * (times[index + 1] - times[index])
    return StepResponse(final, excursion, ring, float(crossing - step))

# supply rejection

def tone_amplitude(time, signal, frequency, begin, periods):
    """Complex amplitude of the `frequency` component of `signal` over whole periods from `begin`."""
    time = checked_array("time", time, minimum=2)
    signal = checked_array("signal", signal, minimum=2)
    same_length(time, signal)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    frequency = finite_scalar("frequency", frequency)
    begin = finite_scalar("begin", begin)
    if frequency <= 0 or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError("frequency must be positive and periods a positive whole number")
    end = begin + periods / frequency
    if not (time[0] <= begin and end <= time[-1] * (1 + 1e-9)):
        raise ValueError(f"window {begin:g} to {end:g} s is outside the record {time[0]:g} to {time[-1]:g} s")

    # a uniform grid of 400 points a period, so that uneven time steps weigh nothing
    grid = begin + np.arange(400 * periods) / (400 * frequency)
    values = np.interp(grid, time, signal)
    return complex(2 * np.mean((values - values.mean()) * np.exp(-2j * np.pi * frequency * grid)))


def tone_rejection_db(time, output, supply, frequency, begin, periods):
    """Rejection 20*log10(|supply|/|output|) in dB of one supply tone, from a transient."""
    out = abs(tone_amplitude(time, output, frequency, begin, periods))
    ripple = abs(tone_amplitude(time, supply, frequency, begin, periods))
    if not (out > 1e-12 and ripple > 1e-12):
        raise ValueError("output or supply carries none of the tone")
    return float(20 * np.log10(ripple / out))


# loop gain

def _probe_run(name, run):
    if len(run) != 2:
        raise ValueError(f"{name} must be a pair (v(x), i(vprobe))")
    return (checked_array(f"{name} v(x)", run[0], dtype=complex),
            checked_array(f"{name} i(vprobe)", run[1], dtype=complex))


def tian_loop_gain(voltage_run, current_run):
    """Loop gain T(f) from the two AC runs of a Tian probe.

    Each run is a pair (v(x), i(vprobe)) of complex arrays. The probe source
    is `Vprobe x y` with its positive terminal on x, and the AC current is
    injected into x. T is positive at DC for a negative-feedback loop.
    """
    voltage_v, voltage_i = _probe_run("voltage run", voltage_run)
    current_v, current_i = _probe_run("current run", current_run)
    same_length(voltage_v, voltage_i, current_v, current_i)

    # the cross term must be Iv*Vi - Vv*Ii with ngspice's sign of i(vprobe). The
    # form Ii*Vv - Vi*Iv gives a wrong T for every orientation of this probe.
    return_term = 2 * (voltage_i * current_v - voltage_v * current_i) + voltage_v + current_i
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / return_term)
    if not np.all(np.isfinite(gain)):
        raise ValueError("Tian combination is singular")
    return gain


@dataclass(frozen=True)
class Margins:
    phase_deg: float
    gain_db: float
    least_return: float
    unity_hz: float
    phase_hz: float
    gain_hz: float


def loop_margins(frequency, loop_gain, highest=1e8):
    """Margins of T read by its distance from -1, up to `highest` Hz.

    The phase margin is the least angle between T and -1 at any unity crossing of |T|, and
    the gain margin the least distance in dB of |T| from 1 at any crossing of the negative
    real axis, above or below unity. T may start at any phase, because a loop broken where
    its opened circuit has a right-half-plane pole starts near +180 degrees. Where T never
    meets the negative real axis below `highest`, the gain margin is infinite and its
    frequency is NaN. unity_hz is the first unity crossing, and phase_hz and gain_hz are the
    crossings that set the two margins.
    """
    frequency = _frequency(frequency)
    loop_gain = checked_array("loop_gain", loop_gain, dtype=complex, minimum=2)
    same_length(frequency, loop_gain)
    if np.any(loop_gain == 0):
        raise ValueError("loop gain is zero")
    if not highest > frequency[0]:
        raise ValueError(f"highest frequency {highest:g} Hz is below the sweep")
    inside = frequency <= highest * (1 + 1e-9)
    frequency, loop_gain = frequency[inside], loop_gain[inside]
    if frequency.size < 2:
        raise ValueError("fewer than two points below the highest frequency")

    magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_frequency = np.log10(frequency)

    def distance_from_minus_one(angle):
        return abs(abs((angle + 180) % 360 - 180) - 180)

    unity = []
    for index in range(len(frequency) - 1):
        here, there = magnitude[index], magnitude[index + 1]
        if (here > 0 >= there) or (here <= 0 < there):
            fraction = here / (here - there)
            angle = phase[index] + fraction * (phase[index + 1] - phase[index])
            where = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
            unity.append((distance_from_minus_one(angle), 10 ** where))
    if not unity:
        raise ValueError("|T| never crosses 1 in the sweep")

    # odd multiples of 180 degrees between two samples of the unwrapped phase
    gains = []
    for index in range(len(frequency) - 1):
        low, high = sorted((phase[index], phase[index + 1]))
        first = np.ceil((low - 180) / 360)
        last = np.floor((high - 180) / 360)
        for turn in np.arange(first, last + 1):
            axis = 180 + 360 * turn
            if phase[index + 1] == phase[index]:
                continue
            fraction = (axis - phase[index]) / (phase[index + 1] - phase[index])
            level = magnitude[index] + fraction * (magnitude[index + 1] - magnitude[index])
            where = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
            gains.append((abs(20 * level), 10 ** where))

    phase_deg, phase_hz = min(unity)
    gain_db, gain_hz = min(gains) if gains else (float("inf"), float("nan"))
    return Margins(phase_deg=float(phase_deg), gain_db=float(gain_db),
                   least_return=float(np.min(np.abs(1 + loop_gain))),
                   unity_hz=float(unity[0][1]), phase_hz=float(phase_hz), gain_hz=float(gain_hz))


# noise

def noise_uvrms(frequency, density, low=10.0, high=1e4):
    """Noise in uVrms integrated from a density in V/rtHz over [low, high] Hz."""
    frequency = _frequency(frequency)
    density = checked_array("density", density, minimum=2)
    same_length(frequency, density)
    if np.any(density <= 0):
        raise ValueError("noise density must be positive")
    low = finite_scalar("low", low)
    high = finite_scalar("high", high)
    if not 0 < low < high:
        raise ValueError("band must satisfy 0 < low < high")

    # allow for the 9 digits that ngspice writes at the sweep ends
    slack = 1e-8
    if low < frequency[0] * (1 - slack) or high > frequency[-1] * (1 + slack):
        raise ValueError(
            f"band {low:g} to {high:g} Hz is not covered by the sweep "
            f"{frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    low = max(low, frequency[0])
    high = min(high, frequency[-1])

    # ends interpolated as power laws between the neighbouring points
    log_frequency = np.log10(frequency)
    log_density = np.log10(density)
    ends = 10 ** np.interp(np.log10([low, high]), log_frequency, log_density)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([ends[0]], density[inside], [ends[1]]))
    power = np.sum(0.5 * (values[1:] ** 2 + values[:-1] ** 2) * np.diff(points))
    return float(np.sqrt(power) * 1e6)


# trim

@dataclass(frozen=True)
class TrimLaw:
    centre: int
    r2_ratio: Sequence[float]
    k: float
    vbe: float


def _check_law(law):
    ratio = np.asarray(law.r2_ratio, dtype=float)
    if ratio.shape != (TRIM_CODES,):
        raise ValueError(f"r2_ratio must have {TRIM_CODES} entries, got shape {ratio.shape}")
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise ValueError("r2_ratio entries must be finite and positive")
    if isinstance(law.centre, bool) or not isinstance(law.centre, (int, np.integer)):
        raise ValueError("centre code must be an integer")
    if not 0 <= law.centre < TRIM_CODES:
        raise ValueError(f"centre code {law.centre} is outside 0 to {TRIM_CODES - 1}")
    if abs(ratio[law.centre] - 1) > 1e-9:
        raise ValueError(f"r2_ratio at the centre code is {ratio[law.centre]:g}, not 1")
    for name in ("k", "vbe"):
        value = finite_scalar(name, getattr(law, name))
        if value <= 0:
            raise ValueError(f"{name} must be positive")
    return ratio


def _predictions(vref_centre, law):
    ratio = _check_law(law)
    vref_centre = finite_scalar("vref_centre", vref_centre)
    if vref_centre <= 0:
        raise ValueError("vref_centre must be positive")
    share = 1 - law.k * law.vbe / vref_centre
    if not 0.1 < share < 0.8:
        raise ValueError(f"PTAT share {share:.3f} is outside 0.1 to 0.8")
    return vref_centre * ((1 - share) + share * ratio)


def predicted_vref(vref_centre, law, code):
    """VREF predicted at `code` from the measurement at the centre code."""
    predictions = _predictions(vref_centre, law)
    integer = isinstance(code, (int, np.integer)) and not isinstance(code, bool)
    if not integer or not 0 <= code < TRIM_CODES:
        raise ValueError(f"code {code!r} is not an integer from 0 to {TRIM_CODES - 1}")
    return float(predictions[code])


def trim_code(vref_centre, law, target=1.2):
    """Trim code whose predicted VREF is nearest to `target`."""
    predictions = _predictions(vref_centre, law)
    target = finite_scalar("target", target)
    if not predictions.min() <= target <= predictions.max():
        raise ValueError(
            f"target {target:g} V is outside the predicted reach "
            f"{predictions.min():g} to {predictions.max():g} V"
        )
    return int(np.argmin(np.abs(predictions - target)))


def crossings(time, signal, level, rising):
    """Times of the first sample past each crossing of `level`, upwards or downwards."""
    above = np.asarray(signal) >= level
    found = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    return np.asarray(time)[found + 1]
