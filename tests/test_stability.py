import numpy as np
import pytest

from anole import design, netlist, spice, stability
from conftest import CASES, DESIGN, PARAMS

BENCH = CASES / "stability_bench.inc"
PATHS = CASES / "inductance_paths.json"
INDUCTANCES = {"bypass": 41.8, "emitter": 22.5, "output": 20.9}
Q1, Q2, NX, IQ = PARAMS["q1_devices"], PARAMS["q2_devices"], PARAMS["nx"], PARAMS["q1_quiescent_ma"]
BYPASS = f"XCBYP BYP GND cap_cmim w={PARAMS['bypass_w_um']:g}e-6 l={PARAMS['bypass_l_um']:g}e-6\n"


@pytest.fixture(scope="module")
def cell_text():
    return netlist.render(design.load(DESIGN), "pa_unit.toml")


def write_table(path, s11=0.5, s12=0.1, s21=2.0, s22=0.4, s33=0.0):
    header = "frequency " + " ".join(f"{name} {name}" for name in stability.VECTORS)
    rows = [header]
    for f in stability.frequencies():
        values = [f]
        for value in (s11, s12, s21, s22, s33):
            values += [complex(value).real, complex(value).imag]
        rows.append(" ".join(f"{v:.7e}" for v in values))
    path.write_text("\n".join(rows) + "\n")
    return rows


# MU FACTOR AND OUTPUT IMPEDANCE

def test_mu_of_a_real_matrix():
    # D = 0.5 x 0.4 - 0.1 x 2 = 0, so mu = (1 - 0.25) / (0.4 + 0.2) = 1.25
    assert stability.mu_factor(0.5, 0.1, 2.0, 0.4) == pytest.approx(1.25, abs=1e-9)


def test_mu_of_a_complex_matrix():
    # D = 0.3j x 0.5 - 0.1 x 3 = -0.3 + 0.15j and D conj(S11) = 0.045 + 0.09j,
    # so mu = (1 - 0.09) / (|0.455 - 0.09j| + 0.3) = 0.91 / 0.76382 = 1.19138
    assert stability.mu_factor(0.3j, 0.1, 3.0, 0.5) == pytest.approx(1.19138, abs=1e-5)


@pytest.mark.parametrize("loop, passes", [(0.499, True), (0.501, False)])
def test_mu_just_above_and_just_below_one(loop, passes):
    # With S11 = 0, mu = 1 / (|S22| + |S12 S21|)
    mu = stability.mu_factor(0.0, loop, 1.0, 0.5)
    assert (mu > 1) == passes
    assert stability.stable(np.array([2.0, mu, 2.0]), np.full(3, 5.0)) is passes


@pytest.mark.parametrize("values, expected", [
    ([0.8, 1.2, 1.5, 2.0], (0.8, 1e9)),
    ([2.0, 1.5, 1.2, 0.8], (0.8, 4e9)),
])
def test_least_value_at_the_first_and_at_the_last_frequency(values, expected):
    assert stability.least(values, [1e9, 2e9, 3e9, 4e9]) == expected


def test_re_zout_just_below_zero_fails():
    mu = np.full(3, 1.5)
    assert stability.stable(mu, np.array([3.0, 1e-3, 3.0])) is True
    assert stability.stable(mu, np.array([3.0, -1e-3, 3.0])) is False


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(stability.StabilityError):
        stability.stable(np.array([1.5, np.nan]), np.array([3.0, 3.0]))


@pytest.mark.parametrize("s21, s12, swapped", [(0.101, 0.1, False), (0.1, 0.101, True), (0.1, 0.1, True)])
def test_port_order_just_either_side(s21, s12, swapped):
    frequencies = stability.frequencies()
    forward, back = np.full(len(frequencies), 5.0), np.full(len(frequencies), 0.01)
    at_f0 = int(np.argmin(np.abs(frequencies - PARAMS["f0_hz"])))
    forward[at_f0], back[at_f0] = s21, s12
    if swapped:
        with pytest.raises(stability.StabilityError, match="look swapped"):
            stability.check_port_order(forward, back, frequencies, PARAMS["f0_hz"])
    else:
        stability.check_port_order(forward, back, frequencies, PARAMS["f0_hz"])


def test_output_impedance_against_a_hand_calculation():
    # Gout = S22 + S12 S21 Gs / (1 - S11 Gs) = 0.4 x 0.5 / 0.75 = 0.26667, Zout = 50 x 1.26667 / 0.73333 = 86.364
    assert stability.output_impedance(0.5, 0.2, 2.0, 0.0, 0.5) == pytest.approx(86.364, abs=1e-3)


# NETLIST REWRITE

