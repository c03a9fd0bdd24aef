import importlib.util
import json
import re
import subprocess
import sys

import klayout.db as db
import pytest

from anole import density, design, netlist, sizing
from conftest import DESIGN, ROOT, edited, instances
from test_netlist import write_design

pytestmark = pytest.mark.kit

GENERATOR = ROOT / "layout" / "pa_unit.py"
PCELLS = {"npn13G2": "npn13G2", "cmim": "cap_cmim", "rsil": "rsil", "rppd": "rppd"}
EMWIND = (33, 0)


def sized(design_path, folder):
    """The sizing file that a build would write for the cell file, its sizes as written there."""
    path = folder / sizing.FILE
    sizing.write(path, "pa_unit", sizing.from_file(design_path), design_path)
    return path


def draw(design_path, gds):
    subprocess.run([sys.executable, str(GENERATOR), "--design", str(design_path), "--out", str(gds),
                    "--paths", str(gds.parent / "paths.json"), "--currents", str(gds.parent / "currents.json"),
                    "--sizing", str(sized(design_path, gds.parent))], check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def drawn_counts(layout):
    counts = {}
    for instance in layout.top_cell().each_inst():
        model = PCELLS.get(instance.cell.name.split("$")[0])
        if model:
            counts[model] = counts.get(model, 0) + 1
    emitters = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*EMWIND))).merged().count()
    return counts, emitters


def refused(tmp_path, case):
    # runs the generator on an edited design that it must refuse, and returns its message
    write_design(tmp_path, edited(case))
    gds = tmp_path / "out.gds"
    cell_file = tmp_path / "cells" / "pa_unit.toml"
    result = subprocess.run([sys.executable, str(GENERATOR), "--design", str(cell_file), "--out", str(gds),
                             "--sizing", str(sized(cell_file, tmp_path))], capture_output=True, text=True)
    assert result.returncode != 0
    assert not gds.exists()
    return result.stderr


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(DESIGN, tmp_path_factory.mktemp("layout") / "pa_unit.gds")


