import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from anole import cli, design, loopcheck, stability, terminated, views
from conftest import CORNERS, PARAMS, ROOT, SCHEMATIC, built, edited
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


BUILT = ["build/gds/pa_unit.gds", "build/pa_unit/currents.json", "build/pa_unit/pa_unit.spice",
         "build/pa_unit/paths.json", "build/pa_unit/sizing.json"]


def views_left(root):
    return sorted(str(path.relative_to(root)) for path in (root / "build").rglob("*") if path.is_file()) \
        if (root / "build").exists() else []


# ROWS OF THE BUILD REPAIR

@pytest.mark.kit
def test_a_good_build_writes_every_view_and_a_summary(tmp_path, capsys):
    code, out, err = build(tree(tmp_path), capsys)
    assert code == 0, err
    assert views_left(tmp_path) == BUILT
    devices = PARAMS["q1_devices"] + PARAMS["q2_devices"]
    assert f"{devices} npn13G2 ({devices * PARAMS['nx']} emitters)" in out
    assert f"bypass {design.mim_pf(PARAMS['bypass_w_um'], PARAMS['bypass_l_um']):.3f} pF" in out
    layout = db.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "pa_unit.gds"))
    drawn = layout.top_cell().dbbox()
    assert f"{drawn.width():.2f} um x {drawn.height():.2f} um, {drawn.width() * drawn.height():.0f} um2" in out
    assert f"sizes    core.q1_devices = {PARAMS['q1_devices']}, core.q2_devices = {PARAMS['q2_devices']}" in out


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


# DERIVED VIEWS

def plant_derived(root):
    # stand-ins for what signoff extract and anole benches write after a build
    paths = views.derived(root, "pa_unit")
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* of the earlier cell\n")
    return paths


@pytest.mark.kit
def test_a_failed_build_leaves_no_derived_view_of_the_older_cell(tmp_path, capsys):
    root = tree(tmp_path)
    assert build(root, capsys)[0] == 0
    plant_derived(root)
    write_design(root, edited({"set": {"bypass.damping_w_um": 60.0}}))
    assert build(root, capsys)[0] == 1
    assert views_left(root) == []


@pytest.mark.kit
def test_a_new_build_removes_the_derived_views_and_says_so(tmp_path, capsys):
    root = tree(tmp_path)
    assert build(root, capsys)[0] == 0
    plant_derived(root)
    write_design(root, edited({"set": {"core.q1_devices": 7, "core.q2_devices": 7}}))
    code, out, _ = build(root, capsys)
    assert code == 0
    assert views_left(root) == BUILT
    assert "removed  build/extracted/pa_unit.spice, build/pa_unit/bench.inc, build/pa_unit/bench.json" in out

    # benches then refuse to size on the older extraction
    assert cli.main(["benches", "pa_unit", "--root", str(root)]) == 1
    assert "build/extracted/pa_unit.spice: no extracted netlist of pa_unit" in capsys.readouterr().err


def age(path, seconds):
    stamp = path.stat().st_mtime_ns - int(seconds * 1e9)
    os.utime(path, ns=(stamp, stamp))


@pytest.mark.kit
@pytest.mark.parametrize("older, says", [
    ("", None),
    ("extracted", "build/extracted/pa_unit.spice is older than build/gds/pa_unit.gds"),
    ("gds, extracted", "build/extracted/pa_unit.spice is older than build/pa_unit/pa_unit.spice"),
    ("netlist, extracted", "build/extracted/pa_unit.spice is older than build/gds/pa_unit.gds"),
], ids=["extracted newest", "extracted oldest", "netlist newest", "GDS newest"])
def test_benches_refuse_an_extraction_older_than_the_cell(tmp_path, capsys, older, says):
    root = tree(tmp_path)
    assert build(root, capsys)[0] == 0
    extracted = plant_derived(root)["extracted"]
    paths = {**views.targets(root, "pa_unit"), "extracted": extracted}
    for step, name in enumerate(part for part in older.split(", ") if part):
        age(paths[name], 10 * (step + 1))
    if says is None:
        views.check_current(root, "pa_unit")
    else:
        with pytest.raises(design.DesignError) as caught:
            views.check_current(root, "pa_unit")
        assert says in str(caught.value) and "signoff extract signoff/pa_unit.toml" in str(caught.value)


@pytest.mark.kit
def test_benches_refuse_a_build_of_other_design_inputs(tmp_path, capsys):
    root = tree(tmp_path)
    assert build(root, capsys)[0] == 0
    plant_derived(root)
    write_design(root, edited({"set": {"core.q1_devices": 32, "core.q2_devices": 32}}))
    assert cli.main(["benches", "pa_unit", "--root", str(root)]) == 1
    assert "build/pa_unit/pa_unit.spice was not rendered from the present cells/pa_unit.toml" in capsys.readouterr().err


def test_benches_without_a_build_name_the_missing_view(tmp_path, capsys):
    write_design(tmp_path, edited({}))
    assert cli.main(["benches", "pa_unit", "--root", str(tmp_path)]) == 1
    assert "build/pa_unit/pa_unit.spice: no built view of pa_unit (run anole build pa_unit" in capsys.readouterr().err


def test_benches_at_a_missing_netlist_name_the_path_given(tmp_path, capsys):
    write_design(tmp_path, edited({}))
    given = tmp_path / "no_such.spice"
    assert cli.main(["benches", "pa_unit", "--root", str(tmp_path), "--netlist", str(given)]) == 1
    assert f"--netlist {given}: no such file" in capsys.readouterr().err


@pytest.mark.kit
@pytest.mark.parametrize("out, says", [
    (None, "the benches read build/pa_unit/bench.inc, which this run left as it was"),
    ("build/pa_unit", "replaced the bench include that signoff's benches read with networks sized on"),
], ids=["default folder", "the benches' folder"])
def test_benches_of_a_chosen_netlist_leave_the_signed_include_or_say_so(tmp_path, capsys, out, says):
    root = tree(tmp_path)
    shutil.copytree(ROOT / "signoff", root / "signoff")
    netlist = root / "schematic.spice"
    shutil.copy(built(SCHEMATIC), netlist)
    signed = root / "build" / "pa_unit" / "bench.inc"
    signed.parent.mkdir(parents=True)
    signed.write_text("* sized on the extracted cell\n")
    argv = ["benches", "pa_unit", "--root", str(root), "--netlist", str(netlist)]
    assert cli.main(argv + (["--out", str(root / out)] if out else [])) == 0
    text = capsys.readouterr().out
    assert says in text
    if out is None:
        assert signed.read_text() == "* sized on the extracted cell\n"
        assert "schematic.spice at typical" in (root / "build" / "pa_unit" / "benches_schematic" / "bench.inc").read_text()
    else:
        assert "schematic.spice at typical" in signed.read_text()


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


@pytest.mark.parametrize("command", ["build", "benches", "stability", "loopcheck", "terminated"])
def test_each_command_without_the_kit_names_pdk_root(tmp_path, capsys, monkeypatch, command):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    root = tree(tmp_path / "tree")
    if command == "stability":
        code = stability.main(["--jobs", "1", "--runs", str(tmp_path / "runs")])
    elif command == "loopcheck":
        code = loopcheck.main([])
    elif command == "terminated":
        code = terminated.main(["--runs", str(tmp_path / "runs")])
    else:
        code = cli.main([command, "pa_unit", "--root", str(root)])
    out = capsys.readouterr()
    assert code == 1
    assert f"the ihp-sg13g2 kit is not under {tmp_path / 'nokit'} (set PDK_ROOT to the folder that holds it)" in out.err
    assert "Traceback" not in out.err + out.out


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
