import json
import math

import numpy as np
import pytest

from anole import characterise, chireix, spice
from conftest import PARAMS, ROOT


# STAIRCASE

def test_the_staircase_rises_to_the_gating_drive():
    levels, points, stop = characterise.staircase(PARAMS, 9.95)
    assert levels[0] == characterise.SMALL_SIGNAL_DBM and levels[-1] == pytest.approx(9.95)
    assert all(b > a for a, b in zip(levels, levels[1:]))
    # two PWL points per step, and the EMF amplitude of the last step is sqrt(8 Rs P)
    assert len(points) == 2 * len(levels)
    assert points[-1][1] == pytest.approx(math.sqrt(8 * PARAMS["source_ohm"] * 10 ** (9.95 / 10) * 1e-3))
    assert stop == points[-1][0]


@pytest.mark.parametrize("gating, fails", [(-20.0 + 6.01, False), (-20.0 + 6.0, True), (-30.0, True)])
def test_a_gating_drive_at_the_small_signal_step_fails(gating, fails):
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="too close to the small-signal step"):
            characterise.staircase(PARAMS, gating)
    else:
        characterise.staircase(PARAMS, gating)


# INPUTS

def test_gating_drives_are_read_per_corner(tmp_path):
    for corner, value in (("typical", 9.95), ("fast_cold", 7.4)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "post.log").write_text(f"op1db_dbm = 16.4\ngating_dbm = {value}\n")
    assert characterise.gating_drives(tmp_path, ("typical", "fast_cold")) == {"typical": 9.95, "fast_cold": 7.4}


@pytest.mark.parametrize("text, says", [(None, "can't be read"), ("op1db_dbm = 16.4\n", "no figure gating_dbm"),
                                        ("gating_dbm = high\n", "is not a number")])
def test_a_missing_or_garbled_gating_drive_fails(tmp_path, text, says):
    (tmp_path / "typical").mkdir()
    if text is not None:
        (tmp_path / "typical" / "post.log").write_text(text)
    with pytest.raises((characterise.CharacteriseError, spice.SpiceError), match=says):
        characterise.gating_drives(tmp_path, ("typical",))


@pytest.mark.parametrize("text, says", [(None, "can't be read"), ("{", "not valid JSON"), ("{}", "no trajectory")])
def test_a_missing_or_garbled_bench_summary_fails(tmp_path, text, says):
    path = tmp_path / "bench.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=says):
        characterise.points_of(path)


# REPORT

def test_back_off_is_read_against_the_peak_point_of_its_own_corner_and_port():
    points = {"t00_y1": {"x": 1.0, "port": "y1", "name": "peak"}, "t01_y1": {"x": 0.25, "port": "y1", "name": "b"},
              "t00_y2": {"x": 1.0, "port": "y2", "name": "peak"}, "t01_y2": {"x": 0.25, "port": "y2", "name": "b"}}
    figures = {"t00_y1": 18.0, "t01_y1": 12.5, "t00_y2": 17.0, "t01_y2": 12.0}
    results = {("typical", name): {"p_out_dbm": value, "eta_pct": 40.0, "vcb_v": 3.0, "idc_ma": 50.0}
               for name, value in figures.items()}
    table = {entry["id"]: entry for entry in characterise.rows(PARAMS, points, results, ("typical",))}
    assert table["t01_y1"]["measured_backoff_db"] == pytest.approx(5.5)
    assert table["t01_y2"]["measured_backoff_db"] == pytest.approx(5.0)
    assert table["t01_y1"]["backoff_db"] == pytest.approx(6.0206, abs=1e-4)


def test_a_peak_point_that_did_not_run_voids_its_port():
    points = {"t00_y1": {"x": 1.0, "port": "y1", "name": "peak"}, "t01_y1": {"x": 0.25, "port": "y1", "name": "b"},
              "t00_y2": {"x": 1.0, "port": "y2", "name": "peak"}, "t01_y2": {"x": 0.25, "port": "y2", "name": "b"}}
    found = {"p_out_dbm": 12.0, "eta_pct": 40.0, "vcb_v": 3.0, "idc_ma": 50.0}
    results = {("typical", "t00_y1"): {"error": "timestep too small"}, ("typical", "t01_y1"): found,
               ("typical", "t00_y2"): found, ("typical", "t01_y2"): found}
    table = {entry["id"]: entry for entry in characterise.rows(PARAMS, points, results, ("typical",))}
    assert "timestep too small" in table["t01_y1"]["error"]
    assert "error" not in table["t01_y2"]


def test_class_b_against_a_calculation():
    # pi / 4 = 78.54 % at full swing, and half the voltage at 6.02 dB of back-off gives 39.27 %
    assert float(characterise.class_b(0.0)) == pytest.approx(78.54, abs=0.01)
    assert float(characterise.class_b(20 * math.log10(2))) == pytest.approx(39.27, abs=0.01)


def test_the_vccs_cell_swings_as_set_and_falls_with_back_off():
    b, r_load = PARAMS["b_ch_rl"], PARAMS["r_load_ohm"]
    loads = [1 / chireix.admittances(x, b, r_load)[0] for x in (1.0, 0.25)]
    efficiency, power = characterise.theory_curve(PARAMS, loads)
    # a class-B VCCS with a soft knee at 0.95 of VCC swing reads a little under pi / 4 x 0.95 = 74.6 % at peak
    assert 65.0 < efficiency[0] < 74.7
    assert power[1] < power[0]


def test_collect_lays_out_a_corner_for_the_collector_base_check(tmp_path):
    (tmp_path / "typical" / "t00_y1").mkdir(parents=True)
    (tmp_path / "typical" / "t00_y1" / "loadpull_t00_y1_steps.csv").write_text("step,p_avs_dbm\n")
    results = {("typical", "t00_y1"): {"vcb_v": 3.123456}, ("typical", "t01_y1"): {"error": "x"}}
    characterise.collect(tmp_path, "typical", results, 9.95)
    post = (tmp_path / "typical" / "post.log").read_text().splitlines()
    assert post == ["gating_dbm = 9.95", "vcb_peak_t00_y1_v = 3.12346"]
    assert (tmp_path / "typical" / "loadpull_t00_y1_steps.csv").is_file()


# ONE POINT AGAINST THE SHORT FORM

@pytest.mark.kit
def test_the_peak_point_reads_as_the_short_form_at_the_gating_drive(tmp_path):
    # The long form's first point at typical is the short form's peak_y1 load, so its V_CB at the gating drive must
    # agree with the sign-off run's (tests/cases/vcb/signoff), which read V_CB between two steps of its longer
    # staircase by interpolation, so 50 mV is allowed; a swapped node or sense would be off by volts.
    short = spice.figures((ROOT / "tests" / "cases" / "vcb" / "signoff" / "typical" / "post.log").read_text())
    cell = (ROOT / "build" / "extracted" / "pa_unit.spice").read_text()
    found = characterise.run_point(tmp_path / "t00_y1", cell, "typical", PARAMS, "t00_y1", short["gating_dbm"])
    assert found["vcb_v"] == pytest.approx(short["vcb_peak_peak_y1_v"], abs=0.05)
    summary = json.loads((ROOT / "build" / "pa_unit" / "bench.json").read_text())
    assert summary["trajectory"]["t00_y1"]["name"] == "peak"
    assert np.isfinite(found["eta_pct"])
