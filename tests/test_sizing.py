import pytest

from anole import sizing
from conftest import ROOT

LIMITS = sizing.limits_of(ROOT / "signoff" / "pa_unit.limits.toml")


def point(**changes):
    entry = {"gain_worst_sample_db": 14.5, "op1db_slow_hot_dbm": 16.0, "eta_peak_slow_hot_pct": 41.0,
             "bias_power_uw": 90.0, "bias_power_quiet_uw": 95.0, "vcb_fast_cold_v": 3.7}
    entry.update(changes)
    return entry


def test_the_limits_are_the_specifications():
    assert LIMITS == {"gain": 14.0, "compression_point": 15.0, "peak_efficiency": 40.0, "bias_power": 100.0,
                      "collector_base_breakdown": 3.8}


def test_margins_against_a_calculation():
    # gain (14.5 - 14) / 14, efficiency (41 - 40) / 40, V_CB (3.8 - 3.7) / 3.8
    found = sizing.margins(point(), LIMITS)
    assert found["gain_worst_sample_db"] == pytest.approx(0.5 / 14)
    assert found["eta_peak_slow_hot_pct"] == pytest.approx(1 / 40)
    assert found["vcb_fast_cold_v"] == pytest.approx(0.1 / 3.8)
    assert found["bias_power_uw"] == pytest.approx(0.1)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_point_with_the_larger_least_margin_wins_in_both_orders(order):
    points = {"a": point(gain_worst_sample_db=14.2), "b": point(gain_worst_sample_db=14.4)}
    table = {name: points[name] for name in order}
    name, _, binding = sizing.choose(table, LIMITS)
    # b lifts its gain margin (0.4 / 14) above its efficiency margin (1 / 40), which then binds
    assert name == "b" and binding == "eta_peak_slow_hot_pct"


def test_a_point_that_meets_more_rows_wins_over_a_larger_least_margin():
    table = {"short": point(gain_worst_sample_db=13.99, eta_peak_slow_hot_pct=48.0),
             "meets": point(eta_peak_slow_hot_pct=40.01)}
    assert sizing.choose(table, LIMITS)[0] == "meets"


@pytest.mark.parametrize("volts, met", [(3.7999, True), (3.8, False), (3.8001, False)])
def test_v_cb_must_stay_under_its_limit(volts, met):
    found = sizing.margins(point(vcb_fast_cold_v=volts), LIMITS)
    assert ("vcb_fast_cold_v" in sizing.held(found)) is met


@pytest.mark.parametrize("gain, met", [(13.999, False), (14.0, True), (14.001, True)])
def test_gain_holds_at_its_limit(gain, met):
    found = sizing.margins(point(gain_worst_sample_db=gain), LIMITS)
    assert ("gain_worst_sample_db" in sizing.held(found)) is met


def test_when_no_point_meets_every_row_the_binding_row_is_named():
    table = {"a": point(gain_worst_sample_db=9.9), "b": point(gain_worst_sample_db=10.4, bias_power_uw=104.0)}
    name, found, binding = sizing.choose(table, LIMITS)
    assert name == "a" and binding == "gain_worst_sample_db"
    assert found[binding] == pytest.approx((9.9 - 14) / 14)


def test_points_that_did_not_run_are_left_out_and_an_empty_map_fails():
    table = {"a": {"error": "timestep too small"}, "b": point()}
    assert sizing.choose(table, LIMITS)[0] == "b"
    with pytest.raises(sizing.RuleError, match="no point that ran"):
        sizing.choose({"a": {"error": "x"}}, LIMITS)


@pytest.mark.parametrize("value", [None, "high", float("nan"), True])
def test_a_missing_or_garbled_figure_fails(value):
    entry = point()
    if value is None:
        del entry["eta_peak_slow_hot_pct"]
    else:
        entry["eta_peak_slow_hot_pct"] = value
    with pytest.raises(sizing.RuleError, match="eta_peak_slow_hot_pct is missing or not a number"):
        sizing.choose({"a": entry}, LIMITS)


def test_a_limits_file_without_a_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nmin = 14\n')
    with pytest.raises(sizing.RuleError, match="no min of spec row compression_point"):
        sizing.limits_of(path)


def mapped(emitters, current, cascode, **changes):
    return {**point(**changes), "emitters": emitters, "current_ma": current, "cascode_v": cascode}


def test_a_temperature_law_takes_efficiency_hot_and_v_cb_cold():
    table = {"low": mapped(64, 11.0, 1.4, eta_peak_slow_hot_pct=36.9, vcb_fast_cold_v=3.70, bias_power_uw=87.0),
             "high": mapped(64, 11.0, 1.5, eta_peak_slow_hot_pct=41.1, vcb_fast_cold_v=3.85, bias_power_uw=95.0),
             "other": mapped(72, 11.0, 1.5)}
    found = sizing.candidates(table)
    law = found["e64-i11-v1.4to1.5"]
    assert law["law"] == {"kind": "temperature", "cold_v": 1.4, "hot_v": 1.5}
    assert (law["eta_peak_slow_hot_pct"], law["vcb_fast_cold_v"], law["bias_power_uw"]) == (41.1, 3.70, 95.0)
    assert found["low"]["law"] == {"kind": "fixed", "vb2_v": 1.4}
    # no pair across emitter counts
    assert not any("e72" in name and "to" in name for name in found)
    name, _, _ = sizing.choose(found, LIMITS)
    assert name == "e64-i11-v1.4to1.5"


@pytest.mark.parametrize("text, says", [(None, "can't be read"), ("{", "not valid JSON"), ('{"points": {}}', "no map")])
def test_a_missing_or_garbled_map_fails(tmp_path, text, says):
    path = tmp_path / "map.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.RuleError, match=says):
        sizing.read_map(path)


def test_the_report_names_the_choice_and_the_binding_row():
    table = {"a": mapped(64, 11.0, 1.4, gain_worst_sample_db=9.24, eta_peak_slow_hot_pct=36.9),
             "b": mapped(72, 13.0, 1.5, gain_worst_sample_db=10.1)}
    name, entry, lines = sizing.report(table, LIMITS)
    assert name == "b" and "72 emitters per device (9 npn13G2" in lines[1] and "fixed at 1.5 V" in lines[1]
    assert lines[-1].startswith("sizing: no candidate holds every row; gain_worst_sample_db binds, short by 27.9 %")
