import json
import re

import klayout.db as db
import numpy as np
import pytest

from anole import density, wiring
from anole.wiring import Span, WiringError
from conftest import CASES

WIRING = CASES / "wiring"
INDUCTANCES = {"bypass": 60.0, "emitter": 12.0, "output": 21.0}


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pa_unit")
    for layer, boxes in shapes.items():
        index = layout.layer(density.LAYERS[layer], 0)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def write_paths(path, legs):
    data = {"cell": "pa_unit", "gds": "pa_unit.gds", "unit": "um", "paths": {"test": {"share": 1.0, "legs": legs}}}
    path.write_text(json.dumps(data))
    return density.read_paths(path)


def ohms(tmp_path, shapes, legs, cuts=None, sheets=wiring.SHEETS):
    gds = write_gds(tmp_path / "pa_unit.gds", shapes)
    paths = write_paths(tmp_path / "currents.json", legs)
    cuts = wiring.read_cuts(WIRING / "typical.itf") if cuts is None else cuts
    legs, _, _ = wiring.measure(gds, paths, cuts, sheets)
    return [leg.ohm for leg in legs]


STRAP = {"layers": ["Metal2"], "from": [0, 0.5], "to": [10, 0.5]}


# ONE LEG

def test_a_metal2_strap_of_ten_squares_is_0_88_ohm(tmp_path):
    assert ohms(tmp_path, {"Metal2": [(0, 0, 10, 1)]}, [STRAP]) == [pytest.approx(0.88, rel=1e-6)]


def test_two_layers_in_parallel_halve_it(tmp_path):
    leg = {**STRAP, "layers": ["Metal2", "Metal3"]}
    shapes = {"Metal2": [(0, 0, 10, 1)], "Metal3": [(0, 0, 10, 1)]}
    assert ohms(tmp_path, shapes, [leg]) == [pytest.approx(0.44, rel=1e-6)]


def test_a_neck_adds_its_squares(tmp_path):
    # 9 squares at 1 um and a 1 um long neck of 0.5 um, 2 squares
    shapes = {"Metal2": [(0, 0, 4, 1), (4, 0.25, 5, 0.75), (5, 0, 10, 1)]}
    assert ohms(tmp_path, shapes, [STRAP]) == [pytest.approx(11 * 0.088, rel=2e-3)]


def test_three_via1_cuts_are_a_third_of_one(tmp_path):
    # the fourth cut crosses the edge of the box and is not counted
    cuts = [(0.2, 0.4, 0.39, 0.59), (0.68, 0.4, 0.87, 0.59), (1.16, 0.4, 1.35, 0.59), (1.5, 0.4, 1.69, 0.59)]
    leg = {"cut": "Via1", "box": [0, 0, 1.6, 1]}
    assert ohms(tmp_path, {"Via1": cuts}, [leg]) == [pytest.approx(3.0)]


def test_a_layer_without_sheet_resistance_fails(tmp_path):
    sheets = {layer: ohm for layer, ohm in wiring.SHEETS.items() if layer != "Metal2"}
    with pytest.raises(WiringError, match="no sheet resistance for Metal2"):
        ohms(tmp_path, {"Metal2": [(0, 0, 10, 1)]}, [STRAP], sheets=sheets)


def test_a_cut_without_resistance_fails(tmp_path):
    cuts = {cut: value for cut, value in wiring.read_cuts(WIRING / "typical.itf").items() if cut != "Via1"}
    leg = {"cut": "Via1", "box": [0, 0, 1, 1]}
    with pytest.raises(WiringError, match="no cut resistance for Via1"):
        ohms(tmp_path, {"Via1": [(0.2, 0.2, 0.39, 0.39)]}, [leg], cuts=cuts)


def test_a_run_off_the_metal_fails(tmp_path):
    with pytest.raises(WiringError, match="can't be traced"):
        ohms(tmp_path, {"Metal2": [(0, 0, 4, 1), (5, 0, 10, 1)]}, [STRAP])


# CUT RESISTANCE FROM THE ITF

def test_the_itf_gives_ohm_per_cut_and_its_line():
    cuts = wiring.read_cuts(WIRING / "typical.itf")
    assert cuts["Via1"][0] == 9.0 and cuts["Via1"][1].endswith("line 9")
    assert cuts["TopVia2"][0] == 1.1
    assert "Cont" not in cuts


@pytest.mark.parametrize("case, message", [("no_topvia2.itf", "no VIA line for TopVia2"),
                                           ("garbled.itf", "RPV 'two' is not a number"),
                                           ("missing.itf", "can't be read")])
def test_a_missing_or_garbled_cut_figure_fails(case, message):
    with pytest.raises(WiringError, match=message):
        wiring.read_cuts(WIRING / case)


@pytest.mark.kit
def test_the_kit_itf_gives_9_ohm_per_via1():
    assert wiring.read_cuts()["Via1"][0] == 9.0


# ROWS

def test_a_shared_conductor_counts_the_rows_it_carries():
    profiles = {("bus", 1): (np.arange(0, 1001, 10), np.full(100, 0.01))}    # 1 ohm over 1000 dbu
    key = ("metal", ("Metal1",), "y", 0)
    far, near = Span("bus", 1, key, 0, 1000), Span("bus", 1, key, 500, 1000)
    family = [far, near]
    assert wiring.weighted_ohm(far, family, profiles) == pytest.approx(0.5 * 1 + 0.5 * 2)
    assert wiring.weighted_ohm(near, family, profiles) == pytest.approx(0.5 * 2)


