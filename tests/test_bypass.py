import math

import pytest

from anole import bypass, design, netlist, stability
from conftest import CASES, DESIGN, PARAMS

BENCH = CASES / "stability_bench.inc"
PATHS = CASES / "inductance_paths.json"
INDUCTANCES = {"bypass": 0.0, "emitter": 12.1, "output": 21.0}
SERIES = bypass.Network(bypass.square_mim(1.1), series_ohm=5.0)
LEG = bypass.Network(bypass.square_mim(2.29), leg_ohm=3.0, leg=bypass.square_mim(1.0))
BARE = bypass.Network(bypass.square_mim(4.6))
RSIL = bypass.Network(bypass.square_mim(1.1), rsil_l_um=2.3)


@pytest.fixture(scope="module")
def cell_text():
    return netlist.render(design.load(DESIGN), "pa_unit.toml")


def cell_lines(text):
    start = text.index(".subckt pa_unit")
    return [line.strip() for line in text[start:text.index(".ends", start)].splitlines()]


def measured(re_zout, mu=0.6, gain=10.0):
    return {"re_zout": (re_zout, 30e9), "mu": (mu, 5e9), "gain_db": gain, "folder": "run"}


# MIM SIZES

def test_the_middle_mim_is_the_design_bypass():
    mim = bypass.square_mim(2.29)
    assert mim.side_um == PARAMS["bypass_w_um"] == PARAMS["bypass_l_um"]
    assert mim.pf == pytest.approx(design.mim_pf(39.0, 39.0))


@pytest.mark.parametrize("pf", [1.0, 1.1, 2.0, 4.6])
def test_a_mim_is_the_nearest_on_the_grid(pf):
    mim = bypass.square_mim(pf)
    for side in (mim.side_um - bypass.SIDE_STEP_UM, mim.side_um + bypass.SIDE_STEP_UM):
        assert abs(mim.pf - pf) <= abs(design.mim_pf(side, side) - pf)


# NETLIST EDIT

def test_a_series_network_replaces_the_damping_resistor_and_the_mim(cell_text):
    lines = cell_lines(bypass.place(cell_text, SERIES))
    assert not any(line.startswith("XRDAMP") for line in lines)
    assert "RDAMP VB2 BYP 5" in lines
    assert [line for line in lines if line.startswith("XCBYP")] == ["XCBYP BYP GND cap_cmim w=27e-6 l=27e-6"]


def test_a_leg_lands_beside_the_mim_on_the_loop(cell_text):
    values = {**INDUCTANCES, "bypass": 20.0}
    text = stability.rewrite(cell_text, values, PARAMS["q1_devices"], PARAMS["q2_devices"])
    lines = cell_lines(bypass.place(text, LEG))
    assert "XCBYP VB2 BYPG cap_cmim w=39e-6 l=39e-6" in lines
    assert "RLEG VB2 BYPLEG 3" in lines
    assert "XCLEG BYPLEG BYPG cap_cmim w=25.8e-6 l=25.8e-6" in lines
    assert "LBYP BYPG GND 20.0000p" in lines
    assert not any(line.startswith(("XRDAMP", "RDAMP")) for line in lines)


def test_a_bare_mim_and_a_kit_rsil(cell_text):
    assert "XCBYP VB2 GND cap_cmim w=55.3e-6 l=55.3e-6" in cell_lines(bypass.place(cell_text, BARE))
    lines = cell_lines(bypass.place(cell_text, RSIL))
    assert "XRDAMP VB2 BYP GND rsil w=5e-6 l=2.3e-6" in lines
    assert "XCBYP BYP GND cap_cmim w=27e-6 l=27e-6" in lines


@pytest.mark.parametrize("change", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XRDAMP")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XCBYP")),
    lambda text: text.replace("XRDAMP VB2 BYP", "XRDAMP VB2 BYPX"),
    lambda text: text.replace("XCBYP BYP GND cap_cmim", "XCBYP BYP GND rsil"),
    lambda text: text.replace("XCBYP BYP GND", "XCBYP BYP GND cap_cmim w=1e-6 l=1e-6\nXCBYP BYP GND"),
    lambda text: text.replace(".ends pa_unit", ""),
    lambda text: text.replace(".subckt pa_unit", ".subckt other"),
    lambda text: text.replace("XCBLK RF_IN B1", "XCBLK RF_IN BYPLEG"),
    lambda text: "",
], ids=["no XRDAMP", "no XCBYP", "XRDAMP on another node", "XCBYP not a cmim", "two XCBYP", "no .ends",
        "no pa_unit", "leg node taken", "empty"])
