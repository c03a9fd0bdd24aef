import dataclasses
import math

import numpy as np
import pytest

from anole import silc, vccs

DEVICE = vccs.Device()


# EQ. 4.12

def test_current_of_eq_4_12():
    device = vccs.Device(gm=0.1, vth=0.5, alpha=2.5)
    assert device.current(0.5, 5.0) == 0.0
    assert device.current(0.4, 5.0) == 0.0
    assert device.current(3.0, 0.0) == 0.0
    assert device.current(3.0, -1.0) == 0.0
    assert device.current(3.0, 2.5) == pytest.approx(0.1 * 2.5 * 0.5)
    assert device.current(10.0, 1e6) == pytest.approx(0.95, rel=1e-5)


def test_slope_against_a_finite_difference():
    for v_in, v_out in ((0.9, 0.02), (1.2, 0.3), (0.7, 2.5)):
        step = 1e-7
        numeric = (DEVICE.current(v_in, v_out + step) - DEVICE.current(v_in, v_out - step)) / (2 * step)
        assert DEVICE.slope(v_in, v_out) == pytest.approx(numeric, rel=1e-5)


# SOLVER AGAINST HAND VALUES

def test_class_b_at_full_swing_gives_pi_over_4():
    device = vccs.Device(gm=0.1, vth=0.5, alpha=1e-4)
    vcc, r_load = 2.5, 50.0
    cell = vccs.Cell(device, vcc, bias=0.5, amplitude=2 * vcc / (device.gm * r_load))
    result = vccs.solve(cell, r_load)
    assert result.efficiency == pytest.approx(math.pi / 4, rel=0.005)
    assert result.p_out == pytest.approx(vcc ** 2 / (2 * r_load), rel=0.005)
    assert result.i_dc == pytest.approx(device.gm * cell.amplitude / math.pi, rel=0.005)


@pytest.mark.parametrize("load", [50.0, 30 - 20j, 80 + 40j])
def test_small_signal_class_a_with_the_knee_conductance(load):
    # linear for a small drive: I1 = gm A K(VCC) + g_out V, with K the knee factor at rest
    bias, amplitude, vcc = 0.9, 1e-3, 2.5
    cell = vccs.Cell(DEVICE, vcc, bias, amplitude)
    knee = math.atan(vcc / DEVICE.alpha) / (math.pi / 2)
    g_out = float(DEVICE.slope(bias, vcc))
    expected = -load * DEVICE.gm * amplitude * knee / (1 + load * g_out)
    result = vccs.solve(cell, load)
    assert result.voltage == pytest.approx(expected, rel=1e-4)
    assert result.load == pytest.approx(load, rel=1e-6)


def test_output_phase_has_the_sense_of_the_load():
    bias, vcc = 0.9, 2.5
    cell = vccs.Cell(DEVICE, vcc, bias, 0.01)
    g_out = float(DEVICE.slope(bias, vcc))
    for load, sense in ((50.0, 180.0), (50 + 50j, 225.0), (50 - 50j, 135.0)):
        phase = vccs.solve(cell, load).phase_deg % 360
        assert phase == pytest.approx(sense, abs=1.0)
        assert phase == pytest.approx(180 + math.degrees(np.angle(load / (1 + load * g_out))), abs=0.005)


def test_drive_phase_turns_the_collector_voltage():
    cell = vccs.Cell(DEVICE, 2.5, 0.55, 0.8)
    turned = vccs.solve(dataclasses.replace(cell, phase=math.pi / 3), 30 - 20j)
    plain = vccs.solve(cell, 30 - 20j)
    # 256 samples a period place the clipping edges slightly differently once the drive is turned
    assert turned.voltage == pytest.approx(plain.voltage * np.exp(1j * math.pi / 3), rel=1e-4)
    assert turned.gm == pytest.approx(plain.gm, rel=1e-4)


# PAIR AGAINST THE CLOSED FORMS AT B_CH R_L = 0.8

@pytest.fixture(scope="module", params=silc.ENDS)
def end_run(request):
    example = vccs.Example(b=0.8)
    pair = example.pair(request.param)
    end = vccs.equal_swing(pair)
    start = vccs.pair_point(pair, 0.01 * end.amplitude)
    return request.param, pair, start, end


