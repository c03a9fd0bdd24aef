import math
import tomllib

import numpy as np
import pytest

from anole import chireix, design
from conftest import DESIGN


# PUBLISHED CHECKS OF SECTION 2.2

def test_x_switch_at_b_0_6_is_about_0_08():
    assert chireix.x_switch(0.6) == pytest.approx(0.0826, abs=0.002)


def test_x_switch_is_the_peak_of_the_outphasing_term():
    for b in (0.3, 0.6, 0.866, 1.0):
        x = np.linspace(1e-5, 1.0, 400001)
        found = x[np.argmax(chireix.outphasing_term(x, b))]
        assert found == pytest.approx(chireix.x_switch(b), abs=1e-4)


def test_theta_is_zero_at_the_switch_point_and_equals_phi_at_the_crossings():
    for b in (0.6, 0.8, 0.866):
        assert chireix.input_angle(chireix.x_switch(b), b) == pytest.approx(0.0, abs=1e-12)
        for phi in chireix.crossings(b):
            x = math.sin(phi) ** 2
            assert chireix.input_angle(x, b) == pytest.approx(phi, abs=1e-9)
        assert chireix.input_angle(1.0, b) == pytest.approx(math.atan(2 / b), abs=1e-12)


def test_current_phase_matches_eq_2_11c():
    for x in (0.05, 0.3, 0.5, 0.9, 1.0):
        assert np.angle(chireix.current(x, 0.6)) == pytest.approx(-chireix.input_angle(x, 0.6), abs=1e-12)
        # the current is the voltage times the admittance
        phi = chireix.output_angle(x)
        y1, _ = chireix.admittances(x, 0.6)
        assert chireix.current(x, 0.6) == pytest.approx(np.exp(-1j * phi) * y1, abs=1e-12)


def test_design_table_at_b_0_866():
    points = {point["name"]: point for point in chireix.special_points(0.866, 50.0)}
    assert points["switch"]["x"] == pytest.approx(0.158, abs=0.001)
    assert points["switch"]["backoff_db"] == pytest.approx(8.0, abs=0.05)
    assert points["switch"]["y1"] * 1e3 == pytest.approx(6.32 + 2.73j, abs=0.01)
    assert 1 / points["switch"]["y1"] == pytest.approx(133 - 58j, abs=0.5)
    assert points["crossing_low"]["backoff_db"] == pytest.approx(6.0, abs=0.05)
    assert points["crossing_high"]["backoff_db"] == pytest.approx(1.25, abs=0.01)
    assert 1 / points["peak"]["y1"] == pytest.approx(21.1 - 9.1j, abs=0.05)


def test_design_loads_are_the_trajectory_points():
    # the loader takes the rows' load points from the same formulas, so no load is typed into the cell file
    data = tomllib.loads(DESIGN.read_text())
    assert "loads" not in data
    b, r_load = data["design"]["b_ch_rl"], data["design"]["r_load_ohm"]
    loads = design.load(DESIGN)["loads"]
    y1, y2 = chireix.admittances(1.0, b, r_load)
    assert loads["peak_y1"] == pytest.approx(y1) and loads["peak_y2"] == pytest.approx(y2)
    backoff, _ = chireix.admittances(chireix.crossing_x(b)[0], b, r_load)
    assert loads["backoff"] == pytest.approx(backoff)


# CLOSED FORM AGAINST THE NODAL SOLVE

@pytest.mark.parametrize("b", [0.3, 0.6, 0.8, 1.0])
@pytest.mark.parametrize("x", [0.0, 0.02, 0.1, 0.25, 0.5, 0.75, 0.97, 1.0])
def test_admittances_closed_form_against_nodal_solve(x, b):
    closed = chireix.admittances(x, b, 50.0)
    nodal = chireix.admittances_nodal(x, b, 50.0)
    assert nodal[0] == pytest.approx(closed[0], abs=1e-12)
    assert nodal[1] == pytest.approx(closed[1], abs=1e-12)


def test_balun_matrix_has_the_compensation_on_the_right_ports():
    matrix = chireix.balun_matrix(0.8, 50.0)
    assert matrix[0, 0] == pytest.approx(1 / 50 + 0.016j)
    assert matrix[1, 1] == pytest.approx(1 / 50 - 0.016j)
    assert matrix[0, 1] == pytest.approx(-1 / 50)


# POWER FACTOR AND EFFICIENCY

def test_power_factor_is_re_over_magnitude_and_one_at_the_crossings():
    for x in (0.1, 0.4, 0.9):
        y1, _ = chireix.admittances(x, 0.6)
        assert chireix.power_factor(x, 0.6) == pytest.approx(y1.real / abs(y1), abs=1e-12)
    for x in chireix.crossing_x(0.6):
        assert chireix.power_factor(x, 0.6) == pytest.approx(1.0, abs=1e-12)


def test_crossings_are_ordered_and_sum_to_90_degrees():
    for b in (0.2, 0.6, 1.0):
        low, high = chireix.crossings(b)
        assert low <= high
        assert low + high == pytest.approx(math.pi / 2)
        assert math.sin(2 * low) == pytest.approx(b)


