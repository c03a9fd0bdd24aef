import math
import re

import pytest

from anole import device
from conftest import DESIGN, PARAMS, ROOT, edited
from test_netlist import write_design

TABLE = ROOT / "doc" / "devices.txt"
VCC, P_DBM = PARAMS["vcc_v"], PARAMS["p_peak_dbm"]
DEVICES, NX = PARAMS["q1_devices"], PARAMS["nx"]


@pytest.fixture(scope="module")
def typical_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    out = folder / "devices.txt"
    code = device.main(["--corners", "typical", "--jobs", "2", "--out", str(out), "--runs", str(folder / "runs")])
    assert code == 0
    return device.read_table(out)


# TWO-PORT FIGURES

def test_ft_and_fmax_of_a_hybrid_pi_against_a_calculation():
    # gm 100 mS, C 40 fF, r_pi 5 kohm and r_o 2 kohm at 40 GHz: |Y11| = 10.055 mS, so fT = 40 GHz x 9.9452 =
    # 397.81 GHz (gm / (2 pi C) = 397.89 GHz), and U = gm^2 / (4 g_pi g_o) = 0.01 / (4 x 0.2 mS x 0.5 mS) = 25000,
    # so fmax = 40 GHz x 158.11 = 6324.6 GHz
    omega = 2 * math.pi * 40e9
    y11, y12, y21, y22 = complex(2e-4, omega * 40e-15), 0j, complex(0.1, 0), complex(5e-4, 0)
    ft, fmax = device.transit(y11, y12, y21, y22, 40e9)
    assert ft == pytest.approx(397.809e9, rel=1e-5)
    assert fmax == pytest.approx(6324.6e9, rel=1e-4)


def test_a_two_port_without_a_unilateral_gain_is_refused():
    with pytest.raises(device.DeviceError, match="U is not defined"):
        device.unilateral_gain(complex(-1e-3, 1e-3), 0j, complex(0.1, 0), complex(5e-4, 0))


@pytest.mark.kit
def test_ft_against_gm_and_the_input_capacitance(tmp_path):
    # 1 mA per emitter at typical: gm = 62.8 mS from the DC slope at the self-heated temperature and
    # C_pi + C_mu = 32.7 fF from Im(Y11) at 1 GHz, so gm / (2 pi C) = 306 GHz against 308 GHz from |h21| at 40 GHz
    point = device.common_emitter(tmp_path, "typical", device.SPEC_NX, 1e-3 * device.SPEC_NX)
    assert point["f_low_hz"] == pytest.approx(1e9)
    hand = point["gm_s"] / (2 * math.pi * point["c_in_f"])
    assert point["ft_hz"] == pytest.approx(hand, rel=0.25)


# PROCESS SPECIFICATION

@pytest.mark.kit
def test_typical_figures_against_the_process_specification(typical_table):
    # The model gives beta 803 at 0.17 mA per emitter, a peak fT of 353 GHz at 2.75 mA and a peak fmax of
    # 456 GHz at 2.5 mA per emitter, so both just clear their targets of 350 and 450 GHz.
    spec = typical_table["specification"]
    beta = spec["beta"]
    assert beta["min"] == 300 and beta["max"] == 1200
    assert 300 <= beta["typical"] <= 1200 and beta["verdict"] == "within"
    for label, low, target in (("peak fT GHz", 300, 350), ("peak fmax GHz", 400, 450)):
        assert (spec[label]["min"], spec[label]["target"]) == (low, target)
        assert spec[label]["typical"] >= low and spec[label]["verdict"] == "within"
    peaks = typical_table["peaks"]
    assert spec["peak fT GHz"]["typical"] == peaks["peak fT GHz"]["typical"]
    assert 0.1 <= peaks["fT peak at mA per emitter"]["typical"] <= 3.5
    current = spec["peak current per emitter mA"]
    assert current["max"] == 3.5 and current["verdict"] == ("within" if current["typical"] <= 3.5 else "outside")


# LOAD LINE

