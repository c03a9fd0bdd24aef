import json
import subprocess
import sys

import pytest

from anole import inductance
from conftest import CASES, DESIGN, ROOT

PATHS = CASES / "inductance_paths.json"


@pytest.fixture(scope="module")
def stack():
    return inductance.read_stack()


@pytest.mark.kit
def test_one_segment_against_a_hand_calculation(stack):
    # Metal3 strap, l = 38.27 um, w = 3.345 um, t = 0.49 um:
    # ln(2 x 38.27 / 3.835) = ln(19.958) = 2.9937, 0.2235 x 3.835 / 38.27 = 0.0224,
    # L = 0.2 pH/um x 38.27 um x (2.9937 + 0.5 + 0.0224) = 26.91 pH
    segment = {"name": "base strap", "layer": "Metal3", "length": 38.27, "width": 3.345}
    (layer, length, width, thick), ph = inductance.segment_ph(segment, stack)
    assert thick == pytest.approx(0.49)
    assert ph == pytest.approx(26.91, abs=0.02)


@pytest.mark.kit
def test_a_rise_spans_the_stack_between_mid_planes(stack):
    # TopMetal1 2.0 / 2, then ox5 1.34, Metal5 0.49, ox4 1.03, Metal4 0.49, ox3 1.03, Metal3 0.49, ox2 1.03,
    # then Metal2 0.49 / 2
    assert inductance.rise_um(stack, "Metal2", "TopMetal1") == pytest.approx(7.145)
    with pytest.raises(inductance.InductanceError, match="not above"):
        inductance.rise_um(stack, "TopMetal1", "Metal2")


@pytest.mark.parametrize("length, width", [(0.0, 1.0), (-1.0, 1.0), (1.0, 0.0), (1.0, -0.5), (float("nan"), 1.0)])
def test_a_zero_negative_or_missing_size_fails(length, width):
    with pytest.raises(inductance.InductanceError):
        inductance.bar_ph(length, width, 0.49)


@pytest.mark.kit
def test_a_bad_segment_names_its_connection_and_row(stack):
    paths = inductance.read_paths(PATHS)
    paths["connections"]["output"]["row 0"][0]["width"] = 0
    with pytest.raises(inductance.InductanceError, match="output, row 0: segment collector strap"):
        inductance.estimate(paths, stack)


@pytest.mark.kit
@pytest.mark.parametrize("segment", [
    {"name": "strap", "layer": "Metal9", "length": 1.0, "width": 1.0},
    {"name": "strap", "layer": "Metal3", "width": 1.0},
    {"name": "stack", "rise": ["Metal2", "Metal9"], "width": 1.0, "depth": 1.0},
])
def test_an_unknown_layer_or_a_missing_size_fails(stack, segment):
    with pytest.raises(inductance.InductanceError):
        inductance.segment_ph(segment, stack)


@pytest.mark.kit
@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_row_is_taken_in_either_order(stack, reverse):
    paths = inductance.read_paths(PATHS)
    if reverse:
        for name, rows in paths["connections"].items():
            paths["connections"][name] = dict(reversed(list(rows.items())))
    found = inductance.estimate(paths, stack)
    assert found["bypass"]["row"] == "row 1"
    assert found["emitter"]["row"] == "row 0"
    assert found["emitter"]["ph"] == max(found["emitter"]["rows"].values())


def test_a_missing_or_incomplete_paths_file_fails(tmp_path):
    with pytest.raises(inductance.InductanceError, match="make views"):
        inductance.read_paths(tmp_path / "paths.json")
    data = json.loads(PATHS.read_text())
    del data["connections"]["output"]
    (tmp_path / "paths.json").write_text(json.dumps(data))
    with pytest.raises(inductance.InductanceError, match="output"):
        inductance.read_paths(tmp_path / "paths.json")


def test_a_stack_without_a_thickness_fails(tmp_path):
    (tmp_path / "stack.itf").write_text("CONDUCTOR Metal3 {WMIN=0.2 SMIN=0.21}\n")
    with pytest.raises(inductance.InductanceError, match="THICKNESS"):
        inductance.read_stack(tmp_path / "stack.itf")
    with pytest.raises(inductance.InductanceError, match="can't be read"):
        inductance.read_stack(tmp_path / "none.itf")


@pytest.mark.kit
def test_the_printout_gives_every_connection(capsys):
    assert inductance.main(["--paths", str(PATHS)]) == 0
    out = capsys.readouterr().out
    for name in inductance.CONNECTIONS:
        assert f"{name}: worst row" in out


@pytest.mark.kit
def test_the_layout_writes_a_path_per_row(tmp_path, stack):
    subprocess.run([sys.executable, str(ROOT / "layout" / "pa_unit.py"), "--design", str(DESIGN),
                    "--out", str(tmp_path / "pa_unit.gds"), "--paths", str(tmp_path / "paths.json")],
                   check=True, capture_output=True)
    found = inductance.estimate(inductance.read_paths(tmp_path / "paths.json"), stack)
    assert all(len(found[name]["rows"]) == 6 for name in inductance.CONNECTIONS)
    # the top row is farthest from the ground join and from the bypass
    assert found["emitter"]["row"] == "row 5" and found["bypass"]["row"] == "row 5"
