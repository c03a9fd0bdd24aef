import json
import math

import numpy as np
import pytest
import skrf

from anole import smallsignal, spice, stability
from conftest import BENCH_JSON, EXTRACTED, ROOT, built

F0 = 28e9
DECK = ROOT / "benches" / "smallsignal.sp"


def write(folder, gains=(12.5, 12.8), frequencies=None, s=None, f0=F0, extra_gain_row=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "smallsignal_setup.txt").write_text(f" yes f0\n 1 {f0:.10e}\n")
    rows = f" {F0:.10e} {gains[0]:.10e} {gains[1]:.10e}\n"
    (folder / "smallsignal_gain.txt").write_text(" frequency gain_y1 gain_y2\n" + rows * (2 if extra_gain_row else 1))
    if frequencies is None:
        frequencies = np.arange(1, 101) * 1e9
    if s is None:
        s = {"s11": np.full(len(frequencies), 0.5 + 0j), "s12": np.full(len(frequencies), 0.01 + 0j),
             "s21": np.full(len(frequencies), 4 + 0j), "s22": np.full(len(frequencies), 0.3 + 0j)}
    lines = [" frequency hz s11r s11i s12r s12i s21r s21i s22r s22i"]
    for index, hz in enumerate(frequencies):
        values = [hz, hz] + [part for name in ("s11", "s12", "s21", "s22")
                             for part in (s[name][index].real, s[name][index].imag)]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    (folder / "smallsignal_sp.txt").write_text("\n".join(lines) + "\n")
    return folder


def run(folder, capsys):
    status = smallsignal.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {key: float(value) for key, value in figures.items()}, captured.err


@pytest.mark.parametrize("gains, worse", [((12.5, 12.8), 12.5), ((13.1, 12.2), 12.2)])
def test_worse_peak_load_gain_in_both_orders(tmp_path, capsys, gains, worse):
    status, figures, _ = run(write(tmp_path, gains), capsys)
    assert status == 0 and figures["gain_db"] == worse


def test_mu_against_hand_value(tmp_path, capsys):
    # S11 = 0.5, S12 = 0.01, S21 = 4, S22 = 0.3: delta = 0.11, mu = 0.75 / (|0.3 - 0.055| + 0.04)
    status, figures, _ = run(write(tmp_path), capsys)
    assert status == 0
    assert figures["mu_min"] == pytest.approx(0.75 / (0.245 + 0.04), rel=1e-5)


@pytest.mark.parametrize("index", [0, 99, 27])
def test_least_mu_and_its_frequency(tmp_path, capsys, index):
    frequencies = np.arange(1, 101) * 1e9
    s11 = np.full(100, 0.5 + 0j)
    s11[index] = 0.9 + 0j
    s = {"s11": s11, "s12": np.full(100, 0.01 + 0j), "s21": np.full(100, 4 + 0j), "s22": np.full(100, 0.3 + 0j)}
    status, figures, _ = run(write(tmp_path, s=s), capsys)
    assert status == 0
    assert figures["mu_min_ghz"] == pytest.approx(frequencies[index] / 1e9)
    assert (figures["mu_f0"] == figures["mu_min"]) == (index == 27)


def test_mu_just_below_one_is_printed_as_measured(tmp_path, capsys):
    # |S11| = 0 and a reflection of S22 alone give mu = 1 / |S22|
    s = {"s11": np.zeros(100, complex), "s12": np.zeros(100, complex), "s21": np.full(100, 2 + 0j),
         "s22": np.full(100, 1.001 + 0j)}
    status, figures, _ = run(write(tmp_path, s=s), capsys)
    assert status == 0 and figures["mu_min"] == pytest.approx(1 / 1.001) and figures["mu_min"] < 1


@pytest.mark.parametrize("missing", ["smallsignal_setup.txt", "smallsignal_gain.txt", "smallsignal_sp.txt"])
def test_missing_table_fails(tmp_path, capsys, missing):
    (write(tmp_path) / missing).unlink()
    status, figures, error = run(tmp_path, capsys)
    assert status == 1 and not figures and missing in error