def test_a_netlist_without_the_bypass_fails(cell_text, change):
    with pytest.raises(bypass.BypassError):
        bypass.place(change(cell_text), SERIES)


# VERDICTS

@pytest.mark.parametrize("least, holds", [(1e-3, True), (0.0, False), (-1e-3, False)])
def test_re_zout_just_either_side_of_zero(least, holds):
    assert bypass.holds(least) is holds
    results = {(SERIES, 10.0, corner): measured(5.0) for corner in bypass.CORNERS}
    results[(SERIES, 10.0, "fast_cold")] = measured(least)
    assert bypass.loop_verdicts(results, SERIES, loops=(10.0,)) == {10.0: holds}


@pytest.mark.parametrize("least", [math.nan, math.inf, None, "1.0", True])
def test_a_figure_that_is_not_a_number_fails(least):
    with pytest.raises(bypass.BypassError):
        bypass.holds(least)


def test_a_run_that_did_not_run_does_not_hold_and_a_missing_one_fails():
    results = {(SERIES, 0.0, corner): measured(5.0) for corner in bypass.CORNERS}
    results[(SERIES, 0.0, "slow_hot")] = {"error": "ngspice is not on PATH"}
    assert bypass.loop_verdicts(results, SERIES, loops=(0.0,)) == {0.0: False}
    del results[(SERIES, 0.0, "typical")]
    with pytest.raises(bypass.BypassError, match="no run"):
        bypass.loop_verdicts(results, SERIES, loops=(0.0,))


@pytest.mark.parametrize("verdicts", [
    {0.0: True, 10.0: True, 15.0: False, 20.0: False},
    {20.0: False, 15.0: False, 10.0: True, 0.0: True},
], ids=["rising", "falling"])
def test_the_largest_tolerated_loop_in_either_order(verdicts):
    assert bypass.tolerated(verdicts) == 10.0


def test_a_loop_that_holds_past_a_failure_is_not_credited():
    verdicts = {30.0: True, 0.0: True, 10.0: False, 20.0: True}
    assert bypass.tolerated(verdicts) == 0.0
    assert bypass.held_above(verdicts) == [20.0, 30.0]


def test_no_loop_that_holds_gives_none_not_zero():
    verdicts = {0.0: False, 10.0: True}
    assert bypass.tolerated(verdicts) is None
    assert bypass.held_above(verdicts) == [10.0]
    with pytest.raises(bypass.BypassError):
        bypass.tolerated({})


def test_the_table_says_none():
    loops = (0.0, 10.0)
    results = {}
    for corner in bypass.CORNERS:
        results[(SERIES, 0.0, corner)] = measured(2.0, gain=9.5)
        results[(SERIES, 10.0, corner)] = measured(-1.0)
        results[(BARE, 0.0, corner)] = measured(-0.5)
        results[(BARE, 10.0, corner)] = measured(-2.0)
    rsil = {corner: {2.3: 5.0} for corner in bypass.CORNERS}
    text = bypass.table([SERIES, BARE], results, INDUCTANCES, 11.0, "python -m anole.bypass", rsil, loops=loops)
    assert text.startswith("Generated by python -m anole.bypass.")
    summary = text[:text.index("EVERY RUN")].splitlines()
    rows = {line[:38].strip(): line[38:].split() for line in summary if line.startswith(("1.10", "4.60"))}
    assert rows[SERIES.name][:2] == ["0", "9.50"]
    assert rows[BARE.name][0] == "none"


# NGSPICE

@pytest.mark.kit
def test_one_run_in_ngspice(tmp_path):
    bench = stability.check_bench(BENCH)
    case = (SERIES, 20.0, "typical")
    result = bypass.one_run(case, PARAMS, netlist.render(PARAMS, "pa_unit.toml"), INDUCTANCES, bench, tmp_path)
    folder = tmp_path / bypass.folder_name(*case)
    assert result["folder"] == folder.name
    assert "RDAMP VB2 BYP 5" in (folder / "cell.spice").read_text()
    assert result["bias_ma"] == pytest.approx(PARAMS["q1_quiescent_ma"], rel=stability.BIAS_TOLERANCE)
    assert 0 < result["gain_db"] < 30
    assert all(math.isfinite(value) for value in (*result["mu"], *result["re_zout"]))


@pytest.mark.kit
def test_without_ngspice_the_study_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    code = bypass.main(["--bench", str(BENCH), "--paths", str(PATHS), "--runs", str(tmp_path / "runs"),
                        "--out", str(tmp_path / "table.txt")])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines[-1].startswith("bypass: FAIL (") and "ngspice is not on PATH" in lines[-1]
    assert not (tmp_path / "table.txt").exists()
