import numpy as np
import pytest

from pigvolt.measure import (box_tc_ppm, loop_margins, noise_uvrms, settle_time, settled_level,
                             step_response, tone_amplitude, tone_rejection_db)
from conftest import damped_peak, damped_settle


# box temperature coefficient

def test_box_tc_known_value():
    assert box_tc_ppm([-40, 27, 125], [1.2, 1.201, 1.1995]) == pytest.approx(7.574706, rel=1e-6)


def test_box_tc_takes_extremes_in_either_order():
    forward = box_tc_ppm([-40, 27, 125], [1.1995, 1.2, 1.201])
    backward = box_tc_ppm([-40, 27, 125], [1.201, 1.2, 1.1995])
    assert forward == pytest.approx(7.574706, rel=1e-6)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_box_tc_sees_a_bow_with_equal_ends():
    assert box_tc_ppm([-40, 27, 125], [1.2, 1.203, 1.2]) == pytest.approx(15.138899, rel=1e-6)


@pytest.mark.parametrize("temperatures, vref", [
    ([-40, 125], [1.2, 1.201]),
    ([-40, 125, 27], [1.2, 1.201, 1.1995]),
    ([-40, 27, 27, 125], [1.2, 1.201, 1.2, 1.1995]),
    ([-40, 27, 125], [1.2, np.nan, 1.1995]),
    ([-40, 27, np.inf], [1.2, 1.201, 1.1995]),
    ([-40, 27, 125], [1.2, 1.201]),
])
def test_box_tc_rejects_bad_input(temperatures, vref):
    with pytest.raises(ValueError):
        box_tc_ppm(temperatures, vref)


# settling

def test_settle_rising_exponential():
    time = np.linspace(0, 200e-6, 2001)
    signal = np.where(time > 10e-6, 1 - np.exp(-(time - 10e-6) / 10e-6), 0.0)
    expected = 5e-6 + 10e-6 * np.log(100)
    assert settle_time(time, signal, 5e-6, 1.0) == pytest.approx(expected, abs=0.02e-6)


def test_settle_falling_from_above():
    time = np.linspace(0, 200e-6, 2001)
    signal = 1 + 0.5 * np.exp(-time / 10e-6)
    expected = 10e-6 * np.log(50) - 5e-6
    assert settle_time(time, signal, 5e-6, 1.0) == pytest.approx(expected, abs=0.02e-6)


def test_settle_tolerance_sets_band():
    time = np.linspace(0, 200e-6, 2001)
    signal = 2.4 * (1 - np.exp(-time / 10e-6))
    expected = 10e-6 * np.log(20)
    assert settle_time(time, signal, 0.0, 2.4, tolerance=0.05) == pytest.approx(expected, abs=0.02e-6)


def test_settle_last_excursion_below():
    time = np.arange(9.0)
    signal = [0, 0.5, 1.0, 1.0, 1.05, 1.0, 0.97, 1.0, 1.0]
    assert settle_time(time, signal, 0.0, 1.0) == pytest.approx(6 + 2 / 3, abs=1e-12)


def test_settle_last_excursion_above():
    time = np.arange(9.0)
    signal = [0, 0.5, 1.0, 1.0, 0.97, 1.0, 1.05, 1.0, 1.0]
    assert settle_time(time, signal, 0.0, 1.0) == pytest.approx(6.8, abs=1e-12)


def test_settle_counts_from_start():
    time = np.arange(9.0)
    signal = [0, 0.5, 1.0, 1.0, 0.97, 1.0, 1.05, 1.0, 1.0]
    assert settle_time(time, signal, 1.5, 1.0) == pytest.approx(5.3, abs=1e-12)


@pytest.mark.parametrize("start", [2.0, 2.5, 5.0])
def test_settle_inside_from_start_is_zero(start):
    time = np.arange(6.0)
    signal = [0, 0.5, 1.0, 1.005, 0.995, 1.0]
    assert settle_time(time, signal, start, 1.0) == 0.0


def test_settle_start_inside_an_excursion():
    time = np.arange(4.0)
    signal = [1.0, 1.0, 1.1, 1.0]
    assert settle_time(time, signal, 1.5, 1.0) == pytest.approx(2.9 - 1.5, abs=1e-12)


