import csv
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from anole import loadpull
from conftest import PARAMS, ROOT

F0 = PARAMS["f0_hz"]
PERIOD = 1 / F0
RS = 50.0
R_LOAD = 20.0
VCC = PARAMS["vcc_v"]
VB2 = PARAMS["vb2_v"]
PERIODS = 8
OVERDRIVE = 2.0
NO_MARGIN = (F0, RS, PERIODS, 0.0)  # for short staircases that end soon after 3 dB
SAMPLES_PER_PERIOD = 80
LOADS = ("peak_y1", "peak_y2", "backoff")
NAMES = ("src", "drive", "vout", "iout", "ifeed", "vcc", "vb1", "vb2", "ib1", "ib2", "b1")

# Compression 0, 0, 0, 0.5, 1.5, 2.5, 3.5, 4.5 dB, so 1 dB and 3 dB fall halfway between two steps. 3 dB falls at
# 6 dBm of available power, so the gating drive is 8 dBm, halfway between steps 6 and 7.
PINS = [-5.0, -3.0, -1.0, 1.0, 3.0, 5.0, 7.0, 9.0]
GAINS = [15.0, 15.0, 15.0, 14.5, 13.5, 12.5, 11.5, 10.5]
ETA = [0.05, 0.08, 0.12, 0.18, 0.25, 0.32, 0.38, 0.42]
PHASE = [178.5, 179.0, 179.5, 180.5, 181.5, 183.5, 186.5, 190.5]
B1 = [0.85, 0.85, 0.849, 0.847, 0.843, 0.838, 0.830, 0.82]
IB1 = [40e-6, 45e-6, 50e-6, 60e-6, 80e-6, 100e-6, 130e-6, 160e-6]
IB2 = [-3e-6, -2e-6, 0.0, 2e-6, 5e-6, 8e-6, 12e-6, 16e-6]
BASE = dict(gains=GAINS, pins=PINS, eta=ETA, phase_deg=PHASE, b1=B1, ib1=IB1, ib2=IB2)


# SYNTHETIC BENCH OUTPUT

def each(value, count):
    return list(value) if np.ndim(value) else [value] * count


def curve(gains, pins=None, eta=0.4, phase_deg=0.0, psi_deg=0.0, b1=0.85, ib1=40e-6, ib2=-3e-6, vb2=VB2, spur=0.0):
    """One step per gain, with the output power that gives that gain. Scalars hold for every step."""
    count = len(gains)
    pins = pins if pins is not None else [-5.0 + 2 * number for number in range(count)]
    columns = zip(pins, gains, *(each(value, count) for value in (eta, phase_deg, psi_deg, b1, ib1, ib2, vb2, spur)))
    steps = []
    for pin, gain, efficiency, phase, psi, base, current1, current2, cascode, tone in columns:
        p_avs = 1e-3 * 10 ** (pin / 10)
        p_out = p_avs * 10 ** (gain / 10)
        psi = math.radians(psi)
        v = math.sqrt(2 * p_out * R_LOAD)
        steps.append(dict(drive=math.sqrt(8 * RS * p_avs), v=v, i=v / R_LOAD / math.cos(psi), psi=psi,
                          phase=math.radians(phase), ifeed=p_out / (efficiency * VCC), b1=base, ib1=current1,
                          ib2=current2, vb2=cascode, spur=tone))
    return steps


def sampled(start, stop, rng):
    # Jittered by up to 30 % of the spacing, like ngspice's variable step under its cap
    count = max(2, math.ceil((stop - start) / PERIOD * SAMPLES_PER_PERIOD)) + 1
    times = np.linspace(start, stop, count)
    times[1:-1] += rng.uniform(-0.3, 0.3, count - 2) * (stop - start) / (count - 1)
    return times


def columns(times, drive, step):
    omega = 2 * np.pi * F0
    flat = np.ones(len(times))
    return {
        "time": times,
        "src": drive * np.sin(omega * times),
        "drive": drive,
        "vout": VCC + step["v"] * (np.sin(omega * times + step["phase"]) + step["spur"] * np.sin(0.75 * omega * times)),
        "iout": step["i"] * np.sin(omega * times + step["phase"] - step["psi"]) - step["ifeed"],
        "ifeed": step["ifeed"] * flat,
        "vcc": VCC * flat,
        "vb1": 0.9 * flat,
        "vb2": step["vb2"] * flat,
        "ib1": step["ib1"] * flat,
        "ib2": step["ib2"] * flat,
        "b1": step["b1"] * flat,
    }