def test_load_line_of_the_design_against_a_calculation():
    # 18 dBm is 63.096 mW; over a 0.56 V knee from 2.5 V: R_opt = 1.94^2 / (2 x 63.096 mW) = 29.825 ohm,
    # I1 = 65.047 mA, the class-B peak 130.094 mA is 2.0327 mA on each of 64 emitters and needs 38 at 3.5 mA
    line = device.load_line(VCC, 0.56, P_DBM, 8, 8)
    assert line["r_opt_ohm"] == pytest.approx(29.8245, rel=1e-5)
    assert line["i1_a"] == pytest.approx(65.0471e-3, rel=1e-5)
    assert line["peak_per_emitter_a"] == pytest.approx(2.03272e-3, rel=1e-5)
    assert line["emitters_needed"] == 38


@pytest.mark.kit
def test_load_line_of_the_table_against_a_calculation(typical_table):
    knee = typical_table["load_line"]["knee V"]["typical"]
    assert knee == typical_table["knee"][f"VB2 {PARAMS['vb2_v']:.2f} V"]["typical"]
    power = 1e-3 * 10 ** (P_DBM / 10)
    assert typical_table["load_line"]["R_opt ohm"]["typical"] == pytest.approx((VCC - knee) ** 2 / (2 * power),
                                                                              abs=0.01)


def test_a_power_just_past_the_largest_column_names_the_key():
    # 320 emitters at 3.5 mA peak at 1.12 A, so I1 = 0.56 A and P = 0.56 A x 1.94 V / 2 = 27.3496 dBm
    assert device.load_line(VCC, 0.56, 27.34, DEVICES, NX)["emitters_needed"] == device.MAX_EMITTERS
    with pytest.raises(device.DeviceError, match="^design.p_peak_dbm: "):
        device.load_line(VCC, 0.56, 27.36, DEVICES, NX)


@pytest.mark.parametrize("vcc", [0.56, 0.5])
def test_a_supply_that_does_not_clear_the_knee_names_the_key(vcc):
    with pytest.raises(device.DeviceError, match="^design.vcc_v: "):
        device.load_line(vcc, 0.56, P_DBM, DEVICES, NX)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_knee_over_corners_in_both_orders(order):
    # slow_hot has the lower supply and the higher knee
    lines = {"typical": device.load_line(2.5, 0.561, P_DBM, DEVICES, NX),
             "slow_hot": device.load_line(2.375, 0.641, P_DBM, DEVICES, NX)}
    corner, line = device.worst(dict(list(lines.items())[::order]))
    assert corner == "slow_hot" and line["emitters_needed"] == 42


@pytest.mark.parametrize("order", [1, -1])
def test_peak_of_a_sweep_in_both_orders(order):
    sweep = {2.5: {"ft_hz": 352.9e9}, 2.75: {"ft_hz": 353.3e9}, 3.0: {"ft_hz": 352.3e9}}
    assert device.peak(dict(list(sweep.items())[::order]), "ft_hz") == (353.3e9, 2.75)


# READING THE TABLE

def test_the_generated_table_reads_back():
    found = device.read_table(TABLE)
    assert set(found) == set(device.SECTIONS)
    assert list(found["beta"]["beta"]) == list(device.CORNERS)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(device.DeviceError, match="devices.txt: the device table can't be read"):
        device.read_table(tmp_path / "devices.txt")


def test_a_missing_section_fails(tmp_path):
    path = tmp_path / "devices.txt"
    heading = device.SECTIONS["knee"]
    path.write_text(TABLE.read_text().replace(heading + "\n", ""))
    with pytest.raises(device.DeviceError, match=f"no section {heading}"):
        device.read_table(path)


@pytest.mark.parametrize("garble", [
    lambda line: re.sub(r"\d", "o", line, count=1),
    lambda line: line.rsplit(maxsplit=1)[0],
], ids=["letter for a digit", "value dropped"])
def test_a_garbled_line_fails(tmp_path, garble):
    lines = TABLE.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("R_opt ohm"))
    lines[index] = garble(lines[index])
    path = tmp_path / "devices.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(device.DeviceError, match=f"line {index + 1}: "):
        device.read_table(path)


# INPUTS

def test_a_made_up_kit_is_named(tmp_path, capsys):
    write_design(tmp_path, edited({"set": {"kit": "nokit"}}))
    code = device.main(["--design", str(tmp_path / "cells" / DESIGN.name), "--runs", str(tmp_path / "runs")])
    out = capsys.readouterr()
    assert code == 1
    assert "kit: 'nokit' is not supported" in out.err
    assert "Traceback" not in out.err + out.out
    assert not (tmp_path / "runs").exists()
