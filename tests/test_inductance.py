import json
import subprocess
import sys

import pytest

from anole import inductance, sizing
from conftest import CASES, DESIGN, PARAMS, ROOT

PATHS = CASES / "inductance_paths.json"


# Bottom and top in um of the kit's metals, as read from its 2.5D stack on this machine
HEIGHTS = {
    "Metal1": (1.04, 1.46),
    "Metal2": (2.00, 2.49),
    "Metal3": (3.03, 3.52),
    "Metal4": (4.06, 4.55),
    "Metal5": (5.09, 5.58),
    "TopMetal1": (6.43, 8.43),
    "TopMetal2": (11.23, 14.23),
}


@pytest.fixture(scope="module")
def stack():
    return inductance.read_stack()


def write_stack(path, *lines):
    body = "\n".join(lines)
    path.write_text(f'<?xml version="1.0" encoding="utf-8"?>\n<klayout-macro>\n <text># Stack definition\n{body}\n </text>\n'
                    '</klayout-macro>\n')
    return path


def z_line(name, bottom, top):
    return f'z({name}, name:"{name}", zstart: {bottom:.3f}, height: {top - bottom:.3f}, color: 0xccccd9)'


# KIT STACK

@pytest.mark.kit
def test_the_metal_heights_of_the_kit(stack):
    for name, (bottom, top) in HEIGHTS.items():
        layer = stack.layer(name)
        assert (layer.bottom, layer.top) == (pytest.approx(bottom), pytest.approx(top)), name
        assert inductance.thickness(stack, name) == pytest.approx(top - bottom)


@pytest.mark.kit
def test_a_rise_runs_between_mid_planes(stack):
    # Metal2 mid-plane 2.00 + 0.49 / 2 = 2.245, Metal3 3.03 + 0.49 / 2 = 3.275, rise 1.03
    assert inductance.rise_um(stack, "Metal2", "Metal3") == pytest.approx(1.03)
    # TopMetal1 mid-plane 6.43 + 2.0 / 2 = 7.43, less 2.245 gives 5.185
    assert inductance.rise_um(stack, "Metal2", "TopMetal1") == pytest.approx(5.185)
    for lower, upper in (("TopMetal1", "Metal2"), ("Metal3", "Metal3")):
        with pytest.raises(inductance.InductanceError, match="not above"):
            inductance.rise_um(stack, lower, upper)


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
def test_one_rise_against_a_hand_calculation(stack):
    # Metal2 to TopMetal1 stack, l = 5.185 um, w = 4.96 um, depth 3.5 um, so w + t = 8.46 um:
    # ln(2 x 5.185 / 8.46) = ln(1.2258) = 0.2036, 0.2235 x 8.46 / 5.185 = 0.3647,
    # L = 0.2 pH/um x 5.185 um x (0.2036 + 0.5 + 0.3647) = 1.108 pH (twice the length would give 3.27 pH)
    segment = {"name": "island stack", "rise": ["Metal2", "TopMetal1"], "width": 4.96, "depth": 3.5}
    (layer, length, width, thick), ph = inductance.segment_ph(segment, stack)
    assert (layer, length, thick) == ("Metal2 to TopMetal1", pytest.approx(5.185), 3.5)
    assert ph == pytest.approx(1.108, abs=0.002)


# STACK FILE ERRORS

def test_a_synthetic_stack_with_escaped_names_is_read(tmp_path):
    path = write_stack(tmp_path / "stack.lyd25",
                       "Metal2 = input(10, 0)",
                       z_line("Metal3", 3.03, 3.52),
                       'z(Cont_to_Gatpoly, name:"Cont-&gt;Gatpoly", zstart: 0.560, height: 0.500)',
                       z_line("Metal2", 2.00, 2.49))
    stack = inductance.read_stack(path)
    assert sorted(stack.layers) == ["Cont->Gatpoly", "Metal2", "Metal3"]
    assert inductance.rise_um(stack, "Metal2", "Metal3") == pytest.approx(1.03)


