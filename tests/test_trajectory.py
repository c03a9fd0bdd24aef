import json
import math
import subprocess
import sys

import numpy as np
import pytest

from anole import chireix, trajectory
from conftest import DESIGN, PARAMS, ROOT

PLAN = dict(PARAMS, b_ch_rl=0.866, r_load_ohm=50.0)
Y_OUT = (2.0 - 5.0j) * 1e-3
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def named(points):
    return {point["name"]: point for point in points}


def close(value, target_ms):
    """Within 0.5 %, with an imaginary part near zero judged against 0.5 % of the real part."""
    value_ms = value * 1e3
    target_ms = complex(target_ms)
    assert value_ms.real == pytest.approx(target_ms.real, rel=0.005)
    if target_ms.imag == 0:
        assert abs(value_ms.imag) <= 0.005 * abs(target_ms.real)
    else:
        assert value_ms.imag == pytest.approx(target_ms.imag, rel=0.005)


# PLAN'S TABLE AT b = 0.866, R_L = 50 OHM

def test_plan_table():
    points = named(trajectory.compute(PLAN))
    close(points["peak"]["y1"], 40 + 17.3j)
    assert points["crossing_high"]["x"] == pytest.approx(0.75, rel=0.005)
    close(points["crossing_high"]["y1"], 30)
    assert points["crossing_low"]["x"] == pytest.approx(0.25, rel=0.005)
    assert points["crossing_low"]["backoff_db"] == pytest.approx(6.0, abs=0.05)
    close(points["crossing_low"]["y1"], 10)
    assert points["switch"]["x"] == pytest.approx(0.158, rel=0.005)
    close(points["switch"]["y1"], 6.32 + 2.73j)


def test_hand_calculation_at_half_power():
    # x = 0.5, b = 0.866, R_L = 50 ohm:
    #   sqrt(x - x^2) = sqrt(0.25) = 0.5 and b/2 = 0.433, so the reactive term is 0.5 - 0.433 = 0.067
    #   Y1' = 2/50 S x (0.5 - j0.067) = 40 mS x (0.5 - j0.067) = 20 - j2.68 mS
    #   phi = asin(sqrt 0.5) = 45 deg, theta = atan((2 - 0.866) / 0.866) = atan(1.3095) = 52.63 deg
    #   eta/eta_max = 0.5 / sqrt(0.25 + 0.067^2) = 0.5 / 0.50447 = 0.9911
    point = trajectory.point("x0.5000", 0.5, 0.866, 50.0)
    assert point["y1"] * 1e3 == pytest.approx(20.0 - 2.68j, abs=1e-9)
    assert point["y2"] * 1e3 == pytest.approx(20.0 + 2.68j, abs=1e-9)
    assert point["backoff_db"] == pytest.approx(3.0103, abs=1e-4)
    assert point["phi_deg"] == pytest.approx(45.0, abs=1e-9)
    assert point["theta_deg"] == pytest.approx(52.63, abs=0.01)
    assert point["efficiency_norm"] == pytest.approx(0.9911, abs=1e-4)


def test_grid_points_follow_the_closed_form():
    for point in trajectory.compute(PLAN):
        x = point["x"]
        assert point["y1"] == pytest.approx(2 / 50.0 * (x - 1j * (math.sqrt(x - x * x) - 0.433)), abs=1e-15)


# SHAPE OF THE TRAJECTORY

@pytest.mark.parametrize("b", [0.3, 0.866, 1.0])
@pytest.mark.parametrize("points", [2, trajectory.TRAJECTORY_POINTS, 40])
def test_points_run_from_peak_to_switch(b, points):
    found = trajectory.compute(dict(PLAN, b_ch_rl=b), points)
    x = [point["x"] for point in found]
    assert len(found) >= points
    assert all(later < earlier for earlier, later in zip(x, x[1:]))
    assert x[0] == 1.0
    assert x[-1] == chireix.x_switch(b)
    names = [point["name"] for point in found]
    assert len(set(names)) == len(names)
    specials = [name for name, _ in trajectory.special_x(b)]
    for name in specials:
        assert names.count(name) == 1
    special_db = [point["backoff_db"] for point in found if point["name"] in specials]
    for point in found:
        assert point["mode"] == "outphasing"
        assert point["backoff_db"] == pytest.approx(-10 * math.log10(point["x"]), abs=1e-12)
        if point["name"] not in specials:
            assert point["name"] == f"x{point['x']:.4f}"
            assert min(abs(point["backoff_db"] - other) for other in special_db) > trajectory.MERGE_DB