def test_pair_starts_on_z_a_with_the_auxiliary_cell_off(end_run):
    _, pair, start, _ = end_run
    assert start.aux.i_dc == 0.0
    assert start.main.load == pytest.approx(silc.z_a(1.25, pair.r_load), rel=1e-9)


def test_pair_ends_on_z_b(end_run):
    end_name, pair, _, end = end_run
    assert end.main.load == pytest.approx(silc.z_b(1.25, end_name, pair.r_load), rel=1e-3)
    assert end.aux.load == pytest.approx(silc.z_b(1.25, end_name, pair.r_load), rel=1e-3)


def test_pair_lmr_and_am_am_against_the_closed_forms(end_run):
    # Both cells see a resistive load at the end point, so the knee clips symmetric waveforms there and adds no
    # phase; the auxiliary cell is off at the start. The knee therefore moves neither ratio, and 0.01 dB covers
    # the Newton residual and the halving of the drive bracket.
    end_name, _, start, end = end_run
    lmr = silc.lmr_general(start.main.load, end.main.load)
    assert silc.db(lmr) == pytest.approx(silc.db(silc.lmr(1.25, end_name)), abs=0.01)
    assert silc.db(end.gain_sys / start.gain_sys) == pytest.approx(silc.db(silc.am_am(1.25, end_name)), abs=0.01)


def test_pair_am_pm_against_eq_4_6(end_run):
    # The knee's output conductance at rest, gm (bias - vth) (2/pi) alpha / (alpha^2 + VCC^2) = 25 uS, sits
    # beside the 10 mS of Y_A, which is reactive, and turns the main current by 0.09 degrees at the start.
    end_name, _, start, end = end_run
    turned = math.degrees(np.angle(end.v_load / start.v_load))
    assert turned == pytest.approx(math.degrees(silc.am_pm(1.25, end_name)), abs=0.2)


def test_am_pm_error_shrinks_with_a_sharper_knee():
    errors = []
    for alpha in (0.05, 0.005):
        example = vccs.Example(b=0.8, device=vccs.Device(alpha=alpha))
        pair = example.pair("low")
        end = vccs.equal_swing(pair)
        start = vccs.pair_point(pair, 0.01 * end.amplitude)
        errors.append(abs(math.degrees(np.angle(end.v_load / start.v_load) - silc.am_pm(1.25, "low"))))
    assert errors[1] < errors[0] / 5


def test_intermediate_design_follows_its_current_angle():
    # At 90 degrees the end loads are reactive and the main cell, clipped at 0 V, lags its drive, so the
    # currents end up more than 90 degrees apart; Eq. 2.11c with that angle gives the load it sees.
    pair = dataclasses.replace(vccs.Example(b=0.8).pair("low"), theta=math.pi / 2)
    end = vccs.equal_swing(pair)
    angle = float(np.angle(end.aux.current / end.main.current))
    assert math.degrees(angle) > 92.0
    assert end.main.load == pytest.approx(silc.z_b_of_current_angle(angle, 1.25, pair.r_load), rel=1e-3)
    assert end.aux.load == pytest.approx(end.main.load.conjugate(), rel=1e-6)

    # the lag comes from clipping at 0 V, so a knee 25 times sharper keeps it
    lag = math.degrees(np.angle(end.main.current))
    sharp = dataclasses.replace(pair, main=dataclasses.replace(pair.main, device=vccs.Device(alpha=0.002)),
                                aux=dataclasses.replace(pair.aux, device=vccs.Device(alpha=0.002)))
    assert lag < -5.0
    assert math.degrees(np.angle(vccs.equal_swing(sharp).main.current)) == pytest.approx(lag, abs=0.2)


def test_combiner_is_lossless(end_run):
    _, _, start, end = end_run
    for point in (start, end):
        assert point.p_out == pytest.approx(point.main.p_out + point.aux.p_out, rel=1e-9)