@pytest.mark.parametrize("time, signal, start, final", [
    ([0, 1, 2, 3], [0, 1.0, 1.0, 1.02], 0.0, 1.0),
    ([0, 1, 2, 3], [0, 1.0, 1.0, 0.98], 0.0, 1.0),
    ([0, 1, 2, 3], [0, 1.0, 1.0, 1.0], -0.5, 1.0),
    ([0, 1, 2, 3], [0, 1.0, 1.0, 1.0], 3.5, 1.0),
    ([0, 1, 2, 3], [0, np.nan, 1.0, 1.0], 0.0, 1.0),
    ([0, 1, 2, 3], [0, 1.0, 1.0, 1.0], 0.0, 0.0),
    ([0, 2, 1, 3], [0, 1.0, 1.0, 1.0], 0.0, 1.0),
    ([0, 1, 2], [0, 1.0, 1.0, 1.0], 0.0, 1.0),
])
def test_settle_rejects_bad_input(time, signal, start, final):
    with pytest.raises(ValueError):
        settle_time(time, signal, start, final)


# load steps

BAND = 0.1e-3
STEP = 20e-6
END = 220e-6
TAIL = 50e-6


def step_record(deviation, final=1.2):
    """A 10 ns grid with `final` plus `deviation`, a function of the time since STEP, after STEP."""
    time = np.arange(22001) * 10e-9
    after = np.maximum(time - STEP, 0.0)
    return time, final + np.where(time >= STEP, deviation(after), 0.0)


def pwl_record(points_us_mv):
    """final of 1.2 V plus a deviation through (us after STEP, mV) points, then 0 to END."""
    times = [STEP + point[0] * 1e-6 for point in points_us_mv] + [END]
    levels = [point[1] * 1e-3 for point in points_us_mv] + [points_us_mv[-1][1] * 1e-3]
    time = np.arange(22001) * 10e-9
    return time, 1.2 + np.interp(time, times, levels, left=levels[0])


@pytest.mark.parametrize("amplitude, tau, frequency", [
    (-3e-3, 10e-6, 40e3),
    (2e-3, 6e-6, 70e3),
])
def test_step_response_damped_sinusoid(amplitude, tau, frequency):
    time, signal = step_record(
        lambda after: amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after))
    response = step_response(time, signal, STEP, END, BAND, TAIL)
    assert response.final == pytest.approx(1.2, abs=1e-9)
    assert response.excursion == pytest.approx(damped_peak(amplitude, tau, frequency), rel=1e-5)
    assert response.ring == pytest.approx(np.exp(-1 / (frequency * tau)), rel=1e-4)
    assert response.settle == pytest.approx(damped_settle(amplitude, tau, frequency, BAND),
                                            abs=0.01e-6)


