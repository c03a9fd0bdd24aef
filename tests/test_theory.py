import json

import pytest

from anole import cli, theory, vccs


def run(capsys, *argv):
    status = cli.main(["theory", *argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_json_holds_the_special_points_and_both_end_points(capsys):
    status, out, _ = run(capsys, "--b", "0.866", "--rl", "50", "--json", "--no-pair", "--plots", "none")
    assert status == 0
    data = json.loads(out)
    assert data["x_switch"] == pytest.approx(0.1579, abs=1e-4)
    names = [point["name"] for point in data["points"]]
    assert names == ["peak", "crossing_high", "crossing_low", "switch"]
    switch = data["points"][3]
    assert switch["theta_deg"] == pytest.approx(0.0, abs=1e-9)
    assert switch["y1_ms"] == pytest.approx([6.315, 2.735], abs=0.001)
    ends = data["silc"]["ends"]
    assert ends["low"]["lmr_db"] == pytest.approx(5.44, abs=0.01)
    assert ends["high"]["am_am_db"] == pytest.approx(4.77, abs=0.01)
    assert data["silc"]["pf_a"] == pytest.approx(0.756, abs=0.001)


def test_text_names_the_points_and_the_pair(capsys):
    status, out, _ = run(capsys, "--b", "0.8", "--rl", "50", "--plots", "none")
    assert status == 0
    for word in ("x_switch = 0.1379", "crossing_low", "PF_A = 0.7809", "VCCS pair", "78.12   +15.62j"):
        assert word in out
    pair_rows = [line for line in out.splitlines() if line.strip().startswith(("low ", "high ", "90 deg "))]
    assert len(pair_rows) == 6


def test_defaults_come_from_the_design(capsys, root):
    status, out, _ = run(capsys, "--json", "--no-pair", "--plots", "none", "--root", str(root))
    assert status == 0
    data = json.loads(out)
    assert (data["b"], data["r_load_ohm"]) == (0.866, 50.0)


@pytest.mark.parametrize("argv, message", [
    (["--b", "1.5", "--rl", "50"], "b = 1.5 out of range, must be in (0, 1]"),
    (["--b", "0", "--rl", "50"], "b = 0.0 out of range"),
    (["--b", "nan", "--rl", "50"], "b is NaN, must be in (0, 1]"),
    (["--b", "0.8", "--rl", "-50"], "r_load = -50.0 out of range"),
    (["--b", "0.8", "--rl", "nan"], "r_load is NaN, must be in (0, 1000]"),
    (["--b", "0.8", "--rl", "1000.001"], "r_load = 1000.001 out of range, must be in (0, 1000]"),
    (["--b", "0.8", "--rl", "1e9"], "r_load = 1000000000.0 out of range, must be in (0, 1000]"),
])
def test_bad_input_stops_with_its_range(capsys, argv, message):
    status, out, err = run(capsys, *argv, "--plots", "none")
    assert status == 1
    assert message in err
    assert out == ""


def test_r_load_at_its_upper_bound_is_taken(capsys):
    status, out, _ = run(capsys, "--b", "0.8", "--rl", "1000", "--json", "--no-pair", "--plots", "none")
    assert status == 0
    assert json.loads(out)["silc"]["ends"]["low"]["z_b_ohm"] == pytest.approx(625.0)


# SMALL B

def test_pair_failure_names_the_inputs_and_the_way_around_it(capsys):
    status, out, err = run(capsys, "--b", "1e-6", "--rl", "50", "--plots", "none")
    assert status == 1
    assert out == ""
    assert err.startswith("anole: VCCS pair at b = 1e-06, R_L = 50 ohm, low end at 180.0 deg: Newton did not converge")
    assert err.rstrip().endswith("(--no-pair leaves the pair out)")


@pytest.mark.parametrize("failing", ["low end at 126.9 deg", "high end at 53.1 deg", "90 degree design"])
def test_each_pair_run_is_named_when_it_fails(monkeypatch, failing):
    angles = dict(theory.pair_runs(0.8))
    original = theory.pair_run

    def pair_run(example, theta):
        if theta == angles[failing]:
            raise vccs.SolverError("Newton did not converge at 0.5 of the drive")
        return original(example, theta)

    monkeypatch.setattr(theory, "pair_run", pair_run)
    with pytest.raises(vccs.SolverError) as error:
        theory.report(0.8, 50.0)
    assert str(error.value) == (f"VCCS pair at b = 0.8, R_L = 50 ohm, {failing}: Newton did not converge at 0.5 of "
                                f"the drive (--no-pair leaves the pair out)")


def test_closed_form_alone_holds_at_b_1e_6(capsys):
    status, out, _ = run(capsys, "--b", "1e-6", "--rl", "50", "--json", "--no-pair", "--plots", "none")
    assert status == 0
    ends = json.loads(out)["silc"]["ends"]
    assert ends["low"]["z_b_ohm"] == pytest.approx(25.0, rel=1e-9)
    assert ends["low"]["am_am_db"] == pytest.approx(-120.0, abs=1e-6)
    assert ends["high"]["lmr_db"] == pytest.approx(-3.0103, abs=1e-4)


@pytest.mark.parametrize("b, r_load", [(1e-200, 50.0), (1e-90, 50.0), (0.8, 5e-324)])
def test_closed_form_out_of_double_precision_stops_with_the_inputs(capsys, b, r_load):
    status, out, err = run(capsys, "--b", repr(b), "--rl", repr(r_load), "--no-pair", "--plots", "none")
    assert status == 1
    assert out == ""
    assert f"the closed form fails at b = {b:g} and R_L = {r_load:g} ohm" in err
    assert "too small for double precision" in err


def test_closed_form_just_inside_double_precision_runs():
    data = theory.closed_form(1e-70, 50.0)
    assert data["silc"]["ends"]["low"]["z_b_ohm"] == pytest.approx(25.0)


# PLOTS

def png_dpi(path):
    from PIL import Image
    with Image.open(path) as image:
        return image.info["dpi"]


def test_plots_are_written_at_the_given_b(tmp_path):
    written = theory.plots(tmp_path, 0.866)
    assert [path.name for path in written] == ["chireix_smith.png", "chireix_efficiency.png", "silc_pair.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert b"generated by anole theory" in path.read_bytes()
        assert png_dpi(path) == pytest.approx((150, 150), abs=0.1)


def test_smith_chart_names_what_it_plots():
    figure = theory._smith_figure(theory.panels(0.866, theory.SMITH_B))
    try:
        titles = [axes.get_title() for axes in figure.axes]
        assert titles == ["B_CH R_L = 0.866", "B_CH R_L = 0.6, the dissertation's",
                          "B_CH R_L = 0.8, the dissertation's"]
        labels = [text.get_text() for text in figure.axes[0].get_legend().get_texts()]
        assert labels == ["Z1' = 1/Y1' (port 1, +jB_CH)", "Z2' = 1/Y2' (port 2, -jB_CH)", "peak, x = 1",
                          "x_switch = 0.1579"]
        assert "normalised to R_L/2" in figure.get_suptitle()
    finally:
        import matplotlib.pyplot as plt
        plt.close(figure)


@pytest.mark.parametrize("b, published, values", [
    (0.866, (0.6, 0.8), [0.866, 0.6, 0.8]),
    (0.8, (0.6, 0.8), [0.8, 0.6]),
    (0.6, (0.6,), [0.6]),
])
def test_a_published_b_is_drawn_once(b, published, values):
    found = theory.panels(b, published)
    assert [value for value, _ in found] == values
    for value, caption in found:
        assert caption.endswith("the dissertation's") == (value in published)


@pytest.mark.parametrize("b, message", [
    (1e-200, "the closed form fails at b = 1e-200"),
    (1.5, "b = 1.5 out of range, must be in (0, 1]"),
    (float("nan"), "b is NaN, must be in (0, 1]"),
])
def test_plots_at_a_bad_b_write_nothing(tmp_path, b, message):
    with pytest.raises(ValueError) as error:
        theory.plots(tmp_path / "plots", b)
    assert message in str(error.value)
    assert not (tmp_path / "plots").exists()


def test_plots_name_the_failing_pair_run(tmp_path, monkeypatch):
    monkeypatch.setattr(vccs, "NEWTON_STEPS", 0)
    with pytest.raises(vccs.SolverError) as error:
        theory.plots(tmp_path / "plots", 0.8)
    assert str(error.value).startswith("VCCS pair at b = 0.8, R_L = 50 ohm, low end at 126.9 deg: ")
    assert str(error.value).endswith("(--plots none leaves the plots out)")
    assert not (tmp_path / "plots").exists()


def test_plots_folder_that_cannot_be_created(tmp_path):
    (tmp_path / "file").write_text("")
    folder = tmp_path / "file" / "plots"
    with pytest.raises(ValueError) as error:
        theory.plots(folder, 0.8)
    assert str(error.value) == f"--plots {folder}: the folder can't be created (Not a directory)"


def test_plot_that_cannot_be_written(tmp_path):
    (tmp_path / "chireix_efficiency.png").mkdir()
    with pytest.raises(ValueError) as error:
        theory.plots(tmp_path, 0.8)
    assert str(error.value) == f"--plots {tmp_path}: chireix_efficiency.png can't be written (Is a directory)"