def test_inductors_sit_in_series_on_the_expected_nodes(cell_text):
    text = stability.rewrite(cell_text, INDUCTANCES, Q1, Q2)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    inside = lines[next(i for i, line in enumerate(lines) if line[0] == ".subckt"):
                   next(i for i, line in enumerate(lines) if line[0] == ".ends")]
    assert ["LBYP", "BYPG", "GND", "41.8000p"] in inside
    assert ["LQ1E", "Q1E", "GND", "22.5000p"] in inside
    assert ["LQ2C", "Q2C", "RF_OUT", "20.9000p"] in inside
    q1 = [line[1:5] for line in inside if line[0].startswith("XQ1_")]
    q2 = [line[1:5] for line in inside if line[0].startswith("XQ2_")]
    assert q1 == [[f"MID{row}", "B1", "Q1E", "GND"] for row in range(Q1)]
    assert q2 == [["Q2C", "VB2", f"MID{row}", "GND"] for row in range(Q2)]
    assert [line[1:3] for line in inside if line[0] == "XCBYP"] == [["BYP", "BYPG"]]


def test_no_inductance_leaves_the_netlist_as_it_is(cell_text):
    assert stability.rewrite(cell_text, None, Q1, Q2) == cell_text


LAST_Q1 = f"XQ1_{Q1 - 1} MID{Q1 - 1} B1 GND GND npn13G2 Nx={NX}\n"
LAST_Q2 = f"XQ2_{Q2 - 1} RF_OUT VB2 MID{Q2 - 1} GND npn13G2 Nx={NX}\n"
EXTRA_Q2 = f"XQ2_{Q2} RF_OUT VB2 MID{Q2} GND npn13G2 Nx={NX}\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(LAST_Q1, ""), "XQ1"),
    (lambda text: text.replace(LAST_Q2, LAST_Q2 + EXTRA_Q2), "XQ2"),
    (lambda text: text.replace("XCBYP BYP GND", "XCBYP BYP VB2"), "XCBYP"),
    (lambda text: text.replace(BYPASS, ""), "XCBYP"),
    (lambda text: text.replace("XQ2_0 RF_OUT VB2 MID", "XQ2_0 MID VB2 MID"), "XQ2_0"),
], ids=["missing Q1", "extra Q2", "bypass on VB2", "no bypass", "Q2 rewired"])
def test_a_missing_extra_or_rewired_instance_fails(cell_text, edit, message):
    changed = edit(cell_text)
    assert changed != cell_text
    with pytest.raises(stability.StabilityError, match=message):
        stability.rewrite(changed, INDUCTANCES, Q1, Q2)


def test_a_second_bypass_fails(cell_text):
    changed = cell_text.replace(BYPASS, BYPASS + BYPASS)
    with pytest.raises(stability.StabilityError, match="2 XCBYP"):
        stability.rewrite(changed, INDUCTANCES, Q1, Q2)


def test_a_missing_netlist_fails(tmp_path, capsys):
    code = stability.main(["--netlist", str(tmp_path / "none.spice"), "--bench", str(BENCH),
                           "--paths", str(PATHS), "--runs", str(tmp_path / "runs")])
    out = capsys.readouterr().out
    assert code == 1
    assert "none.spice" in out and out.splitlines()[-1].startswith("stability: FAIL")


# BENCH INCLUDE

def test_a_missing_input_match_include_fails_with_a_message(tmp_path, capsys):
    cell = tmp_path / "pa_unit.spice"
    cell.write_text(netlist.render(design.load(DESIGN), "pa_unit.toml"))
    code = stability.main(["--netlist", str(cell), "--bench", str(tmp_path / "bench.inc"),
                           "--paths", str(PATHS), "--runs", str(tmp_path / "runs")])
    out = capsys.readouterr().out
    assert code == 1
    assert "bench.inc is missing" in out and "input match" in out
    assert out.splitlines()[-1].startswith("stability: FAIL")


def test_an_include_without_the_match_subckt_fails(tmp_path):
    bench = tmp_path / "bench.inc"
    bench.write_text(BENCH.read_text().replace(".subckt input_match src cell", ".subckt other src cell"))
    with pytest.raises(stability.StabilityError, match="input_match"):
        stability.check_bench(bench)


# SIMULATOR OUTPUT

def test_the_table_reads_back(tmp_path):
    write_table(tmp_path / "sparams.txt", s11=0.3j, s33=0.25)
    s = stability.read_sparameters(tmp_path / "sparams.txt")
    assert s["S_1_1"][27] == pytest.approx(0.3j) and s["S_3_3"][-1] == pytest.approx(0.25)


