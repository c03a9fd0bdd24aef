import math
import os
import tomllib

import numpy as np
import pytest

from anole import attempts, terminated
from conftest import CASES, PARAMS, ROOT

F0 = PARAMS["f0_hz"]
PERIOD = 1 / F0
PERIODS = PARAMS["kick_periods"]
FACTOR = PARAMS["kick_decay"]
KICK = 2 * PERIOD


def ringing(sigma, amplitude=0.01, frequency=F0, periods=PERIODS, offset=0.3):
    """A response that rings at frequency with envelope exp(-sigma t) after a kick at KICK, on a DC offset."""
    time = np.arange(0, KICK + (periods + 2) * PERIOD, PERIOD / terminated.STEPS_PER_PERIOD)
    after = np.clip(time - KICK, 0, None)
    values = offset + np.where(time >= KICK, amplitude * np.exp(-sigma * after) * np.sin(2 * math.pi * frequency
                                                                                         * after), 0.0)
    return time, values


def measured(sigma, factor=FACTOR, **kwargs):
    time, values = ringing(sigma, **kwargs)
    return terminated.decay(time, values, KICK, PERIOD, PERIODS, factor)


# THE DECAY AND ITS LIMIT

def test_the_limit_from_the_design_inputs_against_a_calculation():
    # a mode at f0 falling by kick_decay within kick_periods has a loaded Q of pi N / ln(factor)
    q = math.pi * PERIODS / math.log(FACTOR)
    assert q == pytest.approx(12.7, abs=0.05)


@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False)])
def test_a_decay_just_past_and_just_short_of_the_stated_factor(share, passed):
    # the ringing's own decay, read by the check, against a factor just under and just over it
    sigma = math.log(FACTOR) / (PERIODS * PERIOD)
    found = measured(sigma)
    result = measured(sigma, factor=found["decay"] * share)
    assert result["passed"] is passed
    assert result["verdict"] == "decays" if passed else result["verdict"].startswith("rings on")


def test_the_decay_read_matches_the_envelope():
    # peak near the first crest, last amplitude near the envelope two periods before the end of the window
    sigma = 0.2 / PERIOD
    found = measured(sigma)
    expected = 1 / math.exp(-sigma * (PERIODS - 2) * PERIOD)
    assert found["decay"] == pytest.approx(expected, rel=0.3)


def test_a_growing_response_fails():
    found = measured(-0.05 / PERIOD)
    assert not found["passed"] and found["verdict"].startswith("grows")


def test_a_steady_ringing_fails():
    found = measured(0.0)
    assert not found["passed"]


def test_a_slow_drift_is_not_ringing():
    time = np.arange(0, KICK + (PERIODS + 2) * PERIOD, PERIOD / 50)
    values = 0.3 + np.where(time >= KICK, 0.01 * (1 - np.exp(-(time - KICK) / (20 * PERIOD))), 0.0)
    values[(time >= KICK) & (time < KICK + PERIOD / 10)] += 0.02
    found = terminated.decay(time, values, KICK, PERIOD, PERIODS, FACTOR)
    assert found["passed"], found["verdict"]


def test_a_response_too_small_to_judge_fails():
    found = measured(1 / PERIOD, amplitude=terminated.PEAK_LEAST_V / 2)
    assert not found["passed"] and "too small" in found["verdict"]


def test_a_table_short_of_the_window_fails():
    time, values = ringing(1 / PERIOD, periods=PERIODS - 3)
    with pytest.raises(terminated.TerminatedError, match="not the period before the kick"):
        terminated.decay(time, values, KICK, PERIOD, PERIODS, FACTOR)


@pytest.mark.parametrize("order", [("typical", "fast_cold"), ("fast_cold", "typical")])
def test_the_worst_of_two_unequal_decays_in_both_orders(order):
    decays = {"typical": 5e3, "fast_cold": 2e3}
    results = {name: {"decay": decays[name]} for name in order}
    assert terminated.worst(results)[0] == "fast_cold"


def test_worst_of_nothing_fails():
    with pytest.raises(terminated.TerminatedError):
        terminated.worst({})


def test_the_summary_counts_kicks_that_fail_and_runs_that_did_not_run():
    good = {"nodes": {label: {"passed": True} for label in terminated.NODES}}
    bad = {"nodes": {label: {"passed": label == "b1"} for label in terminated.NODES}}
    cases = [("typical", "rest", 1, "peak_y1"), ("typical", "rest", 2, "peak_y1"), ("typical", "rest", 1, "backoff")]
    assert terminated.summary(cases[:1], {cases[0]: good}, FACTOR) == "terminated stability: PASS"
    line = terminated.summary(cases, {cases[0]: good, cases[1]: bad, cases[2]: {"error": "x"}}, FACTOR)
    assert "2 of 6 kicks do not decay" in line and "1 of 3 runs did not run" in line


# TABLES