@pytest.mark.parametrize("line", [
    'z(Metal3, name:"Metal3", zstart: 3.0a0, height: 0.490)',
    'z(Metal3, name:"Metal3", zstart: 3.030)',
    'z(Metal3, name:"Metal3", zstart: 3.030, height: 0.490',
    'z(Metal3, name:"Metal3", zstart: 3.030, height: 0.0)',
    'z(Metal3, name:Metal3, zstart: 3.030, height: 0.490)',
    'z(Metal3, zstart: 3.030, height: 0.490)',
    'z(Metal3, name:"Metal3", zstart: nan, height: 0.490)',
])
def test_a_garbled_z_line_fails_naming_its_line(tmp_path, line):
    path = write_stack(tmp_path / "stack.lyd25", z_line("Metal2", 2.00, 2.49), line)
    with pytest.raises(inductance.InductanceError, match=r"stack\.lyd25, line 5"):
        inductance.read_stack(path)


def test_a_stack_without_layers_a_duplicate_or_no_file_fails(tmp_path):
    with pytest.raises(inductance.InductanceError, match="no z"):
        inductance.read_stack(write_stack(tmp_path / "empty.lyd25", "Metal2 = input(10, 0)"))
    with pytest.raises(inductance.InductanceError, match="Metal2 is given again"):
        inductance.read_stack(write_stack(tmp_path / "twice.lyd25", z_line("Metal2", 2.00, 2.49),
                                          z_line("Metal2", 2.00, 2.49)))
    with pytest.raises(inductance.InductanceError, match="can't be read"):
        inductance.read_stack(tmp_path / "none.lyd25")


def test_a_layer_missing_from_the_stack_fails(tmp_path):
    stack = inductance.read_stack(write_stack(tmp_path / "stack.lyd25", z_line("Metal2", 2.00, 2.49)))
    with pytest.raises(inductance.InductanceError, match="Metal3 is not in"):
        inductance.thickness(stack, "Metal3")
    with pytest.raises(inductance.InductanceError, match="Metal3 is not in"):
        inductance.rise_um(stack, "Metal2", "Metal3")


# SEGMENTS AND PATHS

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


@pytest.mark.kit
def test_the_printout_gives_every_connection(capsys):
    assert inductance.main(["--paths", str(PATHS)]) == 0
    out = capsys.readouterr().out
    assert "sg13g2_beol.lyd25" in out
    for name in inductance.CONNECTIONS:
        assert f"{name}: worst row" in out


def test_the_printout_fails_on_a_missing_stack(tmp_path, capsys):
    assert inductance.main(["--paths", str(PATHS), "--stack", str(tmp_path / "none.lyd25")]) == 1
    assert "none.lyd25: the layer stack can't be read" in capsys.readouterr().err


@pytest.mark.kit
def test_the_layout_writes_a_path_per_row(tmp_path, stack):
    sizes = tmp_path / sizing.FILE
    sizing.write(sizes, "pa_unit", sizing.from_file(DESIGN), DESIGN)
    subprocess.run([sys.executable, str(ROOT / "layout" / "pa_unit.py"), "--design", str(DESIGN),
                    "--out", str(tmp_path / "pa_unit.gds"), "--paths", str(tmp_path / "paths.json"),
                    "--sizing", str(sizes)], check=True, capture_output=True)
    found = inductance.estimate(inductance.read_paths(tmp_path / "paths.json"), stack)
    assert len(found["emitter"]["rows"]) == PARAMS["q1_devices"]
    assert len(found["output"]["rows"]) == len(found["bypass"]["rows"]) == PARAMS["q2_devices"]
    # every row returns sideways to the ground bar, so all emitter rows are alike; the top row is farthest from
    # the bypass
    emitter = found["emitter"]["rows"].values()
    assert max(emitter) - min(emitter) < 1e-9
    assert found["bypass"]["row"] == f"row {PARAMS['q2_devices'] - 1}"
