import math
import re

import pytest

from anole import design, netlist, spice, thermal
from conftest import DESIGN, PARAMS

Q1, Q2 = PARAMS["q1_devices"], PARAMS["q2_devices"]

# Hand-worked case: V_T at 300 K is 25.852 mV, so 10 mA gives gm = 0.38682 S and
# G = 1747 x 2 V x 0.38682 S x 1 mV/K = 1.35154
CASE = dict(rth=1747.0, vce=2.0, ic=10e-3, phi=1e-3, temp_k=300.0)


@pytest.fixture(scope="module")
def cell_text():
    return netlist.render(design.load(DESIGN), "pa_unit.toml")


@pytest.fixture(scope="module")
def shared_text(cell_text):
    # the cell with one mid node for every row, as the first cut drew it
    return re.sub(r"\bMID\d+\b", "MID", cell_text)


def device(name, vce, ic):
    return thermal.Device(name, "Q2", ic, ic / 100, vce, vce * ic, 1.0)


# LOOP GAIN

def test_loop_gain_of_the_hand_worked_case():
    assert thermal.loop_gain(**CASE) == pytest.approx(1.35154, rel=1e-5)


def test_own_emitter_and_base_resistors_degenerate_alike():
    # 1 + 0.38682 x 2 ohm = 1.77363, so G = 1.35154 / 1.77363 = 0.76202; 1000 ohm over beta 500 is the same 2 ohm
    assert thermal.loop_gain(**CASE, r_emitter=2.0) == pytest.approx(0.76202, rel=1e-5)
    assert thermal.loop_gain(**CASE, r_base=1000.0, beta=500.0) == pytest.approx(0.76202, rel=1e-5)


def test_a_base_resistor_over_a_negative_beta_destabilises():
    bare = thermal.loop_gain(**CASE)
    assert thermal.loop_gain(**CASE, r_base=500.0, beta=-1000.0) > bare
    assert math.isinf(thermal.loop_gain(**CASE, r_base=5000.0, beta=-1000.0))


@pytest.mark.parametrize("field, value", [("phi", 0.0), ("phi", -1e-3), ("rth", math.nan), ("ic", math.inf),
                                          ("vce", "2.0")])
def test_a_garbled_figure_is_refused(field, value):
    with pytest.raises(thermal.ThermalError):
        thermal.loop_gain(**{**CASE, field: value})


@pytest.mark.parametrize("where, beta", [("emitter", math.inf), ("base", 500.0)])
def test_ballast_just_under_and_just_over_the_limit(where, beta):
    # (1.35154 / 0.5 - 1) / 0.38682 S = 4.4028 ohm in the emitter, times beta in the base
    value = thermal.ballast(thermal.LIMIT, **CASE, where=where, beta=beta)
    assert value == pytest.approx(4.4028 * (1 if where == "emitter" else beta), rel=1e-4)
    key = "r_emitter" if where == "emitter" else "r_base"
    assert thermal.loop_gain(**CASE, **{key: 0.99 * value}, beta=beta) > thermal.LIMIT
    assert thermal.loop_gain(**CASE, **{key: 1.01 * value}, beta=beta) < thermal.LIMIT


def test_ballast_is_zero_when_not_needed_and_none_over_a_negative_beta():
    assert thermal.ballast(2.0, **CASE, where="emitter") == 0.0
    assert math.isinf(thermal.ballast(0.5, **CASE, where="base", beta=-300.0))
    with pytest.raises(thermal.ThermalError):
        thermal.ballast(2.0, **CASE, where="collector")


# HOTTEST DEVICE

@pytest.mark.parametrize("order", [1, -1])
def test_hottest_device_in_both_orders(order):
    # the cooler device carries more current but sits at a lower V_CE
    devices = [device("XQ2_0", 2.0, 8e-3), device("XQ2_1", 0.6, 20e-3)][::order]
    assert thermal.hottest(devices).name == "XQ2_0"


def test_hottest_device_tie_takes_the_first_and_garbage_fails():
    assert thermal.hottest([device("XQ2_3", 2.0, 8e-3), device("XQ2_4", 2.0, 8e-3)]).name == "XQ2_3"
    with pytest.raises(thermal.ThermalError):
        thermal.hottest([])
    with pytest.raises(thermal.ThermalError):
        thermal.hottest([device("XQ2_0", math.nan, 8e-3)])


# VERDICT

def result(g, probe=0.0):
    row = {"g": g, "g_probe": probe, "device": device("XQ2_0", 2.0, 8e-3)}
    return {"rows": {"Q1": {**row, "g": 0.1, "device": device("XQ1_0", 0.5, 8e-3)}, "Q2": row}}


@pytest.mark.parametrize("g, status", [(0.499, 0), (0.501, 1)])
def test_verdict_just_under_and_just_over(g, status):
    cases = [("fast_cold", "gating")]
    code, line = thermal.verdict(cases, {cases[0]: result(g)}, thermal.Ballast())
    assert code == status
    assert line.startswith("thermal: PASS" if status == 0 else "thermal: FAIL")


