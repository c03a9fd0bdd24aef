import json
import subprocess
import sys

import klayout.db as db
import pytest

from anole import density
from anole.density import DensityError
from conftest import CASES, ROOT

DENSITY = CASES / "density"

# Test cell, um. A 1 um Metal2 strap with Metal3 over it and three Via1 cuts at its left end (a fourth cut crosses
# the edge of the via box), a strap broken by a 1 um gap, and a 1 um strap with a 0.5 um neck.
BENCH = {
    "Metal2": [(0, 0, 10, 1), (0, 3, 4, 4), (5, 3, 10, 4), (0, 6, 4, 7), (4, 6.25, 6, 6.75), (6, 6, 10, 7)],
    "Metal3": [(0, 0, 10, 1)],
    "Via1": [(0.2, 0.4, 0.39, 0.59), (0.68, 0.4, 0.87, 0.59), (1.16, 0.4, 1.35, 0.59), (1.5, 0.4, 1.69, 0.59)],
}


def write_gds(path, shapes, cell="pa_unit", other_top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        index = layout.layer(density.LAYERS[layer], 0)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    if other_top:
        layout.create_cell(other_top).shapes(layout.layer(density.LAYERS["Metal1"], 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


@pytest.fixture
def bench(tmp_path):
    return write_gds(tmp_path / "pa_unit.gds", BENCH)


def rows_of(gds, case, current_ma):
    return density.check(gds, density.read_paths(DENSITY / case), current_ma)


def only(rows, path, layer):
    found = [row for row in rows if (row.path, row.layer) == (path, layer)]
    assert len(found) == 1
    return found[0]


# LIMITS

@pytest.mark.parametrize("current, passes", [(1.99, True), (2.01, False)])
def test_a_metal2_strap_of_1_um_carries_2_ma(bench, current, passes):
    rows = rows_of(bench, "strap.json", current)
    row = only(rows, "strap", "Metal2")
    assert row.width == pytest.approx(1.0, abs=1e-9)
    assert row.capacity_ma == pytest.approx(2.0)
    assert row.ratio == pytest.approx(current / 2.0)
    _, _, over = density.summary(rows)
    assert [(row.path, row.layer) for row in over] == ([] if passes else [("strap", "Metal2")])


@pytest.mark.parametrize("current, passes", [(1.19, True), (1.21, False)])
def test_three_via1_cuts_carry_1_2_ma(bench, current, passes):
    rows = rows_of(bench, "vias.json", current)
    row = only(rows, "vias", "Via1")
    assert row.cuts == 3
    assert row.capacity_ma == pytest.approx(1.2)
    _, _, over = density.summary(rows)
    assert bool(over) != passes


@pytest.mark.parametrize("current, passes", [(4.0, True), (4.02, False)])
def test_parallel_layers_add_up(bench, current, passes):
    rows = rows_of(bench, "parallel.json", current)
    for layer in ("Metal2", "Metal3"):
        row = only(rows, "stack", layer)
        assert row.width == pytest.approx(1.0, abs=1e-9)
        assert row.capacity_ma == pytest.approx(2.0)
        assert row.current_ma == pytest.approx(current / 2)
    _, _, over = density.summary(rows)
    assert bool(over) != passes


def test_the_spec_figures():
    assert density.METALS == {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                              "TopMetal1": 15.0, "TopMetal2": 16.0}
    assert density.CUTS == {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
                            "TopVia2": 10.0}


# WORST PICKS

@pytest.mark.parametrize("case", ["order_ab.json", "order_ba.json"])
def test_the_worst_path_in_either_order(bench, case):
    # at 2 mA: strap 0.8 / 2.0 = 0.4, neck 0.6 / 1.0 = 0.6, vias 0.6 / 1.2 = 0.5
    rows = rows_of(bench, case, 2.0)
    worst, layers, over = density.summary(rows)
    assert (worst.path, worst.layer, worst.ratio) == ("neck", "Metal2", pytest.approx(0.6))
    assert list(layers) == ["Via1", "Metal2"]
    assert (layers["Metal2"].path, layers["Via1"].path) == ("neck", "vias")
    assert over == []

    # at 4.5 mA: neck 1.35 and vias 1.125 are above 1, strap 0.9 is not
    worst, _, over = density.summary(rows_of(bench, case, 4.5))
    assert [(row.path, row.layer) for row in over] == [("neck", "Metal2"), ("vias", "Via1")]


@pytest.mark.parametrize("case", ["loadpull_first", "loadpull_last"])
def test_the_largest_gating_current_in_either_order(case):
    current, corner, every = density.gating_current(DENSITY / case)
    assert current == pytest.approx(86.9978)
    assert corner == ("fast_cold" if case == "loadpull_first" else "typical")
    assert sorted(every.values()) == pytest.approx([56.4314, 71.1567, 86.9978])


# GEOMETRY

def test_a_gap_stops_the_trace(bench):
    with pytest.raises(DensityError, match=r"path 'broken', leg 1: no layer of Metal2 covers \(4\.010, 3\.500\)"):
        rows_of(bench, "gap.json", 1.0)


def test_the_neck_is_found(bench):
    row = only(rows_of(bench, "neck.json", 1.0), "neck", "Metal2")
    assert row.width == pytest.approx(0.5, abs=1e-9)
    assert row.capacity_ma == pytest.approx(1.0)
    assert 4.0 <= row.at[0] <= 6.0


def test_cross_sections_of_a_strap_with_a_neck():
    region = db.Region()
    for box in BENCH["Metal2"][3:]:
        region.insert(db.Box(*(round(value * 1000) for value in box)))
    region = region.merged()
    assert density.cross_section(region, (2.0, 6.5), "x") == pytest.approx(1.0)
    assert density.cross_section(region, (5.0, 6.5), "x") == pytest.approx(0.5)
    assert density.cross_section(region, (4.0, 6.5), "x") == pytest.approx(0.5)
    assert density.cross_section(region, (10.0, 6.5), "x") == pytest.approx(1.0)
    assert density.cross_section(region, (10.01, 6.5), "x") is None
    assert density.cross_section(region, (5.0, 6.5), "y") == pytest.approx(10.0)


def test_a_hand_calculation(tmp_path):
    # Metal2 L: arm A is 10 x 1.2 um from the origin and arm B is 0.8 um wide from x = 9.2 up to y = 8. A separate
    # Metal2 strap lies at y = 2 to 3 for x = -1 to 9.1, 0.1 um clear of B.
    # Leg 1 runs along A at y = 0.6 from x = 0 to 9. Every vertical line across it also crosses the strap, but the
    # strap is another piece, so the cross-section is A's 1.2 um and not 2.2 um.
    # Leg 2 is a Via1 array of 3 x 2 cuts of 0.19 um at a 0.48 um pitch from (0.3, 0.3), drawn in a child cell. It
    # spans x = 0.3 to 1.45 and y = 0.3 to 0.97, inside the box [0.2, 0.2, 1.6, 1.0], so 6 cuts. A seventh Via1 at
    # x = 1.55 crosses the box edge and a Via2 inside the box is another layer, so neither counts.
    # Leg 3 runs up B at x = 9.6 from y = 0.6 to 8. Below y = 1.2 the cross-section is A's 10 um, above it B's 0.8 um
    # (from y = 2 to 3 too, because the strap stops short of B).
    # Path current 0.5 x 2 mA = 1 mA: leg 1 1 / (2 x 1.2) = 0.416667, leg 2 1 / (6 x 0.4) = 0.416667,
    # leg 3 1 / (2 x 0.8) = 0.625.
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pa_unit")
    metal2, via1, via2 = (layout.layer(density.LAYERS[name], 0) for name in ("Metal2", "Via1", "Via2"))
    for box in ((0, 0, 10, 1.2), (9.2, 0, 10, 8), (-1, 2, 9.1, 3)):
        top.shapes(metal2).insert(db.DBox(*box))
    array = layout.create_cell("vias")
    for column in range(3):
        for row in range(2):
            x, y = 0.48 * column, 0.48 * row
            array.shapes(via1).insert(db.DBox(x, y, x + 0.19, y + 0.19))
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(db.DVector(0.3, 0.3))))
    top.shapes(via1).insert(db.DBox(1.55, 0.3, 1.74, 0.49))
    top.shapes(via2).insert(db.DBox(0.8, 0.8, 0.99, 0.99))
    gds = tmp_path / "pa_unit.gds"
    layout.write(str(gds))

    currents = tmp_path / "currents.json"
    currents.write_text(json.dumps({"cell": "pa_unit", "gds": "pa_unit.gds", "unit": "um", "paths": {"L": {
        "share": 0.5, "legs": [
            {"layers": ["Metal2"], "from": [0.0, 0.6], "to": [9.0, 0.6]},
            {"cut": "Via1", "box": [0.2, 0.2, 1.6, 1.0]},
            {"layers": ["Metal2"], "from": [9.6, 0.6], "to": [9.6, 8.0]},
        ]}}}))
    rows = density.check(gds, density.read_paths(currents), 2.0)

    assert [(row.leg, row.layer) for row in rows] == [(1, "Metal2"), (2, "Via1"), (3, "Metal2")]
    first, vias, third = rows
    assert first.width == pytest.approx(1.2, abs=1e-6)
    assert first.ratio == pytest.approx(1 / 2.4, abs=1e-6)
    assert vias.cuts == 6
    assert vias.ratio == pytest.approx(1 / 2.4, abs=1e-6)
    assert third.width == pytest.approx(0.8, abs=1e-6)
    assert third.ratio == pytest.approx(0.625, abs=1e-6)


# LAYOUT FAULTS

def test_a_missing_layer_is_named(tmp_path):
    gds = write_gds(tmp_path / "pa_unit.gds", {"Metal2": BENCH["Metal2"]})
    with pytest.raises(DensityError, match=r"no Metal3 shapes \(layer 30/0\), which path 'stack', leg 1 names"):
        rows_of(gds, "parallel.json", 1.0)


def test_two_top_cells_fail(tmp_path):
    gds = write_gds(tmp_path / "pa_unit.gds", BENCH, other_top="spare")
    with pytest.raises(DensityError, match="2 top cells"):
        rows_of(gds, "strap.json", 1.0)


def test_a_top_cell_of_another_name_fails(tmp_path):
    gds = write_gds(tmp_path / "pa_unit.gds", BENCH, cell="nocell")
    with pytest.raises(DensityError, match="the top cell is nocell, not pa_unit"):
        rows_of(gds, "strap.json", 1.0)


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(DensityError, match="no such GDS file"):
        rows_of(tmp_path / "none.gds", "strap.json", 1.0)


# INPUT FAULTS

@pytest.mark.parametrize("case, message", [
    ("missing_key.json", r"missing_key\.json: path 'strap', leg 1: no key 'to'"),
    ("bad.json", r"bad\.json: not valid JSON"),
    ("diagonal.json", r"diagonal\.json: path 'strap', leg 1: keys 'from' and 'to': .* not parallel to x or y"),
    ("share_zero.json", r"share_zero\.json: path 'strap': key 'share' is 0,"),
    ("share_high.json", r"share_high\.json: path 'strap': key 'share' is 1\.01,"),
    ("unknown_layer.json", r"unknown_layer\.json: path 'strap', leg 1: key 'layers': 'Metal9' is not one of"),
])
def test_bad_current_paths_fail(case, message):
    with pytest.raises(DensityError, match=message):
        density.read_paths(DENSITY / case)


def test_a_missing_top_key_fails(tmp_path):
    data = json.loads((DENSITY / "strap.json").read_text())
    del data["cell"]
    path = tmp_path / "currents.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DensityError, match=r"currents\.json: no key 'cell'"):
        density.read_paths(path)


@pytest.mark.parametrize("case, leg, message", [
    ("strap.json", {"layers": ["Metal2", 3], "from": [0, 0.5], "to": [10, 0.5]}, r"key 'layers': 3 is not one of"),
    ("strap.json", {"layers": ["Metal2"], "from": [0, 0.5], "to": [0, 0.5]}, "has no length"),
    ("strap.json", {"layers": ["Metal2"], "from": [0, "a"], "to": [10, 0.5]}, r"key 'from': .* is not a point"),
    ("vias.json", {"cut": ["Via1"], "box": [0, 0, 1.6, 1]}, r"key 'cut': \['Via1'\] is not one of"),
    ("vias.json", {"cut": "Via1", "box": [0, 0, 0, 1]}, r"key 'box': .* has no area"),
    ("vias.json", {"cut": "Via1"}, r"leg 1: no key 'box'"),
])
def test_bad_legs_fail(tmp_path, case, leg, message):
    data = json.loads((DENSITY / case).read_text())
    next(iter(data["paths"].values()))["legs"] = [leg]
    path = tmp_path / "currents.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DensityError, match=message):
        density.read_paths(path)


def test_a_layer_the_run_never_meets_fails(bench, tmp_path):
    data = json.loads((DENSITY / "neck.json").read_text())
    data["paths"]["neck"]["legs"][0]["layers"] = ["Metal2", "Metal3"]
    path = tmp_path / "currents.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DensityError, match="path 'neck', leg 1: the run never lies on Metal3"):
        density.check(bench, density.read_paths(path), 1.0)


@pytest.mark.parametrize("case, message", [
    ("no_line", r"no_line/typical/post\.log: no line idc_gating_ma"),
    ("garbled", r"garbled/typical/post\.log, line 3: idc_gating_ma '8x\.9978' is not a number"),
])
def test_bad_post_logs_fail(case, message):
    with pytest.raises(DensityError, match=message):
        density.gating_current(DENSITY / case)


def test_no_corner_fails(tmp_path):
    with pytest.raises(DensityError, match="no such load-pull folder"):
        density.gating_current(tmp_path / "loadpull")
    (tmp_path / "loadpull").mkdir()
    with pytest.raises(DensityError, match="no corner folders"):
        density.gating_current(tmp_path / "loadpull")
    (tmp_path / "loadpull" / "typical").mkdir()
    with pytest.raises(DensityError, match=r"typical/post\.log: can't be read"):
        density.gating_current(tmp_path / "loadpull")


# COMMAND LINE

def test_the_report_passes_and_fails(bench, capsys):
    case = str(DENSITY / "order_ab.json")
    assert density.main(["--gds", str(bench), "--currents", case, "--current-ma", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "current: 2.000 mA, given by --current-ma"
    assert lines[-1] == "density: PASS, worst ratio 0.600 (neck, Metal2)"

    assert density.main(["--gds", str(bench), "--currents", case, "--current-ma", "4.5"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == ("density: FAIL, worst ratio 1.350 (neck, Metal2), above 1: "
                                                        "neck, Metal2 1.350; vias, Via1 1.125")


def test_the_report_takes_the_load_pull_current(bench, capsys):
    assert density.main(["--gds", str(bench), "--currents", str(DENSITY / "strap.json"),
                         "--loadpull", str(DENSITY / "loadpull_last")]) == 1
    out = capsys.readouterr().out
    assert out.startswith("current: 86.998 mA, idc_gating_ma of corner typical in ")
    assert out.splitlines()[-1].startswith("density: FAIL, worst ratio 43.499 (strap, Metal2)")


@pytest.mark.parametrize("argument", ["abc", "0", "nan"])
def test_a_bad_current_fails(bench, capsys, argument):
    assert density.main(["--gds", str(bench), "--currents", str(DENSITY / "strap.json"),
                         "--current-ma", argument]) == 1
    assert "--current-ma" in capsys.readouterr().err


def test_the_module_runs(bench):
    done = subprocess.run([sys.executable, "-m", "anole.density", "--gds", str(bench), "--currents",
                           str(DENSITY / "strap.json"), "--current-ma", "1.5"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "density: PASS, worst ratio 0.750 (strap, Metal2)"