def write_kick(path, rows, header="time v(a) v(b) v(c)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_a_kick_table_reads(tmp_path):
    path = write_kick(tmp_path / "kick.txt", [[k * 1e-12, 1.0, 2.0, 3.0] for k in range(5)])
    time, columns = terminated.read_kick(path)
    assert len(time) == 5 and [column[0] for column in columns] == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("rows, header, message", [
    (None, "time v(a) v(b) v(c)", "no kick table"),
    ([], "time v(a) v(b) v(c)", "holds no rows"),
    ([[0, 1, 2, 3], [1e-12, 1, 2]], "time v(a) v(b) v(c)", "line 3 is garbled"),
    ([[0, 1, 2, 3], [1e-12, 1, 2, float("nan")]], "time v(a) v(b) v(c)", "line 3 is garbled"),
    ([[0, 1, 2, 3], [1e-12, 1, 2, 3]], "time v(a) v(b)", "is not time and 3 voltages"),
    ([[1e-12, 1, 2, 3], [0, 1, 2, 3]], "time v(a) v(b) v(c)", "run backwards"),
])
def test_a_missing_or_garbled_kick_table_fails(tmp_path, rows, header, message):
    path = tmp_path / "kick.txt"
    if rows is not None:
        write_kick(path, rows + [[2e-12 + k * 1e-12, 1, 2, 3] for k in range(1 if rows else 0)], header)
        if not rows:
            path.write_text(header + "\n")
    with pytest.raises(terminated.TerminatedError, match=message):
        terminated.read_kick(path)


def test_a_repeated_time_keeps_its_last_sample(tmp_path):
    path = write_kick(tmp_path / "kick.txt", [[0, 1, 2, 3], [1e-12, 1, 2, 3], [1e-12, 4, 5, 6], [2e-12, 1, 2, 3]])
    time, columns = terminated.read_kick(path)
    assert list(time) == [0, 1e-12, 2e-12] and list(columns[0]) == [1, 4, 1]


def test_a_garbled_view_table_fails(tmp_path):
    path = tmp_path / "view.txt"
    width = 1 + 4 * len(terminated.PORTS)
    path.write_text(" ".join(["frequency"] + ["v"] * (width - 1)) + "\n" + " ".join(["1e6"] + ["0.5"] * (width - 2))
                    + "\n")
    with pytest.raises(terminated.TerminatedError, match="line 2 is garbled"):
        terminated.read_view(path)
    with pytest.raises(terminated.TerminatedError, match="no one-port view"):
        terminated.read_view(tmp_path / "none.txt")


def test_a_crossing_is_found_with_its_real_part():
    # a series loop of 2 ohm, 100 pH and 0.5 pF crosses zero at 1 / (2 pi sqrt(L C)) = 22.5 GHz
    hz = np.logspace(9, 11, 201)
    omega = 2 * math.pi * hz
    loop = 2 + 1j * (omega * 100e-12 - 1 / (omega * 0.5e-12))
    found = terminated.crossings(hz, loop)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(1 / (2 * math.pi * math.sqrt(100e-12 * 0.5e-12)), rel=1e-3)
    assert found[0][1] == pytest.approx(2.0)


def test_no_crossing_is_none():
    hz = np.logspace(6, 11, 101)
    assert terminated.crossings(hz, 5 + 1j * hz / 1e9) == []


def test_ringing_reads_frequency_and_rate_of_a_known_response():
    sigma = 0.08 / PERIOD
    time, values = ringing(sigma, frequency=0.9 * F0)
    frequency, rate = terminated.ringing(time, values, KICK, PERIOD, 4, PERIODS - 2)
    assert frequency == pytest.approx(0.9 * F0, rel=0.01)
    assert rate == pytest.approx(sigma, rel=0.05)


def test_a_response_without_ringing_fails_the_ringing_reader():
    time = np.arange(0, KICK + (PERIODS + 2) * PERIOD, PERIOD / 50)
    values = np.exp(-np.clip(time - KICK, 0, None) / PERIOD)
    with pytest.raises(terminated.TerminatedError, match="does not ring"):
        terminated.ringing(time, values, KICK, PERIOD, 4, PERIODS - 2)


def test_loop_rate_of_a_series_rlc_against_a_calculation():
    # R / 2L = 2 ohm / 200 pH = 1e10 per s
    hz = np.logspace(9, 11, 2001)
    omega = 2 * math.pi * hz
    loop = 2 + 1j * (omega * 100e-12 - 1 / (omega * 0.5e-12))
    at_hz = terminated.crossings(hz, loop)[0][0]
    assert terminated.loop_rate(hz, loop, at_hz) == pytest.approx(1e10, rel=0.01)


# THE REFERENCE NODE OF THE STAND-INS

def test_reference_node_against_a_calculation():
    # two junctions at 8 uA and 27 C: 2 kT/q / 8 uA = 2 x 25.85 mV / 8 uA = 6.46 kohm
    assert terminated.reference_ohm("typical", PARAMS) == pytest.approx(6463, rel=2e-3)


# RUNS

def test_ngspice_missing_fails_though_listed(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    pending = tmp_path / "pending"
    pending.write_text(f"{terminated.KEY}  listed\n")
    code = terminated.main(["--corners", "typical", "--points", "rest", "--scales", "1", "--loads", "peak_y1",
                            "--runs", str(tmp_path / "runs"), "--pending", str(pending)])
    assert code == 1


def test_a_kick_at_a_node_the_cell_lacks_fails():
    text = "\n".join([".subckt pa_unit RF_IN RF_OUT VB1 VB2 GND", "R1 RF_OUT GND 50", ".ends pa_unit"]) + "\n"
    with pytest.raises(terminated.TerminatedError, match="IKICK_MID is already used"):
        terminated.add_kicks(text.replace("R1", "IKICK_MID"), {"mid": "RF_OUT"}, [1e-12])


# PLANTED CASES ON THE EXTRACTED CELL

def planted(case, plain):
    """A copy of the extracted netlist with the case's patch: each instance of a model in short_models replaced by a
    resistor of short_ohm between its first two nodes, and each shunt placed as an ideal R-C to ground."""
    lines = []
    for line in plain.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(word.lower() in case.get("short_models", []) for word in words):
            lines.append(f"R{words[0]}_SHORT {words[1]} {words[2]} {case['short_ohm']:g}")
        else:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    shunts = [attempts.Shunt(f"PLANT{k}", entry["node"], entry["ohm"], entry["farad"])
              for k, entry in enumerate(case.get("shunt", []))]
    return attempts.place(text, shunts) if shunts else text


def run_planted(tmp_path, case, capsys, netlist=None):
    if netlist is None:
        netlist = tmp_path / "cell.spice"
        netlist.write_text(planted(case, built_extracted().read_text()))
    listing = tmp_path / "pending"
    listing.write_text("# OPEN ITEMS\n")
    code = terminated.main(["--netlist", str(netlist), "--corners", case["corner"], "--points", case["point"],
                            "--scales", str(case["scale"]), "--loads", case["load"], "--runs", str(tmp_path / "runs"),
                            "--pending", str(listing), "--jobs", "1"])
    return code, capsys.readouterr().out.splitlines()


def built_extracted():
    path = ROOT / "build" / "extracted" / "pa_unit.spice"
    if not path.is_file():
        pytest.fail("build/extracted/pa_unit.spice is missing; run make views first")
    return path


def view_line(lines, case):
    name = terminated.case_name(case["corner"], case["point"], case["scale"], case["load"])
    return next(line for line in lines if line.startswith(f"{name}: RF_IN"))


@pytest.mark.kit
@pytest.mark.parametrize("name", [
    pytest.param("oscillating.toml", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="listed miss: miss:terminated:planted_oscillation_stops in signoff/pending")),
    "oscillating_slow_hot.toml",
], ids=["typical", "slow_hot"])
def test_a_planted_oscillating_termination_fails_and_the_view_shows_it(tmp_path, capsys, name):
    case = tomllib.loads((CASES / "terminated" / name).read_text())
    code, lines = run_planted(tmp_path, case, capsys)
    assert case["expect"] == "fail"
    assert code == 1 and lines[-1].startswith("terminated stability: FAIL (") and "do not decay" in lines[-1]
    view = view_line(lines, case).split(": ", 1)[1]
    part = next(part for part in view.split("; ") if part.startswith(case["negative_port"] + " "))
    assert float(part.split("least Re ")[1].split()[0]) < 0


@pytest.mark.kit
def test_a_planted_amply_damped_cell_passes(tmp_path, capsys):
    case = tomllib.loads((CASES / "terminated" / "damped.toml").read_text())
    code, lines = run_planted(tmp_path, case, capsys)
    assert case["expect"] == "pass"
    assert code == 0 and lines[-1] == "terminated stability: PASS"


@pytest.mark.kit
def test_the_kick_rings_as_the_one_port_view_predicts(tmp_path, capsys):
    # a second method at one point, slow_hot at rest with the inductances doubled into peak_y1, where RF_OUT rings
    # and decays: the ringing of the kick at RF_OUT against the one-port view's crossing at RF_OUT, its frequency and
    # the rate R / (dX/domega) of a series loop (7.83 and 9.82 per ns on the sized cell in the run of 2026-12-21)
    case = {"corner": "slow_hot", "point": "rest", "scale": 2, "load": "peak_y1"}
    run_planted(tmp_path, case, capsys, netlist=built_extracted())
    folder = tmp_path / "runs" / terminated.case_name(*case.values())
    time, columns = terminated.read_kick(folder / terminated.KICK_FILE)
    times, _ = terminated.kick_times(PARAMS)
    frequency, rate = terminated.ringing(time, columns[1], times[1], PERIOD, 4, PERIODS - 2)
    hz, ports = terminated.read_view(folder / terminated.VIEW_FILE)
    loop = sum(ports["RF_OUT"])
    at_hz, real = min(terminated.crossings(hz, loop), key=lambda crossing: crossing[1])
    assert real > 0
    assert frequency == pytest.approx(at_hz, rel=0.03)
    assert 1 / 1.5 < rate / terminated.loop_rate(hz, loop, at_hz) < 1.5
