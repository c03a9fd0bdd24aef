import math

import pytest

from anole import vccs, vccs_spice
from anole.tables import TableError

TOLERANCE = 0.02
VCC = 2.5
BIAS = 0.55
AMPLITUDE = 0.8


def compare(load, folder):
    cell = vccs.Cell(vccs.Device(), VCC, BIAS, AMPLITUDE)
    theory = vccs.solve(cell, load)
    found = vccs_spice.run(cell, load, folder)
    power = f"P1 ngspice {found['p_fund_w'] * 1e3:.4f} mW, vccs {theory.p_out * 1e3:.4f} mW"
    current = f"I_DC ngspice {found['i_dc_a'] * 1e3:.4f} mA, vccs {theory.i_dc * 1e3:.4f} mA"
    assert found["p_fund_w"] == pytest.approx(theory.p_out, rel=TOLERANCE), power
    assert found["i_dc_a"] == pytest.approx(theory.i_dc, rel=TOLERANCE), current
    # the phasor catches a swapped sense of the load's reactance, which the power alone would not
    phasor = f"V1 ngspice {found['v_fund']:.4f} V, vccs {theory.voltage:.4f} V"
    assert abs(found["v_fund"] - theory.voltage) < TOLERANCE * abs(theory.voltage), phasor


# AGREEMENT WITH THE HARMONIC-BALANCE SOLVER

@pytest.mark.kit
def test_reactive_load_into_the_knee(tmp_path):
    compare(30 - 20j, tmp_path)


@pytest.mark.kit
def test_resistive_load(tmp_path):
    compare(50.0, tmp_path)


# BAD INPUTS

@pytest.mark.parametrize("load, message", [
    (-5 + 10j, "negative real part"),
    (complex(math.nan, 0), "NaN"),
    (-20j, "purely reactive"),
])
def test_bad_load_fails(load, message, tmp_path):
    cell = vccs.Cell(vccs.Device(), VCC, BIAS, AMPLITUDE)
    with pytest.raises(ValueError, match=message):
        vccs_spice.run(cell, load, tmp_path)
    assert not (tmp_path / "params.inc").exists()


# BAD TABLES

def test_garbled_table_fails(tmp_path):
    table = tmp_path / "vccs_load.txt"
    table.write_text(" time vcol idev\n 0.0 2.5 0.01\n 1.0e-13 2.4 garbage\n 2.0e-13 2.3 0.02\n")
    with pytest.raises(TableError, match="not a number"):
        vccs_spice.figures(table, 50.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="can't be read"):
        vccs_spice.figures(tmp_path / "vccs_load.txt", 50.0)


@pytest.mark.kit
def test_unsettled_run_fails(tmp_path):
    cell = vccs.Cell(vccs.Device(), VCC, BIAS, AMPLITUDE)
    with pytest.raises(TableError, match="not settled"):
        vccs_spice.run(cell, 30 - 20j, tmp_path, periods=60)