def waveforms(steps, holds=None, ramp=PERIOD, seed=1):
    """Staircase of the steps, each disturbed in its first period after the ramp."""
    rng = np.random.default_rng(seed)
    holds = holds or [(PERIODS + 2) * PERIOD] * len(steps)
    pieces = []
    start = 0.0
    for number, (step, hold) in enumerate(zip(steps, holds)):
        if number:
            level = steps[number - 1]["drive"]
            times = sampled(start, start + ramp, rng)[1:]
            drive = level + (step["drive"] - level) * (times - start) / ramp
            drive[-1] = step["drive"]
            pieces.append(columns(times, drive, step))
            start += ramp
        times = sampled(start, start + hold, rng)[1 if number else 0:]
        piece = columns(times, np.full(len(times), step["drive"]), step)
        unsettled = times < start + PERIOD
        piece["vout"][unsettled] += 0.5 * step["v"] * np.sin(2 * np.pi * F0 * times[unsettled])
        piece["b1"][unsettled] -= 0.05
        pieces.append(piece)
        start += hold
    return {name: np.concatenate([piece[name] for piece in pieces]) for name in pieces[0]}


def write_table(path, table, scale="time", drop=(), flip=()):
    names = [name for name in table if name not in drop]
    data = np.column_stack([-table[name] if name in flip else table[name] for name in names])
    np.savetxt(path, data, fmt="%.8e", header=" ".join([scale] + names[1:]), comments="")


def write_run(folder, loads=None, setup=(F0, RS, PERIODS, OVERDRIVE)):
    """Writes the setup and three load tables. A load is given as keyword arguments of curve(),
    optionally with holds, ramp, drop, flip and scale."""
    loads = {name: dict(BASE) for name in LOADS} | (loads or {})
    write_table(folder / "loadpull_setup.txt", dict(zip(("time", "f0", "rs", "periods", "overdrive_db"),
                                                        (np.zeros(1), *(np.array([value]) for value in setup)))))
    for name, options in loads.items():
        path = folder / f"loadpull_{name}.txt"
        key = repr(sorted(options.items()))
        if key not in WRITTEN:
            options = dict(options)
            shape = {option: options.pop(option) for option in ("holds", "ramp") if option in options}
            table = {option: options.pop(option) for option in ("scale", "drop", "flip") if option in options}
            write_table(path, waveforms(curve(**options), **shape), **table)
            WRITTEN[key] = path.read_text()
        path.write_text(WRITTEN[key])
    return folder


WRITTEN = {}  # table text by options, to save the time of writing the same table again


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


# RUNS