@pytest.mark.parametrize("garble", [
    lambda rows: rows[:28] + [rows[28].replace("e+10", "e+1O", 1)] + rows[29:],
    lambda rows: rows[:28] + [" ".join(rows[28].split()[:-1])] + rows[29:],
    lambda rows: rows[:28] + [rows[28] + " nan"] + rows[29:],
    lambda rows: rows[:-1],
    lambda rows: [rows[0].replace("S_3_3", "S_2_2")] + rows[1:],
], ids=["letter in a number", "short line", "extra nan", "missing line", "wrong header"])
def test_a_garbled_simulator_table_fails(tmp_path, garble):
    rows = write_table(tmp_path / "sparams.txt")
    (tmp_path / "sparams.txt").write_text("\n".join(garble(rows)) + "\n")
    with pytest.raises(stability.StabilityError):
        stability.read_sparameters(tmp_path / "sparams.txt")


def test_a_garbled_figure_line_fails():
    with pytest.raises(spice.SpiceError, match="bias_ma"):
        spice.figures("bias_ma = 7.6x\n")


@pytest.mark.kit
@pytest.mark.parametrize("bias, fails", [(IQ * 1.019, False), (IQ * 1.021, True)], ids=["1.9 % off", "2.1 % off"])
def test_a_bias_off_its_target_fails(tmp_path, monkeypatch, cell_text, bias, fails):
    def fake_run(deck, folder, name):
        write_table(folder / stability.SWEEP_FILE)
        return {"bias_ma": bias, "vb1_v": 0.8}

    monkeypatch.setattr(stability.spice, "run", fake_run)
    params = design.load(DESIGN)
    case = ("typical", 1, IQ)
    if fails:
        with pytest.raises(stability.StabilityError, match="collector current"):
            stability.one_run(case, params, cell_text, INDUCTANCES, BENCH, tmp_path)
    else:
        result = stability.one_run(case, params, cell_text, INDUCTANCES, BENCH, tmp_path)
        assert result["mu"] == (pytest.approx(1.25), 1e9) and result["stable"]


@pytest.mark.kit
@pytest.mark.parametrize("s21, s12", [(2.0, 0.1), (0.1, 2.0)], ids=["in order", "swapped"])
def test_a_run_with_swapped_ports_fails(tmp_path, monkeypatch, cell_text, s21, s12):
    def fake_run(deck, folder, name):
        write_table(folder / stability.SWEEP_FILE, s21=s21, s12=s12)
        return {"bias_ma": IQ, "vb1_v": 0.8}

    monkeypatch.setattr(stability.spice, "run", fake_run)
    case = ("typical", 1, IQ)
    if s21 < s12:
        with pytest.raises(stability.StabilityError, match="look swapped"):
            stability.one_run(case, PARAMS, cell_text, INDUCTANCES, BENCH, tmp_path)
    else:
        assert stability.one_run(case, PARAMS, cell_text, INDUCTANCES, BENCH, tmp_path)["stable"] is True


