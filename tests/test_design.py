import math

import pytest

from anole import design, spice
from conftest import CASES, CORNERS, DESIGN, PARAMS, edited, limit_cases
from test_netlist import write_design


def test_default_design_loads():
    assert design.load(DESIGN)["cell"] == "pa_unit"


# KEYS AND SECTIONS

@pytest.mark.parametrize("case, says", [
    ({"set": {"design.vdd_v": 1.2}}, "design.vdd_v: unknown key in section [design]"),
    ({"set": {"bench.settle_time_ns": 50.0}}, "bench.settle_time_ns: unknown key in section [bench]"),
    ({"set": {"biass": {"vb2_v": 1.5}}}, "[biass]: unknown section"),
    ({"set": {"vdd_v": 1.2}}, "vdd_v: unknown key at the top of the file"),
    ({"set": {"bias": 3}}, "bias: must be a table"),
    ({"set": {"loads": {"peak_y1_ms": [40.0, 17.3]}}}, "[loads]: unknown section"),
], ids=["unknown key", "misspelt key", "unknown section", "unknown top key", "section not a table",
        "typed loads, which come from the trajectory"])
def test_a_key_or_section_the_loader_does_not_read_fails(case, says):
    with pytest.raises(design.DesignError) as caught:
        design.check(edited(case))
    assert says in str(caught.value)


def test_a_misspelt_key_names_the_likely_one():
    with pytest.raises(design.DesignError, match=r"did you mean settle_ns\?"):
        design.check(edited({"set": {"bench.settle_time_ns": 50.0}}))
    with pytest.raises(design.DesignError, match=r"did you mean bias\?"):
        design.check(edited({"set": {"biass": {"vb2_v": 1.5}}}))


@pytest.mark.parametrize("key", [f"{section}.{key}" for section, keys in design.SECTIONS.items() for key in keys])
def test_every_listed_key_is_read(key):
    # a key listed but never read would pass the unknown-key check and still be ignored
    with pytest.raises(design.DesignError, match=f"{key.replace('.', '[.]')}: missing key"):
        design.check(edited({"drop": key}))


def test_the_design_file_holds_every_listed_key_and_no_other():
    data = edited({})
    assert sorted(key for key in data if key not in design.SECTIONS) == sorted(design.TOP_KEYS)
    assert {section: set(data[section]) for section in design.SECTIONS} == \
        {section: set(keys) for section, keys in design.SECTIONS.items()}


@pytest.mark.parametrize("text, says", [
    ("", "the file is empty"),
    ("\n  \n", "the file is empty"),
    ("# only a comment\n", "the file holds only comments and no key"),
], ids=["empty", "blank lines", "comments"])
def test_an_empty_cell_file_says_so(tmp_path, text, says):
    path = tmp_path / "pa_unit.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=says):
        design.load(path)


@pytest.mark.parametrize("values, says", [
    ([-20.0, -12.0], "holds 2 numbers, must hold at least 3"),
    ([-20.0], "holds 1 number, must hold at least 3"),
])
def test_a_staircase_too_short_counts_in_words_that_fit(values, says):
    with pytest.raises(design.DesignError) as caught:
        design.check(edited({"set": {"bench.staircase_dbm": values}}))
    assert str(caught.value).endswith(says)


def test_the_rows_load_points_are_the_plans_on_the_trajectory():
    # Y1'(1) = 40 + j17.3 mS, Y2'(1) its conjugate, and 10 mS at the resistive crossing of 6 dB (b = 0.866)
    loads = design.load(DESIGN)["loads"]
    assert loads["peak_y1"] * 1e3 == pytest.approx(40 + 17.32j, abs=0.01)
    assert loads["peak_y2"] == loads["peak_y1"].conjugate()
    assert loads["backoff"] * 1e3 == pytest.approx(10.0, abs=0.01)


def test_a_cell_key_unlike_the_file_name_fails(tmp_path):
    write_design(tmp_path, edited({"set": {"cell": "foo"}}))
    with pytest.raises(design.DesignError, match="cell: 'foo' must equal the file's name 'pa_unit'"):
        design.load(tmp_path / "cells" / "pa_unit.toml")