def test_default_has_at_least_sixteen_points():
    assert trajectory.TRAJECTORY_POINTS >= 16
    assert len(trajectory.compute(PLAN)) >= 16


def test_grid_is_uniform_in_backoff_between_the_special_points():
    found = trajectory.compute(PLAN)
    grid = [point["backoff_db"] for point in found if point["name"].startswith("x")]
    # a grid point dropped beside a special point leaves a double step
    steps = np.diff(grid) / np.diff(grid).min()
    assert np.allclose(steps, np.round(steps), atol=1e-9)


def test_the_crossings_meet_at_b_of_one():
    points = named(trajectory.compute(dict(PLAN, b_ch_rl=1.0)))
    assert "crossing_high" not in points and "crossing_low" not in points
    assert points["crossing"]["x"] == pytest.approx(0.5, abs=1e-12)
    assert points["crossing"]["y1"].imag == pytest.approx(0.0, abs=1e-12)


def test_crowded_grid_names_stay_unique():
    found = trajectory.compute(dict(PLAN, b_ch_rl=0.1), trajectory.POINTS_RANGE[1])
    names = [point["name"] for point in found]
    assert len(set(names)) == len(names)


# LOADS

def test_port_2_is_the_conjugate_of_port_1():
    for point in trajectory.compute(PLAN):
        assert point["y2"] == point["y1"].conjugate()


def test_at_pin_subtracts_the_output_admittance():
    found = trajectory.compute(PLAN)
    pins = trajectory.at_pin(found, Y_OUT)
    assert len(pins) == len(found)
    for point, pin in zip(found, pins):
        assert pin["y1"] == point["y1"] - Y_OUT
        assert pin["y2"] == point["y2"] - Y_OUT
        assert pin["x"] == point["x"] and pin["name"] == point["name"]


@pytest.mark.parametrize("y_out", [complex(math.nan, 0), complex(0, math.inf), "2-5j", None])
def test_at_pin_refuses_a_bad_output_admittance(y_out):
    with pytest.raises(trajectory.TrajectoryError, match=r"^y_out: "):
        trajectory.at_pin(trajectory.compute(PLAN), y_out)


# INPUT LIMITS

@pytest.mark.parametrize("b", [0.0, -0.1, 1.01, math.nan, math.inf, "0.866", True, 1e-8])
def test_b_out_of_range_is_refused(b):
    with pytest.raises(trajectory.TrajectoryError, match=r"^design\.b_ch_rl: "):
        trajectory.compute(dict(PLAN, b_ch_rl=b))


def test_b_of_one_is_allowed():
    assert trajectory.compute(dict(PLAN, b_ch_rl=1.0))[-1]["x"] == pytest.approx(0.2)


def test_missing_b_is_refused():
    params = dict(PLAN)
    del params["b_ch_rl"]
    with pytest.raises(trajectory.TrajectoryError, match=r"^design\.b_ch_rl: missing key"):
        trajectory.compute(params)


@pytest.mark.parametrize("r_load", [0.0, -50.0, 1000.5, math.nan])
def test_r_load_out_of_range_is_refused(r_load):
    with pytest.raises(trajectory.TrajectoryError, match=r"^design\.r_load_ohm: "):
        trajectory.compute(dict(PLAN, r_load_ohm=r_load))


@pytest.mark.parametrize("points", [1, 0, -3, trajectory.POINTS_RANGE[1] + 1, 2.5, "16", True, None])
def test_points_out_of_range_are_refused(points):
    with pytest.raises(trajectory.TrajectoryError, match=r"^points: "):
        trajectory.compute(PLAN, points)


def test_both_ends_of_the_points_range_are_allowed():
    low, high = trajectory.POINTS_RANGE
    assert len(trajectory.compute(PLAN, low)) >= low
    assert len(trajectory.compute(PLAN, high)) >= high


# JSON