def test_backoff_point_is_lmr_plus_3_db_plus_the_swing_gained_in_the_knee(end_run):
    # The output power at the auxiliary turn-on, against the end point, is LMR times 2 times the square of
    # the main swing ratio; the last factor is what the knee and the class-AB main cell add to Eq. 4.4.
    end_name, pair, _, end = end_run
    sweep = vccs.pair_sweep(pair, np.geomspace(0.01 * end.amplitude, end.amplitude, 120))
    on = sweep[vccs.aux_turn_on(sweep)]
    swing = 20 * math.log10(abs(end.main.voltage) / abs(on.main.voltage))
    backoff = 10 * math.log10(end.p_out / on.p_out)
    expected = silc.db(silc.lmr_general(on.main.load, end.main.load)) + 10 * math.log10(2) + swing
    assert backoff == pytest.approx(expected, abs=0.01)
    assert on.main.load == pytest.approx(silc.z_a(1.25, pair.r_load), rel=1e-9)


# FAILURES THAT MUST BE REPORTED

def test_equal_supplies_never_reach_equal_swings():
    example = vccs.Example(b=0.8, vcc_aux=2.5)
    with pytest.raises(vccs.SolverError, match="does not reach the main swing"):
        vccs.equal_swing(example.pair("low"))


def test_newton_without_steps_fails_loudly(monkeypatch):
    monkeypatch.setattr(vccs, "NEWTON_STEPS", 0)
    with pytest.raises(vccs.SolverError, match="did not converge"):
        vccs.solve(vccs.Cell(DEVICE, 2.5, 0.55, 0.8), 50.0)


def test_aux_turn_on_needs_both_states():
    example = vccs.Example(b=0.8)
    pair = example.pair("low")
    off = vccs.pair_sweep(pair, [0.01, 0.02])
    with pytest.raises(vccs.SolverError, match="never conducts"):
        vccs.aux_turn_on(off)
    on = vccs.pair_sweep(pair, [1.5, 2.0])
    with pytest.raises(vccs.SolverError, match="conducts at every drive"):
        vccs.aux_turn_on(on)


# BAD INPUTS

@pytest.mark.parametrize("call, message", [
    (lambda: vccs.solve(vccs.Cell(DEVICE, 2.5, 0.55, 0.8), -1 + 5j), "negative real part"),
    (lambda: vccs.solve(vccs.Cell(DEVICE, 2.5, 0.55, 0.8), complex(float("nan"), 0)), "load is NaN"),
    (lambda: vccs.solve(vccs.Cell(DEVICE, 2.5, 0.55, 0.8), "50"), "is not a number"),
    (lambda: vccs.solve(vccs.Cell(DEVICE, 2.5, 0.55, 0.8), complex(float("inf"), 0)), "must be finite"),
    (lambda: vccs.Device(gm=0.0), "gm = 0.0 out of range, must be above 0"),
    (lambda: vccs.Device(alpha=-0.1), "alpha = -0.1 out of range"),
    (lambda: vccs.Device(vth=float("nan")), "vth is NaN"),
    (lambda: vccs.Cell(DEVICE, 0.0, 0.55, 0.8), "vcc = 0.0 out of range"),
    (lambda: vccs.Cell(DEVICE, 2.5, 0.55, -0.8), "amplitude = -0.8 out of range, must be at least 0"),
    (lambda: vccs.Cell(DEVICE, 2.5, float("inf"), 0.8), "bias = inf out of range, must be finite"),
    (lambda: vccs.Pair(1.2, 50.0, 1.0, vccs.Cell(DEVICE, 2.5, 0.55, 0), vccs.Cell(DEVICE, 3, 0.05, 0)), "b = 1.2"),
    (lambda: vccs.equal_swing(vccs.Example().pair("low"), 0.0, 1.0), "low = 0.0 out of range"),
])
def test_bad_inputs_name_the_input_and_its_range(call, message):
    with pytest.raises(ValueError) as error:
        call()
    assert message in str(error.value)


@pytest.mark.parametrize("port", [0, 1])
def test_active_network_is_refused_at_either_port(port):
    cells = [vccs.Cell(DEVICE, 2.5, 0.55, 0.1), vccs.Cell(DEVICE, 2.5, 0.55, 0.1)]
    network = np.diag([50.0, 50.0]).astype(complex)
    network[port, port] = -5.0
    with pytest.raises(ValueError, match="negative real part"):
        vccs.solve_network(cells, network)
    network[port, port] = 5.0
    vccs.solve_network(cells, network)


def test_network_of_the_wrong_shape_is_refused():
    with pytest.raises(ValueError, match="must be 2 by 2"):
        vccs.solve_network([vccs.Cell(DEVICE, 2.5, 0.55, 0.1)] * 2, [[50.0]])
