import math

import pytest

from anole import chireix, silc

QT = 1.25   # B_CH R_L = 0.8, the examples of section 4.2.3


# PUBLISHED CHECKS OF SECTION 4.2

def test_lmr_of_the_low_impedance_end_point_is_4_1():
    assert silc.lmr(QT, "low") == pytest.approx(4.1, abs=0.01)
    assert silc.db(silc.lmr(QT, "low")) == pytest.approx(6.1, abs=0.05)


def test_am_am_of_the_low_impedance_end_point_is_about_minus_1_db():
    assert silc.db(silc.am_am(QT, "low")) == pytest.approx(-0.97, abs=0.05)


def test_lmr_of_the_high_impedance_end_point_is_0_11_db():
    assert silc.db(silc.lmr(QT, "high")) == pytest.approx(0.11, abs=0.01)


def test_am_am_and_am_pm_of_the_examples():
    assert silc.db(silc.am_am(QT, "high")) == pytest.approx(5.0, abs=0.1)
    assert math.degrees(silc.am_pm(QT, "high")) == pytest.approx(26.6, abs=0.05)
    assert math.degrees(silc.am_pm(QT, "low")) == pytest.approx(63.4, abs=0.05)
    assert math.degrees(silc.end_angle(QT, "low")) == pytest.approx(126.9, abs=0.05)


# EQ. 4.1 AND 4.2 (DR-11)

@pytest.mark.parametrize("qt", [1.0, 1.16, 1.25, 1.66, 3.0])
def test_z_a_against_eq_4_1(qt):
    y_a = silc.y_a_parallel(qt, 50.0)
    assert 1 / silc.z_a(qt, 50.0) == pytest.approx(y_a, rel=1e-12)
    assert y_a.real / abs(y_a) == pytest.approx(silc.power_factor_a(qt), rel=1e-12)
    assert silc.z_a_nodal(qt, 50.0) == pytest.approx(silc.z_a(qt, 50.0), rel=1e-12)


@pytest.mark.parametrize("qt", [1.0, 1.16, 1.25, 1.66, 3.0])
@pytest.mark.parametrize("end", silc.ENDS)
def test_ratio_form_of_am_am_against_closed_form(qt, end):
    assert silc.am_am_ratio(qt, end, 50.0) == pytest.approx(silc.am_am(qt, end), rel=1e-12)


def test_misprinted_z_a_would_fail_the_ratio_check():
    printed = 50.0 * complex(QT ** 2, -QT ** 2)
    ratio = 2 / silc.power_factor_a(QT) * abs(silc.z_b(QT, "low", 50.0)) / abs(printed)
    assert silc.db(ratio) == pytest.approx(-1.40, abs=0.01)
    assert abs(silc.db(ratio) - silc.db(silc.am_am(QT, "low"))) > 0.4


# END POINTS

@pytest.mark.parametrize("qt", [1.0, 1.25, 2.0, 1e6])
def test_end_points_are_the_resistive_crossings(qt):
    x_low, x_high = chireix.crossing_x(1 / qt)
    y_at_low_x, _ = chireix.admittances(x_low, 1 / qt, 50.0)
    y_at_high_x, _ = chireix.admittances(x_high, 1 / qt, 50.0)
    # the high-impedance end point is the crossing at the lower x
    assert silc.z_b(qt, "high", 50.0) == pytest.approx(1 / y_at_low_x.real, rel=1e-9)
    assert silc.z_b(qt, "low", 50.0) == pytest.approx(1 / y_at_high_x.real, rel=1e-9)
    for end in silc.ENDS:
        assert silc.z_b_of_angle(silc.end_angle(qt, end), qt, 50.0) == pytest.approx(silc.z_b(qt, end, 50.0), rel=1e-9)


def test_current_angle_form_agrees_at_the_end_points_and_at_90_degrees():
    for end in silc.ENDS:
        assert silc.z_b_of_current_angle(silc.end_angle(QT, end), QT, 50.0) == pytest.approx(
            silc.z_b(QT, end, 50.0), rel=1e-9)
    # tan 45 + cot phi = 2.5 gives sin^2 phi = 1 / (1 + 1.5^2)
    x = 1 / (1 + 1.5 ** 2)
    y1, _ = chireix.admittances(x, 0.8, 50.0)
    assert silc.z_b_of_current_angle(math.pi / 2, QT, 50.0) == pytest.approx(1 / y1, rel=1e-12)
    assert silc.z_b_of_current_angle(math.pi / 2, QT, 50.0) == pytest.approx(78.125 + 15.625j, rel=1e-9)


def test_end_selection_in_both_orders():
    for qt in (1.1, 1.25, 2.0):
        assert silc.z_b(qt, "low") < silc.z_b(qt, "high")
        assert silc.lmr(qt, "low") > silc.lmr(qt, "high")
        assert silc.am_am(qt, "low") < silc.am_am(qt, "high")
        assert silc.am_pm(qt, "low") > silc.am_pm(qt, "high")


@pytest.mark.parametrize("qt", [1.1, 1.25, 2.0, 1e6])
@pytest.mark.parametrize("end", silc.ENDS)
def test_general_forms_reduce_to_the_end_point_forms(qt, end):
    z_a, z_b = silc.z_a(qt, 50.0), silc.z_b(qt, end, 50.0)
    assert silc.lmr_general(z_a, z_b) == pytest.approx(silc.lmr(qt, end), rel=1e-12)
    assert silc.am_am_general(z_a, z_b) == pytest.approx(silc.am_am(qt, end), rel=1e-12)


# BAD INPUTS

@pytest.mark.parametrize("call, message", [
    (lambda: silc.z_a(0.99), "qt = 0.99 out of range, must be at least 1"),
    (lambda: silc.power_factor_a(float("nan")), "qt is NaN, must be at least 1"),
    (lambda: silc.lmr(float("inf"), "low"), "qt = inf out of range"),
    (lambda: silc.am_am(True, "low"), "is not a number"),
    (lambda: silc.z_b(1.25, "middle"), "end = 'middle' is not one of low, high"),
    (lambda: silc.z_a(1.25, -50.0), "r_load = -50.0 out of range"),
    (lambda: silc.z_b(1.25, "low", 1000.5), "r_load = 1000.5 out of range, must be in (0, 1000]"),
    (lambda: silc.z_b_of_angle(0.0, 1.25), "theta = 0.0 out of range, must be in (0, 3.14159]"),
    (lambda: silc.z_b_of_angle(3.2, 1.25), "theta = 3.2 out of range"),
    (lambda: silc.z_b_of_angle(float("nan"), 1.25), "theta is NaN, must be in (0, 3.14159]"),
    (lambda: silc.qt_of(1.2), "b = 1.2 out of range, must be in (0, 1]"),
    (lambda: silc.z_b_of_current_angle(2.5, 1.25), "theta = 2.5 out of range, must be in (0, 2.38"),
    (lambda: silc.z_b_of_current_angle(-0.1, 1.25), "theta = -0.1 out of range"),
])
def test_bad_inputs_name_the_input_and_its_range(call, message):
    with pytest.raises(ValueError) as error:
        call()
    assert message in str(error.value)