@pytest.mark.parametrize("case", limit_cases(), ids=lambda case: case["name"])
def test_limit_case(case):
    data = edited(case)
    if "error" in case:
        with pytest.raises(design.DesignError, match=case["error"].replace(".", r"\.")) as caught:
            design.check(data)
        assert case.get("says", "") in str(caught.value)
    else:
        design.check(data)


def test_garbled_file_fails(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text('kit = "ihp-sg13g2"\n[core\nq1_devices = 6\n')
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(broken)


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="can't be read"):
        design.load(tmp_path / "absent.toml")


def simulate_mim(tmp_path, section, w_um, l_um, f0_hz):
    deck = (CASES / "mim_capacitance.sp").read_text()
    for key, value in (("SECTION", section), ("WIDTH", f"{w_um}e-6"), ("LENGTH", f"{l_um}e-6"), ("F0", f"{f0_hz:g}")):
        deck = deck.replace(key, value)
    found = spice.run(deck, tmp_path / section, "mim")
    return spice.need(found, ["c_pf", "x_ohm"], tmp_path / section / "mim.out")


@pytest.mark.kit
def test_the_least_bypass_stays_under_3_ohm_at_bcs(tmp_path):
    # square MIM of exactly BYPASS_MIN_PF by the estimate, simulated at the corner of least capacitance
    side = (-4 * design.MIM_PF_PER_UM + math.sqrt(16 * design.MIM_PF_PER_UM ** 2 + 4 * design.MIM_PF_PER_UM2
                                                   * design.BYPASS_MIN_PF)) / (2 * design.MIM_PF_PER_UM2)
    assert design.mim_pf(side, side) == pytest.approx(design.BYPASS_MIN_PF, rel=1e-9)
    _, reactance = simulate_mim(tmp_path, "cap_bcs", round(side, 3), round(side, 3), PARAMS["f0_hz"])
    assert reactance < 3.0


@pytest.mark.kit
def test_mim_estimate_against_the_kit_model(tmp_path):
    params = design.load(DESIGN)
    size = params["bypass_w_um"], params["bypass_l_um"], params["f0_hz"]
    typical, _ = simulate_mim(tmp_path, "cap_typ", *size)
    assert math.isclose(design.mim_pf(*size[:2]), typical, rel_tol=0.01)
    _, reactance = simulate_mim(tmp_path, "cap_bcs", *size)
    assert reactance < 3.0


def test_the_design_vcc_is_the_typical_corners():
    # VCC of the benches comes from the locked corners; the design's own value must not drift from the typical one
    assert design.load(DESIGN)["vcc_v"] == CORNERS["typical"]["params"]["vcc"]


# BENCH DECKS OUTSIDE SIGNOFF

@pytest.mark.kit
def test_a_bench_deck_gets_the_corner_and_the_netlist_after_its_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title of the bench\n.include $ROOT/build/pa_unit/bench.inc\nVCC supply 0 {vcc}\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt pa_unit a b\n.ends\n")
    lines = spice.bench(deck, "slow_hot", netlist, root=tmp_path).splitlines()
    assert lines[0] == "title of the bench"
    assert ".temp 85" in lines and f".param vcc={CORNERS['slow_hot']['params']['vcc']:g}" in lines
    assert lines.index(f".include {netlist.resolve()}") < lines.index(f".include {tmp_path.resolve()}/build/pa_unit/bench.inc")
    assert not any("$ROOT" in line for line in lines)


@pytest.mark.parametrize("problem", ["no deck", "empty deck", "no netlist"])
def test_a_bench_deck_without_its_files_fails(tmp_path, problem):
    deck, netlist = tmp_path / "bench.sp", tmp_path / "cell.spice"
    if problem != "no deck":
        deck.write_text("" if problem == "empty deck" else "title\n")
    if problem != "no netlist":
        netlist.write_text(".subckt pa_unit a b\n.ends\n")
    with pytest.raises(spice.SpiceError, match={"no deck": "can't be read", "empty deck": "is empty",
                                                  "no netlist": "no such netlist"}[problem]):
        spice.bench(deck, "typical", netlist, root=tmp_path)
