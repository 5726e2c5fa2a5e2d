import math

import numpy as np
import pytest

from pigvolt.model import (EDGE, first_rise, fit_temperature, largest_difference, output_resistance, ptat_line,
                           start_threshold, supply_sensitivity, time_constant)

TEMPERATURES = np.array([-40, -25, -10, 5, 20, 27, 35, 50, 65, 85], dtype=float)


def cubic_step(supply, threshold, width):
    x = np.clip((supply - threshold) / width, -1, 1)
    return 0.5 + 0.75 * x - 0.25 * x ** 3


# temperature

def test_quadratic_about_27_c_is_recovered():
    vref = 1.2 + 12e-6 * (TEMPERATURES - 27) - 45e-9 * (TEMPERATURES - 27) ** 2
    value, slope, curvature = fit_temperature(TEMPERATURES, vref)
    assert value == pytest.approx(1.2, abs=1e-9)
    assert slope == pytest.approx(12e-6, rel=1e-6)
    assert curvature == pytest.approx(-45e-9, rel=1e-6)


def test_slope_sign_follows_the_curve():
    _, rising, _ = fit_temperature(TEMPERATURES, 1.2 + 20e-6 * TEMPERATURES)
    _, falling, _ = fit_temperature(TEMPERATURES, 1.2 - 20e-6 * TEMPERATURES)
    assert rising == pytest.approx(20e-6, rel=1e-6)
    assert falling == pytest.approx(-20e-6, rel=1e-6)


@pytest.mark.parametrize("temperatures, vref", [
    ([-40, 85], [1.2, 1.2]),
    ([27, 27, 27], [1.2, 1.2, 1.2]),
    ([-40, 27, 85], [1.2, float("nan"), 1.2]),
    ([-40, 27, 85], [1.2, 1.2]),
])
def test_temperature_fit_refuses_bad_input(temperatures, vref):
    with pytest.raises(ValueError):
        fit_temperature(temperatures, vref)


def test_ptat_line_gives_drop_and_slope():
    drop = 0.42 * (1 + 3500e-6 * (TEMPERATURES - 27))
    value, slope = ptat_line(TEMPERATURES, drop)
    assert value == pytest.approx(0.42, rel=1e-9)
    assert slope / value == pytest.approx(3500e-6, rel=1e-6)


@pytest.mark.parametrize("temperatures, drop", [
    ([27, 27], [0.4, 0.4]),
    ([-40, 85], [-0.1, -0.2]),
    ([-40], [0.4]),
])
def test_ptat_line_refuses_bad_input(temperatures, drop):
    with pytest.raises(ValueError):
        ptat_line(temperatures, drop)


# supply and load

def test_supply_sensitivity_in_both_orders():
    assert supply_sensitivity([2.2, 3.6], [1.2003, 1.2000]) == pytest.approx(-0.3e-3 / 1.4, rel=1e-6)
    assert supply_sensitivity([3.6, 2.2], [1.2000, 1.2003]) == pytest.approx(-0.3e-3 / 1.4, rel=1e-6)


def test_supply_sensitivity_needs_two_supplies():
    with pytest.raises(ValueError):
        supply_sensitivity([3.3, 3.3], [1.2, 1.2001])


def test_output_resistance_from_a_resistor_load():
    # 200 ohm behind 1.2 V, loaded by 1.2 Mohm
    loaded = 1.2 * 1.2e6 / (1.2e6 + 200)
    assert output_resistance(1.2, loaded, 1.2e6) == pytest.approx(200, rel=1e-9)


@pytest.mark.parametrize("unloaded, loaded, load", [(1.2, 1.2001, 1.2e6), (1.2, 1.1999, 0), (1.2, float("nan"), 1e6)])
def test_output_resistance_refuses_bad_input(unloaded, loaded, load):
    with pytest.raises(ValueError):
        output_resistance(unloaded, loaded, load)


# start-up

def test_first_rise_interpolates():
    assert first_rise([0, 1, 2, 3], [0, 0.5, 1.5, 3], 1.0) == pytest.approx(1.5)


@pytest.mark.parametrize("values", [[0, 0.2, 0.4, 0.6], [2, 2, 2, 2]])
def test_first_rise_refuses_a_level_never_crossed(values):
    with pytest.raises(ValueError):
        first_rise([0, 1, 2, 3], values, 1.0)


def test_threshold_and_width_of_the_cubic_step():
    supply = np.linspace(0, 3.3, 3301)
    vref = 1.2 * cubic_step(supply, 1.4, 0.25)
    threshold, width = start_threshold(supply, vref, 1.2)
    assert threshold == pytest.approx(1.4, abs=2e-4)
    assert width == pytest.approx(0.25, abs=2e-4)


def test_threshold_refuses_a_reference_that_never_starts():
    supply = np.linspace(0, 3.3, 101)
    with pytest.raises(ValueError):
        start_threshold(supply, 0.05 * supply, 1.2)


def test_edge_is_the_90_percent_point_of_the_step():
    assert cubic_step(np.array([1 + EDGE]), 1, 1)[0] == pytest.approx(0.9, abs=1e-12)


def test_time_constant_of_a_first_order_rise():
    time = np.linspace(0, 200e-6, 200001)
    supply = np.minimum(time / 1e-6, 1) * 3.3
    start = 1.4 / 3.3 * 1e-6
    vref = np.where(time > start, 1.2 * (1 - np.exp(-(time - start) / 8e-6)), 0)
    assert time_constant(time, supply, vref, 1.4, vref[-1]) == pytest.approx(8e-6, rel=1e-3)


def test_time_constant_refuses_a_reference_already_settled():
    time = np.linspace(0, 100e-6, 1001)
    supply = np.minimum(time / 1e-6, 1) * 3.3
    with pytest.raises(ValueError):
        time_constant(time, supply, np.full_like(time, 1.2), 1.4, 1.2)


# agreement

def test_largest_difference_in_both_orders():
    circuit = {(0, 3.3, -40): 1.30, (31, 3.3, -40): 1.10}
    assert largest_difference({(0, 3.3, -40): 1.302, (31, 3.3, -40): 1.099}, circuit) == \
        (pytest.approx(0.002), (0, 3.3, -40))
    assert largest_difference({(0, 3.3, -40): 1.301, (31, 3.3, -40): 1.103}, circuit) == \
        (pytest.approx(0.003), (31, 3.3, -40))


@pytest.mark.parametrize("model", [{}, {(0, 3.3, -40): 1.3}, {(0, 3.3, -40): math.nan, (31, 3.3, -40): 1.1}])
def test_largest_difference_refuses_missing_or_garbled_points(model):
    with pytest.raises(ValueError):
        largest_difference(model, {(0, 3.3, -40): 1.30, (31, 3.3, -40): 1.10})
