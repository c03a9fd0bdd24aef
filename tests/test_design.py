import math

import pytest

from anole import design, spice
from conftest import CASES, DESIGN, edited, limit_cases


def test_default_design_loads():
    params = design.load(DESIGN)
    assert params["q1_devices"] * params["nx"] == 48
    assert params["q2_devices"] * params["nx"] == 48
    assert design.mim_pf(params["bypass_w_um"], params["bypass_l_um"]) >= design.BYPASS_MIN_PF


@pytest.mark.parametrize("case", limit_cases(), ids=lambda case: case["name"])
def test_limit_case(case):
    data = edited(case)
    if "error" in case:
        with pytest.raises(design.DesignError, match=case["error"].replace(".", r"\.")):
            design.check(data)
    else:
        design.check(data)


def test_bypass_capacitance_against_area():
    # 39 um x 39 um at 1.5 fF/um2 plus 40 aF/um of edge
    assert math.isclose(design.mim_pf(39, 39), 1.5e-3 * 1521 + 40e-6 * 156, rel_tol=1e-9)
    assert 2.2 < design.mim_pf(39, 39) < 2.4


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


def test_mim_estimate_against_the_kit_model(tmp_path):
    params = design.load(DESIGN)
    size = params["bypass_w_um"], params["bypass_l_um"], params["f0_hz"]
    typical, _ = simulate_mim(tmp_path, "cap_typ", *size)
    assert math.isclose(design.mim_pf(*size[:2]), typical, rel_tol=0.01)
    _, reactance = simulate_mim(tmp_path, "cap_bcs", *size)
    assert reactance < 3.0
