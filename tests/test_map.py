import tomllib

import pytest

from anole import map as sweep
from anole import spice
from conftest import PARAMS

AVALANCHE_LINE = "+ avc1 = 2.40"


# POINTS

def test_a_point_sets_devices_current_and_cascode_base():
    data = tomllib.loads(sweep.cell_text(72, 13.0, 1.5))
    assert data["core"]["q1_devices"] == data["core"]["q2_devices"] == 9 and data["core"]["nx"] == 8
    assert data["bias"]["q1_quiescent_ma"] == 13.0 and data["bias"]["vb2_v"] == 1.5


@pytest.mark.parametrize("emitters, says", [(60, "not a whole number of Nx = 8 devices"),
                                            (8 * 33, "core.q1_devices: 33 out of range")])
def test_a_point_the_design_can_not_hold_fails(emitters, says):
    with pytest.raises(Exception, match=says):
        sweep.cell_text(emitters, 11.0, 1.4)


# HEADERS

def test_a_sample_takes_every_mismatch_library_and_its_seed():
    text = sweep.sample_header("slow_hot", 7)
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"):
        assert section in text
    assert "dio_ss_mismatch" not in text
    assert ".option seed=7\n.temp 85" in text


@pytest.mark.kit
def test_the_quiet_model_has_no_avalanche_and_names_its_cards_in_full(tmp_path):
    text = sweep.quiet_header("fast_cold", tmp_path)
    assert str(tmp_path / "models" / "cornerHBT.lib") in text
    corner_lib = (tmp_path / "models" / "cornerHBT.lib").read_text(encoding="latin-1")
    assert f".include {(tmp_path / 'models' / 'sg13g2_hbt_mod.lib').resolve()}" in corner_lib
    card = (tmp_path / "models" / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    assert sweep.AVALANCHE.findall(card) and all(value.strip() for value in sweep.AVALANCHE.findall(card))
    assert "avc1 = 0" in card and "avc1 = 2.40" not in card


def test_the_avalanche_pattern_reads_the_kit_line():
    assert sweep.AVALANCHE.sub(r"\g<1>0", AVALANCHE_LINE) == "+ avc1 = 0"


# FIGURES

def test_bias_power_against_a_calculation():
    # slow_hot, Q1 35.0 uA on 1.08 V and Q2 8.0 uA on 2.375 V at 1.072 times, 8 uA reference on 2.375 V, 7 uW:
    # 1.072 x (37.8 + 19.0) + 19.0 + 7 = 86.9 uW
    assert sweep.bias_power_uw("slow_hot", 35.0, 8.0, PARAMS) == pytest.approx(86.89, abs=0.01)
    # a Q2 base current out of the cell costs nothing on VCC
    assert sweep.bias_power_uw("slow_hot", 35.0, -8.0, PARAMS) == pytest.approx(1.072 * 37.8 + 26.0, abs=0.01)


def runs(gains=None, powers=None):
    """Runs of one point with unequal samples and unequal bias corners."""
    gains = gains or [10.0 + 0.1 * seed for seed in range(1, sweep.SAMPLES + 1)]
    powers = powers or {corner: (30.0, 5.0) for corner in sweep.BIAS_CORNERS}
    found = {f"smallsignal-{corner}": {"gain_db": 12.0} for corner in sweep.RF_CORNERS}
    found.update({f"smallsignal-{sweep.SAMPLE_CORNER}-sample-{seed}": {"gain_db": gain}
                  for seed, gain in enumerate(gains, start=1)})
    found["loadpull-slow_hot"] = {"eta_peak_pct": 37.0, "op1db_dbm": 14.2, "eta_backoff_pct": 18.8}
    found["loadpull-fast_cold"] = {"vcb_peak_v": 3.82}
    for corner, (ib1, ib2) in powers.items():
        found[f"bias-{corner}"] = {"ib1_ua": ib1, "ib2_ua": ib2}
        found[f"bias-{corner}-quiet"] = {"ib1_ua": ib1, "ib2_ua": ib2 + 25.0}
    return found


@pytest.mark.parametrize("low", [0, 9])
def test_the_worst_sample_is_the_least_in_both_orders(low):
    gains = [11.0] * sweep.SAMPLES
    gains[low] = 9.24
    assert sweep.summary(runs(gains=gains), PARAMS)["gain_worst_sample_db"] == 9.24


@pytest.mark.parametrize("order", [("slow_hot", "leaky_hot"), ("leaky_hot", "slow_hot")])
def test_the_bias_power_is_that_of_the_worst_corner_in_both_orders(order):
    powers = {corner: (10.0, -20.0) for corner in sweep.BIAS_CORNERS}
    powers[order[0]] = (35.0, 8.0)
    found = sweep.summary(runs(powers=powers), PARAMS)
    assert found["bias_power_corner"] == order[0]
    assert found["bias_power_uw"] == pytest.approx(sweep.bias_power_uw(order[0], 35.0, 8.0, PARAMS))
    assert found["bias_power_quiet_uw"] > found["bias_power_uw"]


def test_a_run_missing_from_a_point_fails():
    found = runs()
    del found["loadpull-fast_cold"]
    with pytest.raises(KeyError):
        sweep.summary(found, PARAMS)


def test_the_corners_are_the_locked_ones():
    assert set(sweep.BIAS_CORNERS) == set(spice.corners())
