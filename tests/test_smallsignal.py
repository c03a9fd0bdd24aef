import math

import numpy as np
import pytest

from anole import smallsignal

F0 = 28e9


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