def test_verdict_judges_the_larger_of_formula_and_probe():
    cases = [("slow_hot", "gating")]
    assert thermal.verdict(cases, {cases[0]: result(0.3, probe=0.6)}, thermal.Ballast())[0] == 1


def test_a_case_or_a_side_run_that_did_not_run_fails():
    cases = [("typical", "rest"), ("fast_cold", "gating")]
    results = {cases[0]: result(0.1), cases[1]: {"error": "ngspice failed"}}
    code, line = thermal.verdict(cases, results, thermal.Ballast())
    assert code == 1 and "did not run" in line
    assert thermal.verdict(cases[:1], results, thermal.Ballast(), ["the gain at typical"])[0] == 1


# MODEL CARD

CARD = """.subckt npn13G2 c b e bn
.param Nx=1 selft=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ level = 9
{rth}
.ends npn13G2
"""


def test_rth_of_a_card(tmp_path):
    path = tmp_path / "card.lib"
    path.write_text(CARD.format(rth="+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'"))
    assert thermal.card_parameter("rth", 8, path) == pytest.approx(3260 * 0.5 ** 0.9, rel=1e-9)


@pytest.mark.parametrize("line", ["", "+ rth = 'selft*3.26E+03*(4/Ny)'", "+ rth = '__import__(\"os\").getcwd()'",
                                  "+ rth = '-3.26E+03'", "+ rth = 1e3\n+ rth = 2e3", "+ rth = '3.26E+03*(4/'"])
def test_a_missing_or_garbled_rth_fails(tmp_path, line):
    path = tmp_path / "card.lib"
    path.write_text(CARD.format(rth=line))
    with pytest.raises(thermal.ThermalError):
        thermal.card_parameter("rth", 8, path)


def test_a_card_without_the_device_fails(tmp_path):
    path = tmp_path / "card.lib"
    path.write_text(CARD.replace("npn13G2 c b e bn", "npn13G2l c b e bn"))
    with pytest.raises(thermal.ThermalError, match="no .subckt npn13G2"):
        thermal.card_parameter("rth", 8, path)


# CELL NETLIST

def test_the_shared_ballast_is_not_counted_per_device(shared_text):
    groups = thermal.read_devices(shared_text, PARAMS)
    assert [len(groups[group]) for group in thermal.GROUPS] == [Q1, Q2]
    assert thermal.check_arrangement(groups, thermal.Ballast()) is False
    assert thermal.own_ballast("Q1", thermal.Ballast(), None) == (0.0, 0.0)


def test_split_mid_node_pairs_each_q2_with_its_q1(shared_text):
    proposal = thermal.Ballast(q1_base_ohm=1600.0, split_mid=True)
    text = thermal.rewrite(shared_text, proposal, PARAMS)
    groups = thermal.read_devices(text, PARAMS)
    assert all(q2[3] == f"MID_{k}" for k, q2 in enumerate(groups["Q2"]))
    assert thermal.feeding(groups, "XQ2_5") == "XQ1_5"
    assert "XRBAL" not in text and text.count("XCBLK_") == Q1 and text.count(" VB1 B1_") == Q1
    assert thermal.check_arrangement(groups, proposal) is False


def test_a_ballast_of_the_netlist_without_its_value_fails(shared_text):
    text = thermal.rewrite(shared_text, thermal.Ballast(q2_emitter_ohm=5.0), PARAMS)
    with pytest.raises(thermal.ThermalError, match="--q2-emitter-ohm"):
        thermal.check_arrangement(thermal.read_devices(text, PARAMS), thermal.Ballast())


def test_a_half_ballasted_group_fails(shared_text):
    text = shared_text.replace("XQ1_3 MID B1 GND", "XQ1_3 MID B1_3 GND")
    with pytest.raises(thermal.ThermalError, match="some Q1 bases"):
        thermal.own_nodes(thermal.read_devices(text, PARAMS))


def test_eight_block_mims_make_the_one():
    side = thermal.block_side_um(30.0, 30.0, 8)
    one = design.MIM_PF_PER_UM2 * 900 + design.MIM_PF_PER_UM * 120
    assert 8 * (design.MIM_PF_PER_UM2 * side ** 2 + design.MIM_PF_PER_UM * 4 * side) == pytest.approx(one)


def test_resistor_sizes():
    # rppd: 2 x 35 ohm of ends at 1 um, then (1600 - 70) x 1.006 / 260 = 5.92 um
    assert thermal.resistor_size("rppd", 1600.0) == pytest.approx((1.0, 5.920), abs=1e-3)
    assert thermal.resistor_size("rsil", 5.0)[0] == 5.0
    with pytest.raises(thermal.ThermalError):
        thermal.resistor_size("rsil", 0.01)
    with pytest.raises(thermal.ThermalError):
        thermal.resistor_size("rhigh", 1e4)


