import math

import pytest

from anole import design
from conftest import DESIGN, edited, limit_cases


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