@pytest.mark.parametrize("power", [0.9, 0.3, 0.0826, 0.05, 0.01])
def test_optimal_control_is_the_best_choice_of_x(power):
    # above x_switch the best x is the power itself, below it x stays at x_switch; both sides are checked
    b = 0.6
    x = np.linspace(power, 1.0, 200001)
    best = np.sqrt(power * chireix.outphasing_term(x, b)).max()
    assert chireix.efficiency_optimal(power, b) == pytest.approx(best, rel=1e-6)


def test_optimal_control_below_and_above_the_switch_point():
    b = 0.6
    switch = chireix.x_switch(b)
    x_above, voltage_above = chireix.optimal_control(0.5, b)
    assert (x_above, voltage_above) == (0.5, 1.0)
    x_below, voltage_below = chireix.optimal_control(switch / 4, b)
    assert x_below == switch
    assert voltage_below == pytest.approx(0.5)
    assert chireix.efficiency_optimal(switch / 4, b) == pytest.approx(0.5 * chireix.efficiency_norm(switch, b))
    assert chireix.efficiency_optimal(0.5, b) == pytest.approx(chireix.efficiency_standard(0.5, b))


# BAD INPUTS

@pytest.mark.parametrize("call, message", [
    (lambda: chireix.admittances(0.5, 0.0), "b = 0.0 out of range, must be in (0, 1]"),
    (lambda: chireix.admittances(0.5, 1.0001), "b = 1.0001 out of range"),
    (lambda: chireix.x_switch(-0.5), "b = -0.5 out of range"),
    (lambda: chireix.x_switch(float("nan")), "b is NaN, must be in (0, 1]"),
    (lambda: chireix.admittances(-0.01, 0.6), "x = -0.01 out of range, must be in [0, 1]"),
    (lambda: chireix.power_factor(1.0001, 0.6), "x = 1.0001 out of range"),
    (lambda: chireix.input_angle(float("nan"), 0.6), "x is NaN, must be in [0, 1]"),
    (lambda: chireix.admittances(0.5, 0.6, 0.0), "r_load = 0.0 out of range, must be in (0, 1000]"),
    (lambda: chireix.admittances(0.5, 0.6, -50.0), "r_load = -50.0 out of range"),
    (lambda: chireix.admittances(0.5, 0.6, 1000.001), "r_load = 1000.001 out of range, must be in (0, 1000]"),
    (lambda: chireix.admittances(0.5, 0.6, 1e9), "r_load = 1000000000.0 out of range, must be in (0, 1000]"),
    (lambda: chireix.admittances(0.5, 0.6, float("inf")), "r_load = inf out of range"),
    (lambda: chireix.admittances(0.5, 0.6, float("nan")), "r_load is NaN, must be in (0, 1000]"),
    (lambda: chireix.efficiency_optimal(0.0, 0.6), "power = 0.0 out of range, must be in (0, 1]"),
    (lambda: chireix.efficiency_optimal(1.01, 0.6), "power = 1.01 out of range"),
    (lambda: chireix.efficiency_standard(float("nan"), 0.6), "power is NaN, must be in (0, 1]"),
    (lambda: chireix.check_real("theta", float("nan"), 0.0, math.pi, low_open=True),
     "theta is NaN, must be in (0, 3.14159]"),
    (lambda: chireix.check_real("qt", float("nan"), 1.0), "qt is NaN, must be at least 1"),
    (lambda: chireix.admittances(np.array([0.5, 1.2]), 0.6), "out of range, must be in [0, 1]"),
])
def test_bad_inputs_name_the_input_and_its_range(call, message):
    with pytest.raises(ValueError) as error:
        call()
    assert message in str(error.value)


def test_ranges_are_those_of_the_design_file(monkeypatch):
    monkeypatch.setattr(design, "R_LOAD_RANGE_OHM", (0.0, 500.0))
    monkeypatch.setattr(design, "B_CH_RL_RANGE", (0.0, 0.9))
    with pytest.raises(ValueError, match=r"r_load = 600.0 out of range, must be in \(0, 500\]"):
        chireix.check_r_load(600.0)
    with pytest.raises(ValueError, match=r"b = 0.95 out of range, must be in \(0, 0.9\]"):
        chireix.check_b(0.95)


@pytest.mark.parametrize("r_load", [1000.0, 1e-3, 1.0])
def test_r_load_just_inside_its_range_is_taken(r_load):
    assert chireix.check_r_load(r_load) == r_load
    assert chireix.admittances(1.0, 0.6, r_load)[0] == pytest.approx(2 / r_load * (1 + 0.3j))


def test_r_load_just_past_its_range_is_refused():
    past = math.nextafter(1000.0, math.inf)
    with pytest.raises(ValueError, match=r"must be in \(0, 1000\]"):
        chireix.check_r_load(past)


def test_b_at_its_upper_bound_is_taken_and_just_past_it_refused():
    assert chireix.x_switch(1.0) == pytest.approx(0.2)
    with pytest.raises(ValueError, match=r"must be in \(0, 1\]"):
        chireix.x_switch(math.nextafter(1.0, 2.0))