def test_garbled_line_fails(tmp_path, capsys):
    path = write(tmp_path) / "smallsignal_sp.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e+09", "x+09", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, error = run(tmp_path, capsys)
    assert status == 1 and not figures and "not a number" in error


def test_short_span_fails(tmp_path, capsys):
    status, _, error = run(write(tmp_path, frequencies=np.arange(1, 100) * 1e9), capsys)
    assert status == 1 and "does not cover" in error


def test_no_point_at_f0_fails(tmp_path, capsys):
    status, _, error = run(write(tmp_path, f0=28.5e9), capsys)
    assert status == 1 and "no point at f0" in error


def test_two_gain_rows_fail(tmp_path, capsys):
    status, _, error = run(write(tmp_path, extra_gain_row=True), capsys)
    assert status == 1 and "expected one" in error


def test_not_finite_gain_fails(tmp_path, capsys):
    status, _, error = run(write(tmp_path, gains=(math.nan, 12.0)), capsys)
    assert status == 1 and "not finite" in error


def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert smallsignal.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_swapped_ports_fail(tmp_path, capsys):
    frequencies = np.arange(1, 101) * 1e9
    s = {"s11": np.full(100, 0.3 + 0j), "s12": np.full(100, 4 + 0j), "s21": np.full(100, 0.01 + 0j),
         "s22": np.full(100, 0.5 + 0j)}
    status, figures, error = run(write(tmp_path, s=s, frequencies=frequencies), capsys)
    assert status == 1 and not figures and "look swapped" in error


# THE DECK ITSELF

def mu_from_stability_circle(s11, s12, s21, s22):
    """Load-side mu as the distance from the origin to scikit-rf's load stability circle, negative when the
    origin itself is unstable (|S11| > 1)."""
    network = skrf.Network(frequency=skrf.Frequency(1, 1, 1, unit="ghz"),
                           s=np.array([[[s11, s12], [s21, s22]]]))
    distance = np.min(np.abs(network.stability_circle(target_port=1, npoints=7201)))
    return distance if abs(s11) < 1 else -distance


@pytest.mark.kit
def test_the_bench_deck_at_typical(tmp_path):
    spice.run(spice.bench(DECK, "typical", built(EXTRACTED)), tmp_path, "smallsignal")
    found = smallsignal.figures(tmp_path)

    # Second computation of the least mu from the same table
    table = np.loadtxt(tmp_path / "smallsignal_sp.txt", skiprows=1)
    hz = table[:, 1]
    at = int(np.flatnonzero(np.isclose(hz, found["mu_min_ghz"] * 1e9, rtol=1e-9))[0])
    s11, s12, s21, s22 = (table[at, column] + 1j * table[at, column + 1] for column in (2, 4, 6, 8))
    assert mu_from_stability_circle(s11, s12, s21, s22) == pytest.approx(found["mu_min"], abs=1e-4)
    assert found["mu_min"] == pytest.approx(stability.mu_factor(s11, s12, s21, s22), abs=1e-9)

    # Port order
    f0 = int(np.argmin(np.abs(hz - F0)))
    assert abs(table[f0, 6] + 1j * table[f0, 7]) > 10 * abs(table[f0, 4] + 1j * table[f0, 5])


@pytest.mark.kit
def test_the_bench_gain_against_the_prediction(tmp_path):
    # The tool's two-port feeds VB2 through the load-pull's feed, and this deck through the bias tee's choke. The
    # deck is run once more with the load-pull's feed, where its gain must equal the prediction.
    deck = spice.bench(DECK, "typical", built(EXTRACTED))
    for line, fed in (("LVB2 cascode base2 {tee_l}", "LVB2 cascode base2 {feed_l}"),
                      ("RVB2 cascode base2 {bench_q * omega0 * tee_l}", "RVB2 cascode base2 {feed_r}")):
        assert line in deck
        deck = deck.replace(line, fed)
    spice.run(deck, tmp_path, "smallsignal")
    found = smallsignal.figures(tmp_path)
    predicted = json.loads(built(BENCH_JSON).read_text())["gain_db"]
    assert found["gain_peak_y1_db"] == pytest.approx(predicted["peak_y1"], abs=0.1)
    assert found["gain_peak_y2_db"] == pytest.approx(predicted["peak_y2"], abs=0.1)
