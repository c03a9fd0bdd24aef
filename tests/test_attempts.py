import pytest

from anole import attempts
from anole.attempts import AttemptError, Series, Shunt
from conftest import EXTRACTED, built

CELL = """* two rows
.subckt pa_unit RF_IN RF_OUT VB1 VB2 GND
X1 byp GND cap_cmim l=39u w=39u
X2 VB2 byp GND rsil l=1u w=5u
X3 mid0 b1 GND GND npn13g2 nx=8
X4 mid1 b1 GND GND npn13g2 nx=8
X5 RF_OUT VB2 mid0 GND npn13g2 nx=8
X6 RF_OUT VB2 mid1 GND npn13g2 nx=8
R1 RF_IN b1 6.3
.ends pa_unit
"""


def added(text):
    lines = [line.split() for line in text.splitlines() if line.upper().startswith(("RATT", "CATT"))]
    return {words[0]: words[1:] for words in lines}


# NETLIST EDIT

def test_a_shunt_goes_from_its_node_through_r_and_c_to_ground():
    lines = added(attempts.place(CELL, [Shunt("ATT_OUT", "RF_OUT", 202, 1e-12)]))
    assert lines == {"RATT_OUT": ["RF_OUT", "ATT_OUT_rc", "202"], "CATT_OUT": ["ATT_OUT_rc", "GND", "1e-12"]}


def test_a_shunt_with_a_loop_puts_the_inductor_last():
    text = attempts.place(CELL, [Shunt("ATT_LEG", "VB2", 5, 2e-12, henry=20e-12)])
    assert "RATT_LEG VB2 ATT_LEG_rc 5" in text
    assert "CATT_LEG ATT_LEG_rc ATT_LEG_cl 2e-12" in text
    assert "LATT_LEG ATT_LEG_cl GND 2e-11" in text


def test_a_series_resistor_sits_between_each_q2_base_and_the_bus():
    text = attempts.place(CELL, [Series("ATT_Q2B", "npn13g2", 2, "VB2", 16)])
    assert "X5 RF_OUT ATT_Q2B_0 mid0 GND npn13g2 nx=8" in text
    assert "X6 RF_OUT ATT_Q2B_1 mid1 GND npn13g2 nx=8" in text
    assert added(text) == {"RATT_Q2B_0": ["ATT_Q2B_0", "VB2", "16"], "RATT_Q2B_1": ["ATT_Q2B_1", "VB2", "16"]}
    assert "X3 mid0 b1 GND GND npn13g2 nx=8" in text


def test_the_elements_stay_inside_the_cell():
    text = attempts.place(CELL, [Shunt("ATT_B1", "b1", 797, 2e-12)])
    lines = text.splitlines()
    assert lines.index("RATT_B1 b1 ATT_B1_rc 797") < lines.index(".ends pa_unit")


@pytest.mark.parametrize("edit", [Shunt("ATT_X", "b2", 797, 2e-12), Shunt("ATT_X", "b1", 797, 2e-12, "VSS"),
                                  Series("ATT_X", "npn13g2", 2, "VB3", 16), Series("ATT_X", "cap_cmim", 1, "VB2", 1)])
def test_a_node_the_cell_does_not_have_fails(edit):
    with pytest.raises(AttemptError):
        attempts.place(CELL, [edit])


@pytest.mark.parametrize("text", ["", CELL.replace(".ends pa_unit", ""), CELL.replace("pa_unit RF_IN", "pa_core RF_IN"),
                                  CELL + CELL])
def test_a_missing_or_garbled_netlist_fails(text):
    with pytest.raises(AttemptError):
        attempts.place(text, [Shunt("ATT_OUT", "RF_OUT", 202, 1e-12)])


@pytest.mark.parametrize("value", [0, -5, float("nan"), "202"])
def test_a_value_that_is_not_positive_fails(value):
    with pytest.raises(AttemptError):
        attempts.place(CELL, [Shunt("ATT_OUT", "RF_OUT", value, 1e-12)])


def test_a_name_in_use_fails():
    with pytest.raises(AttemptError):
        attempts.place(CELL, [Shunt("ATT_OUT", "RF_OUT", 202, 1e-12), Shunt("ATT_OUT", "b1", 797, 2e-12)])


def test_mid_nodes_pair_q1_with_q2():
    assert attempts.mid_nodes(CELL) == ["mid0", "mid1"]
    with pytest.raises(AttemptError):
        attempts.mid_nodes(CELL.replace("X6 RF_OUT VB2 mid1", "X6 RF_OUT VB2 mid9"))


# LEAST MU AND VERDICT

def test_the_least_mu_is_found_in_either_order():
    assert attempts.least_mu({"typical": 0.64, "fast_cold": 0.59}) == (0.59, "fast_cold")
    assert attempts.least_mu({"fast_cold": 0.59, "typical": 0.64}) == (0.59, "fast_cold")


@pytest.mark.parametrize("results", [{}, {"typical": float("nan")}, {"typical": None}])
def test_no_mu_or_a_garbled_one_fails(results):
    with pytest.raises(AttemptError):
        attempts.least_mu(results)


def test_mu_just_under_and_just_over_one():
    assert attempts.unconditional(1.001)
    assert not attempts.unconditional(0.999)
    assert not attempts.unconditional(1.0)
    with pytest.raises(AttemptError):
        attempts.unconditional(float("inf"))


# ON THE EXTRACTED CELL

def test_every_attempt_edits_the_extracted_cell_with_inductance():
    text = built(EXTRACTED).read_text()
    loops = {"bypass": 60.0, "emitter": 12.0, "output": 21.0}
    for name, _, edits in attempts.attempts(text):
        cell = attempts.cell_text(text, edits, 1, loops)
        assert "LBYP BYPG" in cell
        assert len(added(cell)) >= 2 * len([edit for edit in edits if isinstance(edit, Shunt)])


@pytest.mark.kit
def test_the_study_lifts_mu_at_typical_without_inductance(tmp_path):
    text = built(EXTRACTED).read_text()
    study = dict((name, edits) for name, _, edits in attempts.attempts(text))["study"]
    plain = attempts.small_signal(attempts.cell_text(text, [], 0, None), tmp_path / "plain", "typical")
    damped = attempts.small_signal(attempts.cell_text(text, study, 0, None), tmp_path / "study", "typical")
    assert plain["mu_min"] < damped["mu_min"] < 1
    assert damped["gain_peak_y1_db"] < plain["gain_peak_y1_db"]
