import json
import re
import subprocess
import sys
import tomllib

import pytest

from anole import inductance, loopcheck, pending
from conftest import DESIGN, PARAMS, ROOT

KIT_LINE = ".param lplate_val = {(0.353158 * (l/sf) + 0.485684*l/w) * 1e-12}"


def write_paths(path, bypass_um):
    """A paths file whose bypass is one Metal5 bar of the given length per row, 3 um wide."""
    bar = [{"name": "strap", "layer": "Metal5", "length": bypass_um, "width": 3.0}]
    other = [{"name": "plate", "layer": "TopMetal1", "length": 10.0, "width": 5.0}]
    data = {"cell": "pa_unit", "gds": "pa_unit.gds", "unit": "um",
            "connections": {"bypass": {"row 0": bar}, "emitter": {"row 0": other}, "output": {"row 0": other}}}
    path.write_text(json.dumps(data))
    return path


LIMIT_LINE = re.compile(r"^loop_limit_ph\s*=.*$", re.M)


def write_design(path, limit):
    """The design inputs with the loop limit replaced, or dropped where limit is None."""
    text = DESIGN.read_text()
    assert len(LIMIT_LINE.findall(text)) == 1
    path.write_text(LIMIT_LINE.sub("" if limit is None else f"loop_limit_ph = {limit!r}", text))
    return path


def drawn_ph(paths):
    found = inductance.estimate(inductance.read_paths(paths), inductance.read_stack())
    plate = loopcheck.plate_ph(PARAMS["bypass_w_um"], PARAMS["bypass_l_um"],
                               loopcheck.plate_coefficients(loopcheck.models_file()))
    return found["bypass"]["ph"] + plate


def run(tmp_path, limit, listed=None, paths=None):
    paths = paths or write_paths(tmp_path / "paths.json", 20.0)
    listing = tmp_path / "pending"
    listing.write_text(f"{loopcheck.KEY}  {listed}\n" if listed else "# OPEN ITEMS\n")
    design = write_design(tmp_path / "pa_unit.toml", limit)
    result = subprocess.run([sys.executable, "-m", "anole.loopcheck", "--design", str(design), "--paths", str(paths),
                             "--pending", str(listing)], capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout.splitlines()


# THE KIT'S PLATE INDUCTANCE

@pytest.mark.kit
def test_plate_coefficients_are_the_kit_models():
    assert loopcheck.plate_coefficients(loopcheck.models_file()) == (0.353158, 0.485684)


def test_plate_of_a_39_um_square_against_a_calculation():
    # 0.353158 pH/um x 39 um + 0.485684 pH x 39/39 = 13.773 + 0.486 = 14.259 pH
    assert loopcheck.plate_ph(39.0, 39.0, (0.353158, 0.485684)) == pytest.approx(14.259, abs=1e-3)


def test_plate_grows_with_length_not_only_area():
    # a plate twice as long as wide books more than one twice as wide as long
    coefficients = (0.353158, 0.485684)
    assert loopcheck.plate_ph(20.0, 40.0, coefficients) > loopcheck.plate_ph(40.0, 20.0, coefficients)


@pytest.mark.parametrize("text, message", [
    ("* no such line\n", "no lplate_val line"),
    (".param lplate_val = {(0.353158 * l + 0.485684) * 1e-12}\n", "does not read"),
    (f"{KIT_LINE}\n{KIT_LINE}\n", "2 lplate_val lines"),
    (".param lplate_val = {(0 * (l/sf) + 0.485684*l/w) * 1e-12}\n", "not positive"),
])
def test_a_missing_or_garbled_model_line_fails(tmp_path, text, message):
    path = tmp_path / "capacitors_mod.lib"
    path.write_text(text)
    with pytest.raises(loopcheck.LoopError, match=message):
        loopcheck.plate_coefficients(path)


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(loopcheck.LoopError, match="can't be read"):
        loopcheck.plate_coefficients(tmp_path / "none.lib")


# THE LIMIT

def test_a_loop_just_under_the_limit_passes():
    assert loopcheck.judge(9.0, 0.99, 10.0)[1] == "bypass loop: PASS"


@pytest.mark.parametrize("plate", [1.0, 1.01])
def test_a_loop_at_or_just_over_the_limit_fails(plate):
    loop, line = loopcheck.judge(9.0, plate, 10.0)
    assert line.startswith("bypass loop: FAIL (drawn loop") and loop == pytest.approx(9.0 + plate)


@pytest.mark.kit
@pytest.mark.parametrize("offset, status, last", [(0.05, 0, "bypass loop: PASS"),
                                                  (-0.05, 1, "bypass loop: FAIL (drawn loop")])
def test_drawn_loop_just_under_and_just_over_the_stated_limit(tmp_path, offset, status, last):
    paths = write_paths(tmp_path / "paths.json", 20.0)
    code, lines = run(tmp_path, round(drawn_ph(paths) + offset, 3), paths=paths)
    assert code == status and lines[-1].startswith(last)


@pytest.mark.kit
def test_a_listed_loop_over_the_limit_is_open(tmp_path):
    code, lines = run(tmp_path, 1.0, listed="the MIMs are not on the base bus")
    assert code == 0 and lines[-1].startswith(f"bypass loop: OPEN ({loopcheck.KEY} stands in")
    assert any(line.startswith("bypass loop: measured FAIL") for line in lines)


@pytest.mark.kit
def test_a_pass_with_a_stale_row_fails(tmp_path):
    code, lines = run(tmp_path, 60.0, listed="still listed")
    assert code == 1 and "remove the row" in lines[-1]


@pytest.mark.kit
@pytest.mark.parametrize("listed", [None, "listed"])
def test_a_missing_estimate_fails_though_listed(tmp_path, listed):
    code, lines = run(tmp_path, 10.0, listed=listed, paths=tmp_path / "no_paths.json")
    assert code == 1 and lines[-1].startswith("bypass loop: FAIL (") and "can't be read" in lines[-1]


@pytest.mark.kit
def test_an_estimate_without_the_bypass_fails(tmp_path):
    paths = write_paths(tmp_path / "paths.json", 20.0)
    data = json.loads(paths.read_text())
    del data["connections"]["bypass"]
    paths.write_text(json.dumps(data))
    code, lines = run(tmp_path, 10.0, listed="listed", paths=paths)
    assert code == 1 and "connection bypass has no rows" in lines[-1]


def test_a_design_without_the_limit_fails(tmp_path):
    design = write_design(tmp_path / "pa_unit.toml", None)
    result = subprocess.run([sys.executable, "-m", "anole.loopcheck", "--design", str(design)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "bypass.loop_limit_ph: missing key" in result.stdout.splitlines()[-1]


def test_an_unreadable_open_item_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="can't be read"):
        pending.reason(tmp_path / "none", loopcheck.KEY)


def test_the_design_states_a_limit_on_the_study_grid():
    # the limit is a loop that the bypass study ran, so that a run folder stands behind it
    from anole import bypass
    assert tomllib.loads(DESIGN.read_text())["bypass"]["loop_limit_ph"] in bypass.LOOP_PH