def row_paths(rows, skip=None):
    entry = {"share": 0.5, "legs": [{"cut": "Via1", "box": (0, 0, 1, 1)}]}
    return {f"{kind} row {row}": entry for kind in wiring.KINDS for row in range(rows) if kind != skip}


@pytest.mark.parametrize("paths, message", [({**row_paths(2), "Q3 emitter row 0": {}}, "neither a row path"),
                                            (row_paths(2, skip="Q2 base"), "no Q2 base row paths"),
                                            ({**row_paths(2), "Q1 base row 2": {}}, "every kind needs rows")])
def test_a_path_that_is_not_understood_fails(paths, message):
    with pytest.raises(WiringError, match=message):
        wiring.split_paths({"paths": paths})


def test_a_feeder_without_its_shared_paths_fails():
    rows, shared, _ = wiring.split_paths({"paths": row_paths(2)})
    with pytest.raises(WiringError, match="no ground plate paths"):
        wiring.attach(rows, shared, 0.001)


@pytest.mark.parametrize("values, worst", [({0: 0.2, 1: 0.3}, 1), ({0: 0.3, 1: 0.2}, 0)])
def test_the_worst_row_is_the_largest_in_either_order(values, worst):
    assert wiring.worst_row(values) == (worst, values[worst])


@pytest.mark.parametrize("values", [{}, {0: 0.2, 1: float("nan")}])
def test_no_worst_row_without_finite_values(values):
    with pytest.raises(WiringError):
        wiring.worst_row(values)


def test_the_collector_band_is_shared_between_q1_and_q2():
    pins = wiring.pin_ohms({"Q1 emitter": 0.5, "Q1 collector": 0.2, "Q1 base": 0.4, "Q2 collector": 0.7,
                            "Q2 base": 4.0})
    assert pins["Q1"]["collector"] + pins["Q2"]["emitter"] == pytest.approx(0.2)
    assert (pins["Q1"]["emitter"], pins["Q2"]["collector"], pins["Q2"]["base"]) == (0.5, 0.7, 4.0)


# NETLIST

PINS = [wiring.pin_ohms({"Q1 emitter": 0.5, "Q1 collector": 0.2, "Q1 base": 0.4, "Q2 collector": 0.7,
                         "Q2 base": 4.0 + row}) for row in range(2)]


def elements(text):
    return [line.split() for line in text.splitlines() if line[:1].upper() in ("X", "R", "L", "C")]


def nodes(words):
    return words[1:5] if words[0].upper().startswith("X") else words[1:3]


def test_each_device_pin_gets_exactly_one_series_resistor():
    text = wiring.rewrite((WIRING / "extracted.spice").read_text(), PINS, INDUCTANCES)
    lines = elements(text)
    devices = [words for words in lines if "npn13g2" in (word.lower() for word in words)]
    assert len(devices) == 4
    far = {"Q1": ("mid", "b1", "Q1E"), "Q2": ("Q2C", "VB2", "mid")}
    for row, words in enumerate(devices):
        group = "Q1" if row < 2 else "Q2"
        for pin, node, end in zip(wiring.PINS, words[1:4], far[group]):
            touching = [other for other in lines if node in nodes(other)]
            assert len(touching) == 2
            resistor = next(other for other in touching if other[0].startswith("R"))
            assert set(resistor[1:3]) == {node, end}
            assert float(resistor[3]) == pytest.approx(PINS[row % 2][group][pin])
    assert ["LQ1E", "Q1E", "GND", "12.0000p"] in lines
    assert ["LQ2C", "Q2C", "RF_OUT", "21.0000p"] in lines
    assert ["LBYP", "BYPG", "GND__l1t1", "60.0000p"] in lines
    assert re.search(r"^X1 byp BYPG cap_cmim", text, re.M)


@pytest.mark.parametrize("case, pins, message", [("no_q2.spice", PINS, "0 Q2 instances"),
                                                 ("extracted.spice", PINS * 2, "2 Q1 instances")])
def test_a_netlist_without_the_expected_devices_fails(case, pins, message):
    with pytest.raises(WiringError, match=message):
        wiring.rewrite((WIRING / case).read_text(), pins, INDUCTANCES)


def test_resistance_alone_leaves_the_bypass_and_the_nets_as_they_were():
    text = wiring.rewrite((WIRING / "extracted.spice").read_text(), PINS, None)
    lines = elements(text)
    assert not [words for words in lines if words[0].startswith("L")]
    assert re.search(r"^X1 byp GND__l1t1 cap_cmim", text, re.M)
    assert ["RX4_e", "X4_e", "GND", "0.5"] in lines
    assert ["RX6_c", "X6_c", "RF_OUT", "0.7"] in lines


def test_inductance_alone_adds_no_resistor():
    text = wiring.rewrite((WIRING / "extracted.spice").read_text(), None, INDUCTANCES)
    lines = elements(text)
    assert not [words for words in lines if re.match(r"RX\d+_", words[0])]
    assert ["X4", "mid", "b1", "Q1E", "GND", "npn13g2", "nx=8"] in lines
    assert ["X6", "Q2C", "VB2", "mid", "GND", "npn13g2", "nx=8"] in lines
