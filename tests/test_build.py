import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from anole import cli, design
from conftest import CORNERS, PARAMS, ROOT, edited
from test_netlist import write_design


def tree(root, case=None):
    """A project tree of its own under root: the design inputs, a copy of the templates and the layout generator."""
    write_design(root, edited(case or {}))
    shutil.copytree(ROOT / "templates", root / "templates")
    (root / "layout").mkdir()
    (root / "layout" / "pa_unit.py").symlink_to(ROOT / "layout" / "pa_unit.py")
    return root


def build(root, capsys):
    code = cli.main(["build", "pa_unit", "--root", str(root)])
    out = capsys.readouterr()
    return code, out.out, out.err


def views_left(root):
    return sorted(str(path.relative_to(root)) for path in (root / "build").rglob("*") if path.is_file()) \
        if (root / "build").exists() else []


# ROWS OF THE BUILD REPAIR

@pytest.mark.kit
def test_a_good_build_writes_every_view_and_a_summary(tmp_path, capsys):
    code, out, err = build(tree(tmp_path), capsys)
    assert code == 0, err
    assert views_left(tmp_path) == ["build/gds/pa_unit.gds", "build/pa_unit/pa_unit.spice", "build/pa_unit/paths.json"]
    devices = PARAMS["q1_devices"] + PARAMS["q2_devices"]
    assert f"{devices} npn13G2 ({devices * PARAMS['nx']} emitters)" in out
    assert f"bypass {design.mim_pf(PARAMS['bypass_w_um'], PARAMS['bypass_l_um']):.3f} pF" in out
    layout = db.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "pa_unit.gds"))
    drawn = layout.top_cell().dbbox()
    assert f"{drawn.width():.2f} um x {drawn.height():.2f} um, {drawn.width() * drawn.height():.0f} um2" in out


@pytest.mark.kit
@pytest.mark.parametrize("case, says", [
    ({"set": {"bypass.damping_l_um": 1e9}}, "bypass.damping_l_um: 1000000000.0 out of range, must be at most"),
    ({"set": {"design.p_peak_dbm": -500.0}}, "design.p_peak_dbm: -500.0 out of range, must be at least"),
    ({"set": {"bypass.damping_w_um": 60.0}}, "bypass.damping_w_um, bypass.mim_w_um: the bypass top plate"),
    ({"set": {"bypass.damping_l_um": 1000.0}}, "bypass.damping_l_um"),
    ({"set": {"cell": "foo"}}, "cell: 'foo' must equal the file's name 'pa_unit'"),
], ids=["damping length of a kilometre", "target power of -500 dBm", "damping wider than the bypass",
        "damping length beyond the drawing's reach", "cell key unlike the file name"])
def test_a_failed_build_leaves_no_view(tmp_path, capsys, case, says):
    root = tree(tmp_path)
    assert build(root, capsys)[0] == 0
    write_design(root, edited(case))
    code, _, err = build(root, capsys)
    assert code == 1
    assert says in err and "Traceback" not in err
    assert views_left(root) == []


@pytest.mark.kit
def test_templates_come_from_the_root(tmp_path, capsys):
    root = tree(tmp_path)
    template = root / "templates" / "pa_unit.spice.j2"
    template.write_text(template.read_text() + "* edited in the tree under test\n")
    assert build(root, capsys)[0] == 0
    assert (root / "build" / "pa_unit" / "pa_unit.spice").read_text().endswith("* edited in the tree under test\n")


@pytest.mark.parametrize("edit, says", [
    (lambda path: path.unlink(), "pa_unit.spice.j2: no such template"),
    (lambda path: path.write_text(path.read_text() + "{% if %}\n"), "pa_unit.spice.j2: line "),
    (lambda path: path.write_text(path.read_text() + "{{ no_such_input }}\n"), "'no_such_input' is undefined"),
], ids=["missing", "garbled", "unknown input"])
def test_a_bad_template_stops_the_build(tmp_path, capsys, edit, says):
    root = tree(tmp_path)
    edit(root / "templates" / "pa_unit.spice.j2")
    code, _, err = build(root, capsys)
    assert code == 1 and says in err
    assert views_left(root) == []


@pytest.mark.parametrize("command", [["build", "pa_unit"], ["benches", "pa_unit"], ["theory", "--no-pair"]])
def test_a_missing_root_is_named(tmp_path, capsys, command):
    assert cli.main(command + ["--root", str(tmp_path / "absent")]) == 1
    err = capsys.readouterr().err
    assert f"--root {tmp_path / 'absent'}: no such folder" in err and ".toml" not in err


@pytest.mark.parametrize("cell", ["../pa_unit", "pa unit", "9cell"])
def test_a_cell_argument_that_is_not_a_name_fails(tmp_path, capsys, cell):
    tree(tmp_path)
    assert cli.main(["build", cell, "--root", str(tmp_path)]) == 1
    assert "is not a cell name" in capsys.readouterr().err


@pytest.mark.parametrize("script, says", [
    ("import sys\nsys.exit(0)\n", "exited 0 but wrote no pa_unit.gds"),
    ("raise KeyError('no_such_layer')\n", "failed (exit 1): KeyError: 'no_such_layer'"),
], ids=["writes nothing", "crashes"])
def test_a_broken_generator_fails(tmp_path, capsys, script, says):
    root = tree(tmp_path)
    (root / "layout" / "pa_unit.py").unlink()
    (root / "layout" / "pa_unit.py").write_text(script)
    code, _, err = build(root, capsys)
    assert code == 1 and says in err
    assert views_left(root) == []


# KIT

def test_pytest_without_the_kit_names_it(tmp_path):
    environment = {**os.environ, "PDK_ROOT": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             "tests/test_design.py::test_mim_estimate_against_the_kit_model"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"the ihp-sg13g2 kit is not under {tmp_path}" in result.stdout
    assert "FileNotFoundError" not in result.stdout and "Traceback" not in result.stdout


# MAKE

def test_make_says_what_it_installs_and_keeps_pip_in_a_log():
    # run as a make of its own, also when pytest itself runs under make test
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "--no-print-directory", "-n", "-B", ".venv/bin/anole"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith('echo "make: installing anole')
    pips = [line for line in lines if "pip install" in line]
    assert len(pips) == 2 and all("pip.log 2>&1 ||" in line for line in pips)


# CORNER INCLUDE OF THE SHORT DECKS

@pytest.mark.kit
@pytest.mark.parametrize("corner", ["typical", "slow_hot"])
def test_the_corner_include_takes_the_lock_and_the_design(capsys, corner):
    assert cli.main(["corner", "pa_unit", corner, "--root", str(ROOT)]) == 0
    lines = capsys.readouterr().out.splitlines()
    locked = CORNERS[corner]
    assert f".temp {locked['temp']:g}" in lines and f".param vdd={locked['vdd']:g}" in lines
    assert f".param vcc={locked['params']['vcc']:g}" in lines
    assert f".param vb2={PARAMS['vb2_v']:g} iq={PARAMS['q1_quiescent_ma']:g}m" in lines
    assert any(line.endswith(f"cornerHBT.lib hbt_{locked['hbt']}") for line in lines)


def test_an_unknown_corner_is_named(capsys):
    assert cli.main(["corner", "pa_unit", "nocorner", "--root", str(ROOT)]) == 1
    assert "corner 'nocorner' is not in" in capsys.readouterr().err