@pytest.mark.kit
def test_without_ngspice_the_check_fails_though_the_item_is_listed(tmp_path, monkeypatch, capsys):
    cell = tmp_path / "pa_unit.spice"
    cell.write_text(netlist.render(design.load(DESIGN), "pa_unit.toml"))
    pending = tmp_path / "pending"
    pending.write_text(f"{stability.KEY}  the bypass loop is too inductive\n")
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    code = stability.main(["--corners", "typical", "--currents", f"{IQ:g}", "--jobs", "1", "--netlist", str(cell),
                           "--bench", str(BENCH), "--paths", str(PATHS), "--runs", str(tmp_path / "runs"),
                           "--pending", str(pending)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines[-1].startswith("stability: FAIL (3 of 3 runs failed to run")
    assert "ngspice is not on PATH" in "\n".join(lines)
    assert not any("measured" in line or "OPEN" in line for line in lines)
    start = next(i for i, line in enumerate(lines) if line.startswith("corner "))
    rows = [line.split() for line in lines[start + 1:start + 4]]
    assert all(row[2] == "-" and "failed to run" in " ".join(row) for row in rows)


# ONE REAL RUN

@pytest.mark.kit
def test_one_corner_and_one_bias_point_in_ngspice(tmp_path, capsys):
    cell = tmp_path / "pa_unit.spice"
    cell.write_text(netlist.render(design.load(DESIGN), "pa_unit.toml"))
    pending = tmp_path / "pending"
    pending.write_text("# nothing open\n")
    code = stability.main(["--corners", "typical", "--currents", f"{IQ:g}", "--jobs", "1", "--netlist", str(cell),
                           "--bench", str(BENCH), "--paths", str(PATHS), "--runs", str(tmp_path / "runs"),
                           "--pending", str(pending)])
    lines = capsys.readouterr().out.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("corner "))
    rows = [line.split() for line in lines[start + 1:start + 4]]
    assert [row[1] for row in rows] == ["0x", "1x", "2x"]
    assert all(float(row[2]) == pytest.approx(IQ, rel=0.02) for row in rows)
    assert lines[-1] == "stability: PASS" if code == 0 else lines[-1].startswith("stability: FAIL (")
    for scale in (0, 1, 2):
        assert (tmp_path / "runs" / f"typical-{scale}x-{IQ:g}mA" / stability.SWEEP_FILE).is_file()


# OPEN-ITEM LIST

def test_listed_failure_is_open(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# OPEN ITEMS\n{stability.KEY}  the bypass loop is too inductive\n")
    reason = stability.pending_reason(pending, stability.KEY)
    status, last = stability.verdict_with_pending("stability: FAIL (3 of 30 runs unstable)", reason, stability.KEY,
                                                  pending)
    assert status == 0 and last.startswith("stability: OPEN") and "too inductive" in last


def test_a_run_that_did_not_run_fails_though_listed(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"{stability.KEY}  the bypass loop is too inductive\n")
    reason = stability.pending_reason(pending, stability.KEY)
    verdict = "stability: FAIL (1 of 30 runs failed to run)"
    assert stability.verdict_with_pending(verdict, reason, stability.KEY, pending, failed_runs=1) == (1, verdict)


@pytest.mark.parametrize("errors", [0, 1])
def test_summary_counts_runs_that_did_not_run(errors):
    cases = [("typical", 1, 7.6), ("typical", 2, 7.6), ("typical", 0, 7.6)]
    measured = {"bias_ma": 7.6, "vb1_v": 0.8, "mu": (0.5, 20e9), "re_zout": (-3.0, 31e9), "stable": False}
    results = {case: dict(measured) for case in cases}
    if errors:
        results[cases[2]] = {"error": "ngspice is not on PATH"}
    details, verdict, failed = stability.summary(cases, results)
    assert failed == errors
    assert verdict.startswith("stability: FAIL (2 of 2 runs unstable")
    assert ("1 of 3 runs failed to run" in verdict) == bool(errors)
    assert any("ngspice is not on PATH" in line for line in details) == bool(errors)


def test_unlisted_failure_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"{stability.KEY}_other  another item\n# {stability.KEY} commented out\n")
    reason = stability.pending_reason(pending, stability.KEY)
    assert reason is None
    status, last = stability.verdict_with_pending("stability: FAIL (1 of 30 runs unstable)", reason, stability.KEY,
                                                  pending)
    assert status == 1 and last.startswith("stability: FAIL")


def test_pass_with_a_stale_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"{stability.KEY}  still listed\n")
    status, last = stability.verdict_with_pending("stability: PASS", "still listed", stability.KEY, pending)
    assert status == 1 and "remove the row" in last


def test_pass_without_a_row_passes(tmp_path):
    assert stability.verdict_with_pending("stability: PASS", None, stability.KEY, tmp_path) == (0, "stability: PASS")


def test_missing_open_item_list_fails(tmp_path):
    with pytest.raises(stability.StabilityError, match="can't be read"):
        stability.pending_reason(tmp_path / "absent", stability.KEY)


def test_rows_on_the_mid_nodes_of_other_rows_fail():
    text = (f".subckt pa_unit RF_IN RF_OUT VB1 VB2 GND\nXQ1_0 MID0 B1 GND GND npn13G2 Nx={NX}\n"
            f"XQ2_0 RF_OUT VB2 MID1 GND npn13G2 Nx={NX}\nXCBYP BYP GND cap_cmim w=1e-6 l=1e-6\n.ends\n")
    with pytest.raises(stability.StabilityError, match="row 0: Q1 and Q2 sit on mid nodes MID0, MID1"):
        stability.rewrite(text, None, 1, 1)


def test_rows_on_mid_nodes_of_their_own_pass():
    text = (f".subckt pa_unit RF_IN RF_OUT VB1 VB2 GND\nXQ1_0 MID0 B1 GND GND npn13G2 Nx={NX}\n"
            f"XQ2_0 RF_OUT VB2 MID0 GND npn13G2 Nx={NX}\nXCBYP BYP GND cap_cmim w=1e-6 l=1e-6\n.ends\n")
    rewritten = stability.rewrite(text, {"bypass": 1.0, "emitter": 1.0, "output": 1.0}, 1, 1)
    assert "XQ1_0 MID0 B1 Q1E GND npn13G2" in rewritten and "XQ2_0 Q2C VB2 MID0 GND npn13G2" in rewritten