def test_unilateral_gain_of_a_known_two_port():
    # Y11 = 20 mS, Y21 = 100 mS, Y22 = 10 mS into 40 mS: 0.1^2 x 0.04 / (0.02 x 0.05^2) = 8, so 9.03 dB
    y11, y21, y22, z0 = 0.02, 0.1, 0.01, 50.0
    a, d = 1 + y11 * z0, 1 + y22 * z0
    delta = a * d
    s11, s21, s22 = (1 - y11 * z0) * d / delta, -2 * y21 * z0 / delta, a * (1 - y22 * z0) / delta
    assert thermal.unilateral_gain_db(s11, 0.0, s21, s22, 0.04) == pytest.approx(10 * math.log10(8), abs=1e-9)


# RUN OUTPUT

def test_a_missing_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: {"vbe_v": 0.8, "dvbe_v": 1e-3})
    with pytest.raises(spice.SpiceError, match="dib_a"):
        thermal.run_device(tmp_path / "device", "typical", 8, 1e-3, 0.6, 0.0)


def test_a_garbled_slope_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: {"vbe_v": 0.8, "dvbe_v": -1e-3, "dib_a": 1e-8})
    with pytest.raises(thermal.ThermalError, match="does not rise"):
        thermal.run_device(tmp_path / "device", "typical", 8, 1e-3, 0.6, 0.0)


def test_a_rise_off_the_card_fails(tmp_path):
    hot = thermal.Device("XQ2_0", "Q2", 10e-3, 1e-5, 2.0, 20e-3, 20e-3 * 1800.0)
    with pytest.raises(thermal.ThermalError, match="rth = 1800"):
        thermal.evaluate_device(tmp_path, "typical", PARAMS, {}, hot, 1747.0, thermal.Ballast())


def test_gating_currents_missing_or_garbled(tmp_path):
    with pytest.raises(thermal.ThermalError, match="--gating-ma"):
        thermal.gating_currents(tmp_path, ["slow_hot"])
    (tmp_path / "slow_hot").mkdir()
    (tmp_path / "slow_hot" / "post.log").write_text("idc_gating_ma = many\n")
    with pytest.raises(thermal.ThermalError):
        thermal.gating_currents(tmp_path, ["slow_hot"])
    with pytest.raises(thermal.ThermalError):
        thermal.parse_gating(["slow_hot:52"])
    assert thermal.parse_gating(["slow_hot=51.9"]) == {"slow_hot": 51.9}


def test_main_fails_when_rth_can_not_be_read(monkeypatch, capsys, tmp_path):
    def no_rth(nx):
        raise thermal.ThermalError("card.lib: 0 lines give rth in .subckt npn13G2, expected 1")

    netlist_path = tmp_path / "pa_unit.spice"
    netlist_path.write_text(netlist.render(design.load(DESIGN), "pa_unit.toml"))
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    monkeypatch.setattr(thermal, "card_rth", no_rth)
    assert thermal.main(["--netlist", str(netlist_path), "--runs", str(tmp_path / "runs")]) == 1
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("thermal: FAIL") and "rth" in last


def test_main_fails_without_a_netlist(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    assert thermal.main(["--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path / "runs")]) == 1
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("thermal: FAIL") and "netlist can't be read" in last


# KIT

@pytest.mark.kit
def test_rth_of_the_kit_card():
    assert thermal.card_rth(PARAMS["nx"]) == pytest.approx(3260 * (4 / PARAMS["nx"]) ** 0.9, rel=1e-6)


@pytest.mark.kit
def test_every_device_rises_by_the_card_rth(cell_text, tmp_path):
    groups = thermal.read_devices(cell_text, PARAMS)
    op = thermal.run_op(tmp_path / "op", "typical", PARAMS, cell_text, groups, PARAMS["q1_quiescent_ma"])
    card = thermal.card_rth(PARAMS["nx"])
    assert len(op["devices"]) == Q1 + Q2
    for item in op["devices"].values():
        assert item.rise / item.power == pytest.approx(card, rel=thermal.RTH_TOLERANCE)


@pytest.mark.kit
def test_phi_by_both_temperature_paths_at_27_c(tmp_path):
    # At 27 C the card's own temperature and the driven thermal node agree; phi of the kit is near
    # (EA - V_BE) / T + XIS k / q - TNF V_BE = 0.92 mV/K at 1.4 mA
    values = {}
    for driven in (False, True):
        cold, hot = (thermal.run_device(tmp_path / f"{driven}{rise}", "typical", PARAMS["nx"], 1.375e-3, 0.6, rise,
                                        driven) for rise in (-2.5, 2.5))
        values[driven] = -(hot["vbe_v"] - cold["vbe_v"]) / 5.0
    assert values[False] == pytest.approx(0.92e-3, rel=0.03)
    assert values[True] == pytest.approx(values[False], rel=0.02)