def test_every_current_path_of_the_drawing_traces(drawn, tmp_path_factory):
    folder = max(tmp_path_factory.getbasetemp().glob("layout*"))
    paths = density.read_paths(folder / "currents.json")
    rows = density.check(folder / "pa_unit.gds", paths, current_ma=1.0)
    params = design.load(DESIGN)
    names = {row.path for row in rows}
    for row in range(params["q1_devices"]):
        assert {f"Q1 emitter row {row}", f"Q1 collector row {row}"} <= names
    for row in range(params["q2_devices"]):
        assert f"Q2 collector row {row}" in names
    # a share of the whole current passes every layer change of the ground and output paths
    layers = {row.layer for row in rows}
    assert {"Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2", "TopMetal1", "TopMetal2"} <= layers


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    top = drawn.top_cell()
    text = netlist.render(design.load(DESIGN), "pa_unit.toml")
    ports = re.search(r"^\.subckt \S+ (.*)$", text, re.M).group(1).split()
    found = {}
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        if info.datatype != 25:
            continue
        metal = db.Region(top.begin_shapes_rec(drawn.layer(info.layer, 0)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                assert not (probe & metal).is_empty(), f"{shape.text.string} is not on metal"
                found[shape.text.string] = info.layer
    assert sorted(found) == sorted(ports)


def test_device_count_equals_the_netlist(drawn):
    params = design.load(DESIGN)
    text = netlist.render(params, "pa_unit.toml")
    counts, emitters = drawn_counts(drawn)
    assert counts == instances(text)
    assert emitters == params["nx"] * (params["q1_devices"] + params["q2_devices"])


def test_every_size_agrees_between_netlist_and_layout(drawn):
    # MIM plates on layer 36/0 and poly resistor bodies on 128/0, w x l, read back from the GDS against the
    # instance lines of the netlist
    params = design.load(DESIGN)
    text = netlist.render(params, "pa_unit.toml")
    top = drawn.top_cell()

    def boxes(layer):
        region = db.Region(top.begin_shapes_rec(drawn.layer(*layer))).merged()
        return sorted(sorted((round(box.width() * drawn.dbu, 3), round(box.height() * drawn.dbu, 3)))
                      for box in (polygon.bbox() for polygon in region.each()))

    def listed(models):
        found = []
        for line in text.splitlines():
            words = line.split()
            if words and words[0].startswith("X") and any(word in models for word in words):
                values = dict(word.split("=", 1) for word in words if "=" in word)
                found.append(sorted((round(float(values["w"].replace("e-6", "")), 3),
                                     round(float(values["l"].replace("e-6", "")), 3))))
        return sorted(found)

    assert boxes((36, 0)) == listed({"cap_cmim"})
    assert boxes((128, 0)) == listed({"rsil", "rppd"})


def test_the_generator_takes_its_sizes_from_the_sizing_file(tmp_path):
    # the cell file says Nx = 8, the sizing file Nx = 4, and the drawing follows the sizing file
    path = sized(DESIGN, tmp_path)
    data = json.loads(path.read_text())
    data["sizes"]["core.nx"] = 4
    path.write_text(json.dumps(data))
    gds = tmp_path / "four.gds"
    subprocess.run([sys.executable, str(GENERATOR), "--design", str(DESIGN), "--out", str(gds), "--sizing", str(path),
                    "--paths", str(tmp_path / "paths.json"), "--currents", str(tmp_path / "currents.json")],
                   check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(gds))
    params = design.load(DESIGN)
    assert drawn_counts(layout)[1] == 4 * (params["q1_devices"] + params["q2_devices"])


@pytest.mark.parametrize("edit, says", [
    (lambda data: data["sizes"].pop("core.nx"), "core.nx: missing key in the sizing file"),
    (lambda data: data["sizes"].update({"core.width": 1}), "core.width is not a size"),
    (lambda data: data["sizes"].update({"core.nx": 1}), "core.nx: 1 out of range, must be at least 2"),
], ids=["missing size", "unknown size", "size out of range"])
def test_a_bad_sizing_file_stops_the_generator_with_the_key(tmp_path, edit, says):
    path = sized(DESIGN, tmp_path)
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    result = subprocess.run([sys.executable, str(GENERATOR), "--design", str(DESIGN), "--out", str(tmp_path / "x.gds"),
                             "--sizing", str(path)], capture_output=True, text=True)
    assert result.returncode != 0 and says in result.stderr
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("case, key", [
    ({"set": {"kit": "nokit"}}, "kit"),
    ({"set": {"core.q1_devices": 0}}, "core.q1_devices"),
    ({"set": {"ballast.rppd_w_um": "wide"}}, "ballast.rppd_w_um"),
    ({"drop": "bypass.mim_l_um"}, "bypass.mim_l_um"),
    ({"set": {"core.nx": 1}}, "core.nx: 1 out of range, must be at least 2"),
])
def test_generator_stops_with_the_key(tmp_path, case, key):
    assert key in refused(tmp_path, case)


def test_the_longest_ballast_stays_within_reach(tmp_path):
    # the ballast hangs beside the input landing, high enough that the PCell's longest rppd still fits
    write_design(tmp_path, edited({"set": {"ballast.rppd_l_um": 1000.0}}))
    layout = draw(tmp_path / "cells" / "pa_unit.toml", tmp_path / "long.gds")
    drawn = layout.top_cell().dbbox()
    assert -design.LAYOUT_REACH_UM <= drawn.bottom and drawn.top <= design.LAYOUT_REACH_UM


def test_counts_follow_a_smaller_design(tmp_path):
    write_design(tmp_path, edited({"set": {"core.q1_devices": 3, "core.q2_devices": 3, "core.nx": 4}}))
    counts, emitters = drawn_counts(draw(tmp_path / "cells" / "pa_unit.toml", tmp_path / "small.gds"))
    assert (counts["npn13G2"], emitters) == (6, 24)


@pytest.mark.parametrize("case, keys", [
    ({"set": {"bypass.damping_w_um": 60.0}}, "bypass.damping_w_um, bypass.mim_w_um: the bypass top plate"),
    ({"set": {"bypass.damping_w_um": 20.0}}, "bypass.damping_w_um, core.nx: the ground tab"),
    ({"set": {"bypass.damping_w_um": 0.5}}, "bypass.damping_w_um, bypass.damping_l_um: no room for TopVia1"),
    # the bypass hangs below the damping resistor, so both devices reach out and both are named
    ({"set": {"bypass.damping_l_um": 1000.0}},
     "bypass.damping_w_um, bypass.damping_l_um, bypass.mim_w_um, bypass.mim_l_um: the drawing spans"),
    ({"set": {"dc_block.mim_w_um": 1000.0, "dc_block.mim_l_um": 1.14}}, "dc_block.mim_w_um, dc_block.mim_l_um: the"),
], ids=["damping wider than the bypass", "damping into the ground tab", "damping too narrow for its vias",
        "damping beyond reach", "DC block beyond reach"])
def test_a_geometry_conflict_names_its_keys(tmp_path, case, keys):
    message = refused(tmp_path, case)
    assert message.startswith(f"layout: {keys}") and "Traceback" not in message


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("pa_unit_layout", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("where, owned, fails", [
    (999.99, True, False), (1000.01, True, True), (-1000.01, True, True), (1000.01, False, True),
], ids=["just inside", "just outside to the right", "just outside to the left", "wiring just outside"])
def test_the_reach_of_a_drawing(generator, where, owned, fails):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    part = layout.create_cell("part")
    part.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DVector(0, 0))))
    wire = db.DBox(min(0, where), 0, max(0, where), 1)
    (part if owned else top).shapes(layout.layer(8, 0)).insert(wire)
    owners = {part.cell_index(): ("a.size",), layout.create_cell("other").cell_index(): ("b.size",)}
    if not fails:
        generator.refuse_outside(top, owners)
        return
    with pytest.raises(generator.GeometryError) as caught:
        generator.refuse_outside(top, owners)
    assert str(caught.value).startswith("a.size: " if owned else "a.size, b.size: ")