@pytest.mark.parametrize("y_out", [None, Y_OUT])
def test_json_round_trips(tmp_path, y_out):
    found = trajectory.compute(PLAN)
    path = trajectory.write(tmp_path / "new" / "trajectory.json", PLAN, found, y_out)
    data = json.loads(path.read_text())
    assert data["generated_by"] == "anole.trajectory"
    assert data["cell"] == PARAMS["cell"]
    assert data["f0_hz"] == PARAMS["f0_hz"]
    assert data["r_load_ohm"] == 50.0
    assert data["b_ch_rl"] == 0.866
    assert data["x_switch"] == chireix.x_switch(0.866)
    assert set(data["special_points"]) == {"peak", "crossing_high", "crossing_low", "switch"}
    assert data["special_points"]["switch"]["x"] == data["x_switch"]
    assert len(data["points"]) == len(found)
    for row, point in zip(data["points"], found):
        assert row["name"] == point["name"] and row["x"] == point["x"]
        assert complex(*row["y1_ms"]) == point["y1"] * 1e3
        assert complex(*row["y2_ms"]) == point["y2"] * 1e3
        if y_out is None:
            assert "y1_pin_ms" not in row and "y2_pin_ms" not in row
        else:
            assert complex(*row["y1_pin_ms"]) == pytest.approx((point["y1"] - y_out) * 1e3, abs=1e-12)
            assert complex(*row["y2_pin_ms"]) == pytest.approx((point["y2"] - y_out) * 1e3, abs=1e-12)
    peak = data["points"][0]
    assert peak["y1_ms"] == pytest.approx([40.0, 17.32], abs=0.01)


def test_json_into_a_file_as_folder_is_refused(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    with pytest.raises(trajectory.TrajectoryError, match=r"can't be created"):
        trajectory.write(blocker / "trajectory.json", PLAN, trajectory.compute(PLAN))


# SMITH CHART

@pytest.mark.parametrize("y_out", [None, Y_OUT])
def test_smith_chart_is_a_png(tmp_path, y_out):
    path = trajectory.smith(tmp_path / "plots" / "smith.png", trajectory.compute(PLAN), 50.0, y_out)
    assert path.read_bytes()[:8] == PNG_MAGIC


def test_smith_chart_refuses_a_bad_load(tmp_path):
    with pytest.raises(trajectory.TrajectoryError, match=r"^r_load"):
        trajectory.smith(tmp_path / "smith.png", trajectory.compute(PLAN), 0.0)
    with pytest.raises(trajectory.TrajectoryError, match=r"^trajectory: no points"):
        trajectory.smith(tmp_path / "smith.png", [], 50.0)
    assert not (tmp_path / "smith.png").exists()


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "anole.trajectory", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_cli_writes_the_table_json_and_chart(tmp_path):
    out = tmp_path / "trajectory.json"
    result = run("--design", DESIGN, "--out", out, "--plots", tmp_path / "plots", "--y-out-ms", 2, -5)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert any(line.split()[0] == "switch" and line.split()[-1] == "outphasing" for line in lines[2:] if line)
    data = json.loads(out.read_text())
    assert data["y_out_ms"] == [2.0, -5.0]
    assert len(data["points"]) >= trajectory.TRAJECTORY_POINTS
    assert (tmp_path / "plots" / trajectory.SMITH_NAME).read_bytes()[:8] == PNG_MAGIC


def test_cli_missing_design_fails_in_one_line(tmp_path):
    result = run("--design", tmp_path / "missing.toml", "--out", tmp_path / "trajectory.json")
    assert result.returncode == 1
    assert result.stderr.startswith("trajectory: ")
    assert "missing.toml" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "trajectory.json").exists()


def test_cli_refuses_bad_input(tmp_path, capsys):
    garbled = tmp_path / "pa_unit.toml"
    garbled.write_text("[design\nb_ch_rl = = 0.866\n")
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    out = str(tmp_path / "trajectory.json")
    cases = [
        (["--design", str(garbled), "--out", out], "not valid TOML"),
        (["--design", str(DESIGN), "--out", out, "--points", "1"], "points: "),
        (["--design", str(DESIGN), "--out", out, "--y-out-ms", "nan", "0"], "--y-out-ms: "),
        (["--design", str(DESIGN), "--out", str(blocker / "trajectory.json")], "can't be created"),
        (["--design", str(DESIGN), "--out", out, "--plots", str(blocker)], "can't be created"),
    ]
    for arguments, message in cases:
        assert trajectory.main(arguments) == 1
        error = capsys.readouterr().err
        assert error.startswith("trajectory: ") and message in error