def run(folder, capsys):
    code = loadpull.main(["--dir", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(folder, capsys):
    code, out, err = run(folder, capsys)
    assert code == 0, err
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def failure(folder, capsys, *words):
    code, out, err = run(folder, capsys)
    assert code != 0 and out == ""
    assert err.startswith("loadpull: ") and err.count("\n") == 1, err
    for word in words:
        assert word in err, err
    return err


def steps_csv(folder, load):
    with (folder / f"loadpull_{load}_steps.csv").open() as stream:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]


def hand_pout(pin, gain):
    return 1e-3 * 10 ** ((pin + gain) / 10)


def halfway(values, step):
    return (values[step - 1] + values[step]) / 2


# OSCILLATION

@pytest.mark.parametrize("spur, fails", [(0.106, True), (0.089, False)])
def test_tone_between_the_harmonics(tmp_path, capsys, spur, fails):
    # A tone at 0.75 f0 of 0.1 times the fundamental is -20 dBc.
    tones = [0.0] * len(GAINS)
    tones[4] = spur
    write_run(tmp_path, {"backoff": BASE | dict(spur=tones)})
    if fails:
        failure(tmp_path, capsys, "backoff", "step 4", "dBc")
    else:
        assert figures(tmp_path, capsys)["spur_dbc"] == pytest.approx(20 * math.log10(spur), abs=0.2)


@pytest.mark.parametrize("overdrive, fails", [(0.5, False), (2.0, True)])
def test_tone_is_judged_up_to_the_gating_step(tmp_path, capsys, overdrive, fails):
    # The tone sits at step 7 (9 dBm), past the 3 dB step. A gating drive of 6.5 dBm ends the judged steps at
    # step 6 (7 dBm); one of 8 dBm takes in step 7.
    tones = [0.0] * len(GAINS)
    tones[-1] = 0.5
    write_run(tmp_path, {"peak_y1": BASE | dict(spur=tones)}, setup=(F0, RS, PERIODS, overdrive))
    if fails:
        failure(tmp_path, capsys, "peak_y1", "step 7", "dBc")
    else:
        assert figures(tmp_path, capsys)["spur_dbc"] < -40


# OUTPUT POWER

def test_output_power_against_hand_value(tmp_path, capsys):
    steps = curve([15.0, 14.0, 11.0, 9.0], psi_deg=[0.0, 30.0, 60.0, 75.0])
    write_run(tmp_path, {"peak_y1": dict(gains=[15.0, 14.0, 11.0, 9.0], psi_deg=[0.0, 30.0, 60.0, 75.0])})
    spacing = np.diff(np.loadtxt(tmp_path / "loadpull_peak_y1.txt", skiprows=1)[:, 0])
    assert spacing.max() > 1.5 * spacing.min()

    figures(tmp_path, capsys)
    rows = steps_csv(tmp_path, "peak_y1")
    assert len(rows) == len(steps)
    for row, step in zip(rows, steps):
        hand = 0.5 * step["v"] * step["i"] * math.cos(step["psi"])
        assert 1e-3 * 10 ** (row["p_out_dbm"] / 10) == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("column, name", [("iout", "P_out"), ("ifeed", "P_dc")])
def test_swapped_current_sign_fails(tmp_path, capsys, column, name):
    write_run(tmp_path, {"peak_y2": BASE | dict(flip=(column,))})
    failure(tmp_path, capsys, "peak_y2", name, "step 0")


def test_figures_against_hand_values(tmp_path, capsys):
    found = figures(write_run(tmp_path), capsys)
    pout = [hand_pout(pin, gain) for pin, gain in zip(PINS, GAINS)]
    ifeed = [power / (eta * VCC) for power, eta in zip(pout, ETA)]
    vcb = [VCC + math.sqrt(2 * power * R_LOAD) - VB2 for power in pout]
    for load in LOADS:
        assert found[f"gain_ss_{load}_db"] == pytest.approx(15.0, abs=0.01)
        assert found[f"op1db_{load}_dbm"] == pytest.approx(16.0, abs=0.01)
        assert found[f"psat_{load}_dbm"] == pytest.approx(18.0, abs=0.01)
        assert found[f"eta_max_{load}_pct"] == pytest.approx(35.0, abs=0.05)
        assert found[f"am_pm_{load}_deg"] == pytest.approx(2.5, abs=0.05)
        assert found[f"vcb_peak_{load}_v"] == pytest.approx(halfway(vcb, 7), abs=0.005)
        assert found[f"vcb_top_{load}_v"] == pytest.approx(vcb[-1], abs=0.005)
        assert found[f"idc_gating_{load}_ma"] == pytest.approx(1e3 * halfway(ifeed, 7), rel=1e-3)
        assert found[f"p3db_avs_{load}_dbm"] == pytest.approx(6.0, abs=0.01)
        assert found[f"droop_b1_{load}_mv"] == pytest.approx(16.0, abs=0.01)
        assert found[f"idc_p3db_{load}_ma"] == pytest.approx(1e3 * halfway(ifeed, 6), rel=1e-3)
    assert found["gating_dbm"] == pytest.approx(6.0 + OVERDRIVE, abs=0.01)
    assert found["ib1_p3db_ua"] == pytest.approx(115.0, abs=0.01)
    assert found["ib2_p3db_max_ua"] == found["ib2_p3db_min_ua"] == pytest.approx(10.0, abs=0.01)
    assert found["idc_max_ma"] == pytest.approx(1e3 * max(ifeed), rel=1e-3)

    rows = steps_csv(tmp_path, "backoff")
    assert [row["step"] for row in rows] == list(range(8))
    assert [row["compression_db"] for row in rows] == pytest.approx([0, 0, 0, 0.5, 1.5, 2.5, 3.5, 4.5], abs=0.01)
    assert [row["phase_deg"] - rows[0]["phase_deg"] for row in rows] == pytest.approx(
        [phase - PHASE[0] for phase in PHASE], abs=0.05)


def test_scale_column_name_is_ignored(tmp_path, capsys):
    write_run(tmp_path, {load: BASE | dict(scale="src") for load in LOADS})
    assert figures(tmp_path, capsys)["op1db_dbm"] == pytest.approx(16.0, abs=0.01)


# PICK OF THE WORST

def varied(kind, strength):
    """Keyword arguments of curve() that move one figure further the worse way as strength grows."""
    if kind == "gain":
        return BASE | dict(gains=[gain - strength for gain in GAINS])
    if kind == "eta":
        return BASE | dict(eta=[eta / (1 + strength) for eta in ETA])
    if kind == "phase":
        return BASE | dict(phase_deg=[PHASE[0] + (1 + strength) * (phase - PHASE[0]) for phase in PHASE])
    if kind == "droop":
        return BASE | dict(b1=[B1[0] - (1 + strength) * (B1[0] - b1) for b1 in B1])
    if kind == "vb2":
        return BASE | dict(vb2=VB2 - 0.3 * strength)
    if kind == "ib1":
        return BASE | dict(ib1=[(1 + strength) * current for current in IB1])
    if kind == "ib2_high":
        return BASE | dict(ib2=[current + 20e-6 * strength for current in IB2])
    if kind == "ib2_low":
        return BASE | dict(ib2=[current - 20e-6 * strength for current in IB2])
    raise KeyError(kind)


PEAK_PICKS = [
    ("op1db_dbm", "op1db_{}_dbm", "gain"),
    ("psat_dbm", "psat_{}_dbm", "gain"),
    ("eta_peak_pct", "eta_max_{}_pct", "eta"),
    ("am_pm_deg", "am_pm_{}_deg", "phase"),
    ("droop_b1_mv", "droop_b1_{}_mv", "droop"),
]


@pytest.mark.parametrize("worse", ["peak_y1", "peak_y2"])
@pytest.mark.parametrize("figure, per_load, kind", PEAK_PICKS, ids=[pick[0] for pick in PEAK_PICKS])
def test_worse_peak_load_is_picked(tmp_path, capsys, figure, per_load, kind, worse):
    # The back-off load is worse still, and must not be picked.
    other = "peak_y2" if worse == "peak_y1" else "peak_y1"
    found = figures(write_run(tmp_path, {worse: varied(kind, 0.5), other: varied(kind, 0.0),
                                         "backoff": varied(kind, 2.0)}), capsys)
    picked, spared, excluded = (found[per_load.format(load)] for load in (worse, other, "backoff"))
    assert abs(picked - spared) > 0.1
    assert abs(excluded - spared) > abs(picked - spared)
    assert found[figure] == picked


THREE_PICKS = [
    ("vcb_peak_v", "vb2", lambda strength: halfway([VCC + math.sqrt(2 * hand_pout(pin, gain) * R_LOAD)
                                                    for pin, gain in zip(PINS, GAINS)], 7) - VB2 + 0.3 * strength),
    ("ib1_p3db_ua", "ib1", lambda strength: 115.0 * (1 + strength)),
    ("ib2_p3db_max_ua", "ib2_high", lambda strength: 10.0 + 20.0 * strength),
    ("ib2_p3db_min_ua", "ib2_low", lambda strength: 10.0 - 20.0 * strength),
    ("idc_max_ma", "eta", lambda strength: 1e3 * hand_pout(PINS[-1], GAINS[-1]) * (1 + strength) / (ETA[-1] * VCC)),
]


@pytest.mark.parametrize("strengths", [(1.0, 0.5, 0.0), (0.0, 1.0, 0.5), (0.5, 0.0, 1.0)])
@pytest.mark.parametrize("figure, kind, hand", THREE_PICKS, ids=[pick[0] for pick in THREE_PICKS])
def test_extreme_of_three_loads_is_picked(tmp_path, capsys, figure, kind, hand, strengths):
    loads = {load: varied(kind, strength) for load, strength in zip(LOADS, strengths)}
    found = figures(write_run(tmp_path, loads), capsys)
    assert found[figure] == pytest.approx(hand(1.0), abs=0.005)
    assert abs(hand(1.0) - hand(0.5)) > 0.1
    if figure == "vcb_peak_v":
        assert found[figure] == max(found[f"vcb_peak_{load}_v"] for load in LOADS)


def test_ib2_extremes_come_from_different_loads(tmp_path, capsys):
    loads = {"peak_y1": varied("ib2_low", 0.5), "peak_y2": varied("ib2_high", 1.0), "backoff": varied("ib2_low", 1.0)}
    found = figures(write_run(tmp_path, loads), capsys)
    assert found["ib2_p3db_max_ua"] == pytest.approx(30.0, abs=0.01)
    assert found["ib2_p3db_min_ua"] == pytest.approx(-10.0, abs=0.01)


# PICKS OVER DRIVE
# Compression 1 dB falls halfway between steps 3 and 4, and 3 dB halfway between steps 5 and 6.

@pytest.mark.parametrize("order", ["peak_y1 lower", "peak_y2 lower"])
def test_efficiency_peak_below_the_3db_crossing(tmp_path, capsys, order):
    # Efficiency peaks at step 4 (1.5 dB of compression) and falls after it, so the figure is a step's value and
    # not the value at the crossing (28.5 %) or at the last step.
    lower = [0.05, 0.08, 0.12, 0.20, 0.30, 0.29, 0.28, 0.27]
    higher = [0.05, 0.08, 0.12, 0.20, 0.33, 0.32, 0.31, 0.30]
    first, second = (lower, higher) if order == "peak_y1 lower" else (higher, lower)
    found = figures(write_run(tmp_path, {"peak_y1": BASE | dict(eta=first), "peak_y2": BASE | dict(eta=second)}),
                    capsys)
    assert found["eta_peak_pct"] == pytest.approx(30.0, abs=0.05)
    assert found["eta_max_peak_y1_pct"] == pytest.approx(100 * max(first), abs=0.05)
    assert found["eta_max_peak_y2_pct"] == pytest.approx(100 * max(second), abs=0.05)


def test_back_off_efficiency_peak_below_the_3db_crossing(tmp_path, capsys):
    eta = [0.05, 0.10, 0.41, 0.39, 0.37, 0.36, 0.35, 0.34]
    found = figures(write_run(tmp_path, {"backoff": BASE | dict(eta=eta)}), capsys)
    assert found["eta_backoff_pct"] == pytest.approx(41.0, abs=0.05)


def test_efficiency_past_the_3db_step_is_not_taken(tmp_path, capsys):
    # Step 6 holds 3.5 dB of compression, so its 45 % lies past the limit, and the crossing reads 35 %.
    eta = [0.05, 0.08, 0.12, 0.20, 0.25, 0.30, 0.40, 0.45]
    found = figures(write_run(tmp_path, {"peak_y1": BASE | dict(eta=eta)}), capsys)
    assert found["eta_max_peak_y1_pct"] == pytest.approx(35.0, abs=0.05)


@pytest.mark.parametrize("order", ["peak_y1 larger", "peak_y2 larger"])
def test_am_pm_of_a_phase_that_falls_with_drive(tmp_path, capsys, order):
    # From 180 degrees the phase falls to 178 (step 3) and 176 (step 4), so 177 at 1 dB: 3 degrees. The other
    # load falls twice as far, to 174 at 1 dB: 6 degrees.
    smaller = [180.0, 179.5, 179.0, 178.0, 176.0, 173.0, 169.0, 164.0]
    larger = [180.0, 179.0, 178.0, 176.0, 172.0, 166.0, 158.0, 148.0]
    first, second = (larger, smaller) if order == "peak_y1 larger" else (smaller, larger)
    found = figures(write_run(tmp_path, {"peak_y1": BASE | dict(phase_deg=first),
                                         "peak_y2": BASE | dict(phase_deg=second)}), capsys)
    assert found["am_pm_deg"] == pytest.approx(6.0, abs=0.05)
    assert found["am_pm_peak_y1_deg"] == pytest.approx(6.0 if order == "peak_y1 larger" else 3.0, abs=0.05)


def test_am_pm_largest_below_the_1db_crossing(tmp_path, capsys):
    # The phase swings up by 3 degrees at step 1 and comes back, so the crossing alone would read 0.5 degrees.
    phase = [180.0, 183.0, 181.0, 180.5, 180.5, 181.0, 182.0, 190.0]
    found = figures(write_run(tmp_path, {"peak_y2": BASE | dict(phase_deg=phase)}), capsys)
    assert found["am_pm_peak_y2_deg"] == pytest.approx(3.0, abs=0.05)


# GATING DRIVE

EARLY = [15.0, 15.0, 15.0, 14.5, 13.5, 12.5, 11.5, 10.5]      # 3 dB at 6 dBm, 18 dBm out
LATE_LOW = [12.0, 12.0, 12.0, 12.0, 11.5, 10.5, 9.5, 8.5]      # 3 dB at 8 dBm, 17 dBm out


@pytest.mark.parametrize("early_load", ["peak_y1", "peak_y2"])
def test_gating_drive_comes_from_the_peak_load_with_less_power(tmp_path, capsys, early_load):
    # The load that saturates lower reaches 3 dB at 8 dBm, so with 0.5 dB of margin the gating drive is 8.5 dBm,
    # not the 6.5 dBm of the other load.
    late_load = "peak_y2" if early_load == "peak_y1" else "peak_y1"
    loads = {early_load: BASE | dict(gains=EARLY), late_load: BASE | dict(gains=LATE_LOW)}
    found = figures(write_run(tmp_path, loads, setup=(F0, RS, PERIODS, 0.5)), capsys)
    assert found[f"psat_{late_load}_dbm"] == pytest.approx(17.0, abs=0.01)
    assert found[f"psat_{early_load}_dbm"] == pytest.approx(18.0, abs=0.01)
    assert found["gating_dbm"] == pytest.approx(8.5, abs=0.01)


@pytest.mark.parametrize("overdrive, error", [(2.99, None), (3.01, "below the gating drive of 9.01 dBm")])
def test_staircase_just_short_of_the_gating_drive(tmp_path, capsys, overdrive, error):
    # 3 dB at 6 dBm and a staircase that ends at 9 dBm
    write_run(tmp_path, setup=(F0, RS, PERIODS, overdrive))
    if error:
        failure(tmp_path, capsys, "staircase ends at 9.00 dBm", error)
    else:
        assert figures(tmp_path, capsys)["gating_dbm"] == pytest.approx(8.99, abs=0.001)


def test_back_off_v_cb_is_read_at_the_gating_drive(tmp_path, capsys):
    # The back-off load reaches 3 dB at -1 dBm, far below the gating drive of 8 dBm, and V_CB goes on rising.
    pins = [-12.0 + 2 * number for number in range(12)]
    gains = [15.0, 15.0, 15.0, 14.5, 13.5, 12.5, 11.5, 10.5, 9.5, 8.5, 7.5, 6.5]
    found = figures(write_run(tmp_path, {"backoff": dict(gains=gains, pins=pins)}), capsys)
    outputs = [VCC + math.sqrt(2 * hand_pout(pin, gain) * R_LOAD) - VB2 for pin, gain in zip(pins, gains)]
    assert found["p3db_avs_backoff_dbm"] == pytest.approx(-1.0, abs=0.01)
    assert found["vcb_peak_backoff_v"] == pytest.approx(outputs[pins.index(8.0)], abs=0.005)
    assert found["vcb_peak_backoff_v"] > halfway(outputs, 6) + 0.1
    assert found["vcb_top_backoff_v"] == pytest.approx(outputs[-1], abs=0.005)
    assert found["vcb_top_backoff_v"] > found["vcb_peak_backoff_v"]


def test_v_cb_that_peaks_below_the_gating_drive(tmp_path, capsys):
    # The cascode base rises with drive faster than the output from step 5, so V_CB peaks at step 5.
    vb2 = [VB2] * 6 + [VB2 + 1.0, VB2 + 2.0]
    outputs = [VCC + math.sqrt(2 * hand_pout(pin, gain) * R_LOAD) - base for pin, gain, base in zip(PINS, GAINS, vb2)]
    found = figures(write_run(tmp_path, {"peak_y2": BASE | dict(vb2=vb2)}), capsys)
    assert max(outputs[6], outputs[7]) < outputs[5]
    assert found["vcb_peak_peak_y2_v"] == pytest.approx(outputs[5], abs=0.005)


# COMPRESSION

@pytest.mark.parametrize("pins, gains, hand", [
    # 2 dB step, then the crossing in a 0.5 dB step: compression 0.4 and 1.2 dB at 2 and 2.5 dBm
    ([-5.0, 0.0, 2.0, 2.5, 5.5, 7.5], [15.0, 15.0, 14.6, 13.8, 11.8, 10.8], 16.6 + 0.75 * (16.3 - 16.6)),
    # 0.5 dB step, then the crossing in a 2 dB step: compression 0.4 and 1.6 dB at 2 and 4 dBm
    ([-5.0, 0.0, 1.5, 2.0, 4.0, 6.0], [15.0, 15.0, 14.9, 14.6, 13.4, 11.8], 16.6 + 0.5 * (17.4 - 16.6)),
], ids=["coarse_then_fine", "fine_then_coarse"])
def test_op1db_between_unequal_steps(tmp_path, capsys, pins, gains, hand):
    found = figures(write_run(tmp_path, {"peak_y1": dict(gains=gains, pins=pins)}, setup=NO_MARGIN), capsys)
    assert found["op1db_peak_y1_dbm"] == pytest.approx(hand, abs=0.01)


def test_compression_counts_from_highest_lower_gain(tmp_path, capsys):
    # Gain expands from 14 dB to 16 dB, so 1 dB compression is at 15 dB of gain, halfway from 1 dBm to 3 dBm
    gains = [14.0, 15.0, 16.0, 15.5, 14.5, 12.8, 11.8]
    found = figures(write_run(tmp_path, {"peak_y1": dict(gains=gains)}), capsys)
    assert found["gain_ss_peak_y1_db"] == pytest.approx(14.0, abs=0.01)
    assert found["op1db_peak_y1_dbm"] == pytest.approx(2.0 + 15.0, abs=0.01)
    assert found["psat_peak_y1_dbm"] == pytest.approx(17.5 + 1.5 / 1.7 * (17.8 - 17.5), abs=0.01)
    rows = steps_csv(tmp_path, "peak_y1")
    assert [row["compression_db"] for row in rows] == pytest.approx([0, 0, 0, 0.5, 1.5, 3.2, 4.2], abs=0.01)


@pytest.mark.parametrize("gains, reached", [([15.0, 15.0, 14.01, 14.01], "0.990"), ([15.0, 15.0, 15.0], "0.000")])
def test_no_1db_compression_fails(tmp_path, capsys, gains, reached):
    write_run(tmp_path, {"peak_y2": dict(gains=gains)})
    failure(tmp_path, capsys, "peak_y2", reached, "never by 1 dB")


def test_1db_compression_just_reached(tmp_path, capsys):
    found = figures(write_run(tmp_path, {"peak_y2": dict(gains=[15.0, 15.0, 13.99, 11.5])}, setup=NO_MARGIN), capsys)
    assert found["op1db_peak_y2_dbm"] == pytest.approx(-3.0 + 15.0 + (2.0 - 1.01) / 1.01, abs=0.01)


def test_no_3db_compression_fails(tmp_path, capsys):
    write_run(tmp_path, {"backoff": dict(gains=[15.0, 15.0, 13.5, 12.01])})
    failure(tmp_path, capsys, "backoff", "2.990", "never by 3 dB")


def test_3db_compression_just_reached(tmp_path, capsys):
    loads = {"backoff": dict(gains=[15.0, 15.0, 13.5, 11.99], pins=[1.0, 3.0, 5.0, 7.0])}
    found = figures(write_run(tmp_path, loads, setup=NO_MARGIN), capsys)
    assert found["psat_backoff_dbm"] == pytest.approx(18.5 + 1.5 / 1.51 * (18.99 - 18.5), abs=0.01)


# STAIRCASE

def test_fewer_than_three_steps_fails(tmp_path, capsys):
    write_run(tmp_path, {"peak_y1": dict(gains=[15.0, 11.0])})
    failure(tmp_path, capsys, "peak_y1", "2 drive steps")


def test_three_steps_pass(tmp_path, capsys):
    found = figures(write_run(tmp_path, {"peak_y1": dict(gains=[15.0, 13.5, 11.5])}, setup=NO_MARGIN), capsys)
    assert found["op1db_peak_y1_dbm"] == pytest.approx(-5.0 + 15.0 + (2.0 - 1.5) / 1.5, abs=0.01)


@pytest.mark.parametrize("shortfall, error", [(0, None), (PERIOD / SAMPLES_PER_PERIOD, "short window")])
def test_short_window(tmp_path, capsys, shortfall, error):
    holds = [(PERIODS + 2) * PERIOD] * len(GAINS)
    holds[2] = (PERIODS + 1) * PERIOD - shortfall
    write_run(tmp_path, {"backoff": BASE | dict(holds=holds)})
    if error:
        failure(tmp_path, capsys, "backoff", "step 2", error)
    else:
        assert figures(tmp_path, capsys)["op1db_backoff_dbm"] == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("excess, error", [(0, None), (PERIOD / SAMPLES_PER_PERIOD, "before step 1")])
def test_long_ramp(tmp_path, capsys, excess, error):
    write_run(tmp_path, {"peak_y1": BASE | dict(ramp=2 * PERIOD + excess)})
    if error:
        failure(tmp_path, capsys, "peak_y1", error)
    else:
        assert figures(tmp_path, capsys)["op1db_peak_y1_dbm"] == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("extra, error", [(0, None), (1, "the drive still changes")])
def test_table_cut_after_a_step(tmp_path, capsys, extra, error):
    write_run(tmp_path, setup=NO_MARGIN)
    path = tmp_path / "loadpull_peak_y2.txt"
    lines = path.read_text().splitlines()
    drive = [float(line.split()[2]) for line in lines[1:]]
    last = max(index for index, level in enumerate(drive) if level == drive[-2 * PERIODS * SAMPLES_PER_PERIOD])
    path.write_text("\n".join(lines[:last + 2 + extra]) + "\n")
    if error:
        failure(tmp_path, capsys, "peak_y2", error, "after step 6")
    else:
        assert figures(tmp_path, capsys)["op1db_peak_y2_dbm"] == pytest.approx(16.0, abs=0.01)


def test_falling_drive_fails(tmp_path, capsys):
    write_run(tmp_path, {"peak_y1": BASE | dict(pins=[-5.0, -3.0, -4.0, 1.0, 3.0, 5.0, 7.0, 9.0])})
    failure(tmp_path, capsys, "peak_y1", "step 2 does not raise the drive")


def test_zero_drive_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "loadpull_peak_y1.txt"
    table = np.loadtxt(path, skiprows=1)
    first_level = table[0, 2]
    table[table[:, 2] == first_level, 2] = 0.0
    np.savetxt(path, table, fmt="%.8e", header=" ".join(("time",) + NAMES), comments="")
    failure(tmp_path, capsys, "peak_y1", "step 0 has a drive of 0")


# INPUT FILES

@pytest.mark.parametrize("name", ["loadpull_setup.txt"] + [f"loadpull_{load}.txt" for load in LOADS])
def test_missing_table_fails(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    failure(tmp_path, capsys, name, "can't be read")


@pytest.mark.parametrize("column", NAMES)
def test_missing_column_fails(tmp_path, capsys, column):
    write_run(tmp_path, {"peak_y2": BASE | dict(drop=(column,))})
    failure(tmp_path, capsys, "loadpull_peak_y2.txt", f"column {column} is missing")


@pytest.mark.parametrize("column", ["f0", "rs", "periods", "overdrive_db"])
def test_missing_setup_column_fails(tmp_path, capsys, column):
    write_run(tmp_path)
    path = tmp_path / "loadpull_setup.txt"
    header, row = (line.split() for line in path.read_text().splitlines())
    keep = [index for index, name in enumerate(header) if name != column]
    path.write_text(" ".join(header[index] for index in keep) + "\n" + " ".join(row[index] for index in keep) + "\n")
    failure(tmp_path, capsys, "loadpull_setup.txt", f"column {column} is missing")


@pytest.mark.parametrize("change, words", [
    (lambda line: line.replace("e", "x", 1), ["is not a number"]),
    (lambda line: line.rsplit(" ", 1)[0], ["11 fields", "has 12"]),
    (lambda line: line + " 1.00000000e+00", ["13 fields", "has 12"]),
    (lambda line: line.replace(line.split()[3], "nan", 1), ["vout = nan is not finite"]),
    (lambda line: line.replace(line.split()[4], "-inf", 1), ["iout = -inf is not finite"]),
], ids=["letter", "short_row", "long_row", "nan", "inf"])
def test_garbled_line_fails(tmp_path, capsys, change, words):
    write_run(tmp_path)
    edit_line(tmp_path / "loadpull_backoff.txt", 500, change)
    failure(tmp_path, capsys, "loadpull_backoff.txt line 501", *words)


@pytest.mark.parametrize("text, words", [("", "is empty"), (" ".join(("time",) + NAMES) + "\n", "no data")])
def test_empty_table_fails(tmp_path, capsys, text, words):
    write_run(tmp_path)
    (tmp_path / "loadpull_peak_y1.txt").write_text(text)
    failure(tmp_path, capsys, "loadpull_peak_y1.txt", words)


@pytest.mark.parametrize("setup, words", [
    ((F0, 0.0, PERIODS, OVERDRIVE), "rs = 0"),
    ((-F0, RS, PERIODS, OVERDRIVE), "f0 = -2.8e+10"),
    ((F0, RS, 8.5, OVERDRIVE), "periods = 8.5"),
    ((F0, RS, 0, OVERDRIVE), "periods = 0"),
    ((F0, RS, PERIODS, -0.01), "overdrive_db = -0.01"),
])
def test_bad_setup_fails(tmp_path, capsys, setup, words):
    write_run(tmp_path, setup=setup)
    failure(tmp_path, capsys, "loadpull_setup.txt", words)


def test_two_setup_rows_fail(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "loadpull_setup.txt"
    path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")
    failure(tmp_path, capsys, "loadpull_setup.txt", "2 data rows")


def test_backwards_time_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "loadpull_peak_y1.txt"
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    failure(tmp_path, capsys, "loadpull_peak_y1.txt", "time runs backwards")


# COMMAND LINE

def test_run_folder_from_environment(tmp_path):
    write_run(tmp_path)
    command = [sys.executable, "-m", "anole.loadpull"]
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("op1db_dbm = ")[1].split()[0]) == pytest.approx(16.0, abs=0.01)

    # --dir wins over SIGNOFF_DIR
    environment["SIGNOFF_DIR"] = str(tmp_path / "absent")
    result = subprocess.run(command + ["--dir", str(tmp_path)], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr

    del environment["SIGNOFF_DIR"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr == "loadpull: no run folder, give --dir or set SIGNOFF_DIR\n"


def test_absent_run_folder_fails(tmp_path, capsys):
    failure(tmp_path / "absent", capsys, "does not exist")


def test_unknown_option_fails(capsys):
    assert loadpull.main(["--folder", "x"]) != 0
    assert capsys.readouterr().err.startswith("loadpull: unrecognized arguments")