@pytest.mark.parametrize("old, new", [(1.2, 1.203), (1.2, 1.197)])
def test_step_response_first_order(old, new):
    tau = 5e-6
    time, signal = step_record(lambda after: (old - new) * np.exp(-after / tau), final=new)
    signal[time < STEP] = old
    response = step_response(time, signal, STEP, END, BAND, TAIL)
    assert response.final == pytest.approx(new, abs=1e-12)
    assert response.excursion == pytest.approx(old - new, rel=1e-9)
    assert response.ring == pytest.approx(0, abs=1e-9)
    assert response.settle == pytest.approx(tau * np.log(abs(new - old) / BAND), abs=0.01e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_first_lobe_out_of_band(sign):
    # a lobe of 5 uV at the edge, within the band, then -2, +3 and -1 mV
    points = [(0, 0.005), (1, -2), (3, 3), (5, -1), (7, 0)]
    time, signal = pwl_record([(at, sign * level) for at, level in points])
    response = step_response(time, signal, STEP, END, BAND, TAIL)
    assert response.excursion == pytest.approx(sign * -2e-3, rel=1e-9)
    assert response.ring == pytest.approx(0.5, rel=1e-9)
    assert response.settle == pytest.approx(6.8e-6, abs=1e-12)


@pytest.mark.parametrize("points", [
    [(0, 0), (1, -0.06), (2, 0.03), (3, -0.015), (4, 0)],
    [(0, 0), (1, 0.03), (2, -0.06), (3, 0.015), (4, -0.015), (5, 0)],
])
def test_step_response_within_band_takes_the_largest_lobe(points):
    response = step_response(*pwl_record(points), STEP, END, BAND, TAIL)
    assert response.excursion == pytest.approx(-0.06e-3, rel=1e-9)
    assert response.ring == pytest.approx(0.25, rel=1e-9)
    assert response.settle == 0.0


def test_step_response_without_a_return_has_no_ring():
    time, signal = pwl_record([(0, 0), (1, -2), (3, 0.5), (10, 0)])
    response = step_response(time, signal, STEP, END, BAND, TAIL)
    assert response.excursion == pytest.approx(-2e-3, rel=1e-9)
    assert response.ring == pytest.approx(0, abs=1e-9)
    assert response.settle == pytest.approx(8.6e-6, abs=1e-12)


def test_step_response_flat_signal():
    time = np.linspace(0, 100e-6, 101)
    response = step_response(time, np.full(time.size, 1.2), 10e-6, 100e-6, BAND, 20e-6)
    assert response.excursion == pytest.approx(0, abs=1e-12)
    assert (response.ring, response.settle) == (0.0, 0.0)


def _slow_step(tau=60e-6):
    return step_record(lambda after: 2.5e-3 * np.exp(-after / tau))


@pytest.mark.parametrize("change", [
    lambda time, signal, arguments: (time, np.where(time > 50e-6, signal, np.nan), arguments),
    lambda time, signal, arguments: (time[:-1], signal, arguments),
    lambda time, signal, arguments: (time[::-1], signal[::-1], arguments),
    lambda time, signal, arguments: (time, signal, {**arguments, "step": -1e-6}),
    lambda time, signal, arguments: (time, signal, {**arguments, "end": 230e-6}),
    lambda time, signal, arguments: (time, signal, {**arguments, "step": 220e-6}),
    lambda time, signal, arguments: (time, signal, {**arguments, "tail": 200e-6}),
    lambda time, signal, arguments: (time, signal, {**arguments, "tail": 0.0}),
    lambda time, signal, arguments: (time, signal, {**arguments, "band": 0.0}),
    lambda time, signal, arguments: (time, signal, {**arguments, "band": np.nan}),
    lambda time, signal, arguments: (time, signal, {**arguments, "end": 50e-6, "tail": 10e-6}),
])
def test_step_response_rejects_bad_input(change):
    time, signal = step_record(lambda after: -3e-3 * np.exp(-after / 10e-6)
                               * np.sin(2 * np.pi * 40e3 * after))
    arguments = {"step": STEP, "end": END, "band": BAND, "tail": TAIL}
    step_response(time, signal, **arguments)
    time, signal, arguments = change(time, signal, arguments)
    with pytest.raises(ValueError):
        step_response(time, signal, **arguments)


def test_step_response_window_too_short_to_settle():
    time, signal = _slow_step()
    with pytest.raises(ValueError, match="half the band"):
        step_response(time, signal, STEP, END, BAND, TAIL)
    # the same step settles in a window three times as long
    time = np.arange(60001) * 10e-9
    signal = 1.2 + np.where(time >= STEP, 2.5e-3 * np.exp(-np.maximum(time - STEP, 0) / 60e-6), 0)
    response = step_response(time, signal, STEP, time[-1], BAND, TAIL)
    # the tail still holds 0.25 uV of the step, and the band is taken about it
    offset = response.final - 1.2
    assert offset == pytest.approx(2.5e-3 * 60 / 50 * (np.exp(-530 / 60) - np.exp(-580 / 60)), rel=1e-3)
    assert response.settle == pytest.approx(60e-6 * np.log(2.5e-3 / (BAND + offset)), abs=0.01e-6)


def test_settled_level():
    time = np.linspace(0, 100e-6, 101)
    ramp = 1.2 + 1e-6 * np.arange(101)
    assert settled_level(time, ramp, 50e-6, 100e-6, BAND) == pytest.approx(1.200075, abs=1e-12)
    with pytest.raises(ValueError, match="half the band"):
        settled_level(time, ramp, 0.0, 100e-6, BAND)
    with pytest.raises(ValueError):
        settled_level(time, ramp, 50e-6, 100e-6, 0.0)
    with pytest.raises(ValueError):
        settled_level(time, ramp, 50e-6, 120e-6, BAND)


# supply rejection

def _tone_record(step=2e-6, jitter=False):
    time = np.arange(0, 25e-3 + step / 2, step)
    if jitter:
        time = np.sort(np.concatenate((time, time[1:-1:7] + 0.3 * step)))
    supply = 3.3 + 0.05 * np.sin(2 * np.pi * 100 * (time - 4e-3)) * (time > 4e-3)
    output = 1.2 + 0.05e-3 * np.sin(2 * np.pi * 100 * (time - 4e-3) + 0.8) * (time > 4e-3) \
        + 2e-3 * np.exp(-time / 0.5e-3)
    return time, output, supply


@pytest.mark.parametrize("jitter", [False, True])
def test_tone_rejection_known_answer(jitter):
    time, output, supply = _tone_record(jitter=jitter)
    assert tone_rejection_db(time, output, supply, 100.0, 5e-3, 2) == pytest.approx(60.0, abs=0.01)


def test_tone_rejection_sign_follows_argument_order():
    time, output, supply = _tone_record()
    assert tone_rejection_db(time, supply, output, 100.0, 5e-3, 2) == pytest.approx(-60.0, abs=0.01)


def test_tone_amplitude_and_phase():
    time, output, _ = _tone_record()
    amplitude = tone_amplitude(time, output, 100.0, 5e-3, 2)
    expected = 0.05e-3 * np.exp(1j * (0.8 - 2 * np.pi * 100 * 4e-3))
    assert abs(amplitude * 1j - expected) < 1e-3 * 0.05e-3


def test_tone_at_another_frequency_is_rejected():
    time, output, supply = _tone_record()
    assert abs(tone_amplitude(time, supply, 200.0, 5e-3, 4)) < 1e-6


@pytest.mark.parametrize("begin, periods", [(-1e-3, 2), (20e-3, 2), (5e-3, 0), (5e-3, 1.5)])
def test_tone_window_outside_or_garbled_raises(begin, periods):
    time, output, supply = _tone_record()
    with pytest.raises(ValueError):
        tone_rejection_db(time, output, supply, 100.0, begin, periods)


def test_tone_rejects_garbled_input():
    time, output, supply = _tone_record()
    output[100] = np.nan
    with pytest.raises(ValueError):
        tone_rejection_db(time, output, supply, 100.0, 5e-3, 2)
    with pytest.raises(ValueError):
        tone_rejection_db(time, np.full_like(time, 1.2), supply, 100.0, 5e-3, 2)
    with pytest.raises(ValueError):
        tone_rejection_db(time[::-1], supply, supply, 100.0, 5e-3, 2)


# loop margins

def _poles(frequency, gain, *poles):
    loop = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        loop /= 1 + 1j * frequency / pole
    return loop


def test_margins_two_pole_loop():
    frequency = np.logspace(1, 7, 301)
    margins = loop_margins(frequency, _poles(frequency, 1000, 100, 1e5))
    assert margins.phase_deg == pytest.approx(51.9002, abs=0.02)
    assert margins.unity_hz == pytest.approx(78615.09, rel=1e-3)
    assert margins.phase_hz == margins.unity_hz
    assert margins.gain_db == float("inf")
    assert np.isnan(margins.gain_hz)


def test_margins_three_pole_loop():
    # T = 1000 / ((1 + s/100)(1 + s/1e4)(1 + s/2e4)) crosses -180 degrees at 14248 Hz, where |T|
    # is 3.284 (10.33 dB), and unity at 24252 Hz, 27.8 degrees past -1
    frequency = np.logspace(1, 7, 601)
    margins = loop_margins(frequency, _poles(frequency, 1000, 100, 1e4, 2e4))
    assert margins.phase_deg == pytest.approx(27.845, abs=0.05)
    assert margins.gain_db == pytest.approx(10.33, abs=0.05)
    assert margins.gain_hz == pytest.approx(14248, rel=2e-3)
    assert margins.unity_hz == pytest.approx(24252.47, rel=1e-3)


def test_margins_gain_margin_below_unity():
    # four poles at 1e4 Hz: -180 degrees at 1e4, where |T| is 20 / 4 = 5 (13.98 dB) above unity
    frequency = np.logspace(1, 7, 601)
    loop = _poles(frequency, 20, 1e4, 1e4, 1e4, 1e4)
    assert loop_margins(frequency, loop).gain_db == pytest.approx(13.98, abs=0.05)
    # the same poles with a gain of 1: -180 degrees at |T| of 0.25, 12.04 dB below unity
    loop = _poles(frequency, 2, 1e4, 1e4, 1e4, 1e4)
    margins = loop_margins(frequency, loop)
    assert margins.gain_db == pytest.approx(-20 * np.log10(0.5), abs=0.05)


def _bisect(function, low, high):
    for _ in range(200):
        middle = np.sqrt(low * high)
        if np.sign(function(middle)) == np.sign(function(low)):
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def _right_half_plane_loop(frequency):
    s = 1j * np.asarray(frequency)
    return 10 * (1 + s / 150) ** 2 / ((1 - s / 30) * (1 + s / 2e3) * (1 + s / 1e4) ** 2)


def test_margins_loop_with_right_half_plane_pole():
    # The phase of T rises from 0 through +180 degrees twice before falling to 0, as in a loop
    # broken where the opened circuit has a right-half-plane pole. The expected margins come from
    # bisection on the expression itself, at the roots of Im T (with Re T < 0) and of |T| - 1.
    frequency = np.logspace(0, 8, 801)
    loop = _right_half_plane_loop(frequency)
    dense = np.logspace(0, 8, 20001)
    values = _right_half_plane_loop(dense)
    axis, unity = [], []
    for index in range(dense.size - 1):
        if np.sign(values[index].imag) != np.sign(values[index + 1].imag) and values[index].real < 0:
            root = _bisect(lambda f: _right_half_plane_loop(f).imag, dense[index], dense[index + 1])
            axis.append(abs(20 * np.log10(abs(_right_half_plane_loop(root)))))
        if (abs(values[index]) > 1) != (abs(values[index + 1]) > 1):
            root = _bisect(lambda f: abs(_right_half_plane_loop(f)) - 1, dense[index], dense[index + 1])
            unity.append(180 - abs(np.degrees(np.angle(_right_half_plane_loop(root)))))
    assert len(axis) == 2 and len(unity) == 1
    margins = loop_margins(frequency, loop)
    assert margins.gain_db == pytest.approx(min(axis), abs=0.05)
    assert margins.phase_deg == pytest.approx(unity[0], abs=0.2)
    assert margins.least_return == pytest.approx(np.min(np.abs(1 + loop)))


def _hand_curve(phase_deg):
    frequency = np.array([1, 10, 100, 1e3, 1e4, 1e5])
    magnitude = np.array([100, 10, 0.5, 2, 0.5, 0.01])
    return frequency, magnitude * np.exp(1j * np.radians(phase_deg))


# |T| crosses unity at 10 ** (1 + 1 / 1.30103), 10 ** 2.5 and 10 ** 3.5 Hz
@pytest.mark.parametrize("phase, expected, decade", [
    ([0, -90, -120, -150, -100, -170], 45.0, 2.5),
    ([0, -150, -170, -100, -60, -90], 180 - 150 - 20 / 1.30103, 1 + 1 / 1.30103),
    ([0, -60, -80, -90, -170, -175], 50.0, 3.5),
    ([0, -90, -240, -210, -200, -200], 25.0, 3.5),
])
def test_margins_smallest_of_several_crossings(phase, expected, decade):
    frequency, loop = _hand_curve(phase)
    margins = loop_margins(frequency, loop)
    assert margins.phase_deg == pytest.approx(expected, abs=1e-4)
    assert margins.unity_hz == pytest.approx(10 ** (1 + 1 / 1.30103), rel=1e-5)
    assert margins.phase_hz == pytest.approx(10 ** decade, rel=1e-5)


@pytest.mark.parametrize("magnitude, expected", [
    # -180 degrees is crossed at log |T| of 0.801, -0.667 and -1.5, so 16.02, 13.33 and 30 dB
    ([100, 10, 4, 1, 0.1, 0.01], 20 * 2 / 3),
    # the same crossings at log |T| of 0.1, -1.667 and -2, so 2, 33.3 and 40 dB, the nearest first
    ([100, 1.585, 1, 0.1, 0.01, 0.01], 20 * np.log10(1.585) / 2),
])
def test_margins_gain_margin_is_the_nearest_crossing(magnitude, expected):
    frequency = np.array([1, 10, 100, 1e3, 1e4, 1e5])
    phase = np.array([0, -170, -190, -200, -170, -190])
    loop = np.array(magnitude) * np.exp(1j * np.radians(phase))
    assert loop_margins(frequency, loop).gain_db == pytest.approx(expected, abs=1e-3)


def test_margins_stop_at_the_highest_frequency():
    frequency = np.array([1e3, 1e4, 1e5, 1e7, 1e8, 1e9])
    magnitude = np.array([100, 1, 0.01, 0.001, 0.1, 0.5])
    phase = np.array([0, -90, -170, -190, -170, -190])
    loop = magnitude * np.exp(1j * np.radians(phase))
    # -180 degrees is crossed half way between each pair of samples from 1e5 Hz on, at 50 dB,
    # 40 dB and, above 1e8 Hz, 13.01 dB below unity
    assert loop_margins(frequency, loop).gain_db == pytest.approx(40.0, abs=1e-6)
    assert loop_margins(frequency, loop, highest=1e8).gain_db == pytest.approx(40.0, abs=1e-6)
    assert loop_margins(frequency, loop, highest=1e9).gain_db == pytest.approx(13.0103, abs=1e-4)


@pytest.mark.parametrize("loop", [
    _poles(np.logspace(1, 3, 21), 1000, 1e6),
    _poles(np.logspace(1, 3, 21), 0.5, 100),
    np.where(np.arange(61) == 5, np.nan, _poles(np.logspace(1, 7, 61), 1000, 100, 1e5)),
    np.zeros(61, dtype=complex),
])
def test_margins_reject_bad_loop(loop):
    frequency = np.logspace(1, 7, loop.size)
    with pytest.raises(ValueError):
        loop_margins(frequency, loop)


def test_margins_reject_bad_frequency():
    frequency = np.logspace(1, 7, 61)
    loop = _poles(frequency, 1000, 100, 1e5)
    with pytest.raises(ValueError):
        loop_margins(frequency[::-1], loop)
    with pytest.raises(ValueError):
        loop_margins(frequency[:-1], loop)
    with pytest.raises(ValueError):
        loop_margins(frequency, loop, highest=1)


# integrated noise

ROUGH_GRID = np.array([1.0, 3.0, 30.0, 300.0, 3000.0, 30000.0])


def test_noise_white():
    density = np.full(ROUGH_GRID.size, 100e-9)
    assert noise_uvrms(ROUGH_GRID, density) == pytest.approx(np.sqrt(1e-14 * 9990) * 1e6, rel=1e-9)


def test_noise_ends_interpolated():
    density = np.sqrt(1e-18 * ROUGH_GRID)
    expected = np.sqrt(0.5e-18 * (1e8 - 100)) * 1e6
    assert noise_uvrms(ROUGH_GRID, density) == pytest.approx(expected, rel=1e-9)


def test_noise_flicker_and_white():
    frequency = 10 ** (np.arange(101) / 20)
    density = np.sqrt(50e-9 ** 2 + 1e-6 ** 2 / frequency)
    expected = np.sqrt(50e-9 ** 2 * 9990 + 1e-12 * np.log(1000)) * 1e6
    assert noise_uvrms(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_noise_band_limits_are_used():
    density = np.full(ROUGH_GRID.size, 100e-9)
    assert noise_uvrms(ROUGH_GRID, density, low=100, high=1e3) == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("frequency, density, low, high", [
    (ROUGH_GRID[1:], np.full(5, 1e-7), 1.0, 1e4),
    (ROUGH_GRID[:-1], np.full(5, 1e-7), 10.0, 1e4),
    (ROUGH_GRID, np.array([1e-7, 1e-7, np.nan, 1e-7, 1e-7, 1e-7]), 10.0, 1e4),
    (ROUGH_GRID, np.array([1e-7, 1e-7, -1e-7, 1e-7, 1e-7, 1e-7]), 10.0, 1e4),
    (ROUGH_GRID, np.full(6, 1e-7), 1e4, 10.0),
    (ROUGH_GRID[::-1], np.full(6, 1e-7), 10.0, 1e4),
])
def test_noise_rejects_bad_input(frequency, density, low, high):
    with pytest.raises(ValueError):
        noise_uvrms(frequency, density, low, high)
