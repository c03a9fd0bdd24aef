import subprocess
import sys

import pytest

from anole import vcb
from anole.loadpull import STEP_COLUMNS
from conftest import ROOT

# post.log and the step tables of the load-pull of the sized cell's sign-off run of 2026-12-20, copied from
# build/signoff/pa_unit/spec/loadpull
SIGNOFF = ROOT / "tests" / "cases" / "vcb" / "signoff"
HEADER = "step," + ",".join(STEP_COLUMNS)


def steps_text(steps):
    """A step table of (p_avs_dbm, vcb_peak_v) pairs, the other columns held at plausible values."""
    lines = [HEADER]
    for number, (drive, volts) in enumerate(steps):
        fields = {name: "1" for name in STEP_COLUMNS}
        fields.update(p_avs_dbm=repr(drive), vcb_peak_v=repr(volts), spur_dbc="-70")
        lines.append(",".join([str(number)] + [fields[name] for name in STEP_COLUMNS]))
    return "\n".join(lines) + "\n"


def at_drive(steps, gating):
    return max(volts for drive, volts in steps if drive <= gating)


def write_run(folder, points, gating=0.0, reported=None):
    """Corner folders with a post.log and a step table per load. points maps corner to load to steps; a post.log
    figure is the largest V_CB of the steps at or below the gating drive unless reported gives it."""
    reported = reported or {}
    for corner, loads in points.items():
        where = folder / corner
        where.mkdir(parents=True)
        lines = ["op1db_dbm = 15", f"gating_dbm = {gating!r}"]
        for load, steps in loads.items():
            (where / f"loadpull_{load}_steps.csv").write_text(steps_text(steps))
            value = reported.get((corner, load), at_drive(steps, gating))
            lines.append(f"vcb_peak_{load}_v = {value!r}")
        (where / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def rows_of(steps):
    return [{"p_avs_dbm": drive, "vcb_peak_v": value} for drive, value in steps]


def ramp(top):
    """Four steps from -15 to 0 dBm at the gating drive of 0 dBm, the last at top volts."""
    return [(-15.0, 1.5), (-10.0, 2.0), (-5.0, 2.5), (0.0, top)]


def one_point(tmp_path, top, corner="typical", load="backoff"):
    return write_run(tmp_path / "loadpull", {corner: {load: ramp(top)}})


def run(tmp_path, folder, listed=None, extra=("--corners", "typical", "--loads", "backoff")):
    listing = tmp_path / "pending"
    listing.write_text(f"{vcb.KEY}  {listed}\n" if listed else "# OPEN ITEMS\n")
    result = subprocess.run([sys.executable, "-m", "anole.vcb", "--loadpull", str(folder), "--pending",
                             str(listing), *extra], capture_output=True, text=True, cwd=ROOT)
    assert "Traceback" not in result.stderr
    return result.returncode, result.stdout.splitlines(), result.stderr


# THE LIMIT

def test_a_peak_just_under_the_limit_passes(tmp_path):
    folder = one_point(tmp_path, 3.7999)
    _, line = vcb.check(folder, ["typical"], ["backoff"])
    assert line == "collector-base: PASS (worst 3.800 V at typical, backoff)"


@pytest.mark.parametrize("top", [3.8, 3.8001])
def test_a_peak_at_or_just_past_the_limit_fails(tmp_path, top):
    folder = one_point(tmp_path, top)
    _, line = vcb.check(folder, ["typical"], ["backoff"])
    assert line == "collector-base: FAIL (3.800 V at typical, backoff is not below 3.8 V; 1 of 1 points)"


def test_the_failing_points_are_counted(tmp_path):
    folder = write_run(tmp_path / "loadpull", {"typical": {"peak_y1": ramp(3.9), "backoff": ramp(3.1)},
                                               "fast_cold": {"peak_y1": ramp(3.0), "backoff": ramp(3.85)}})
    _, line = vcb.check(folder, ["typical", "fast_cold"], ["peak_y1", "backoff"])
    assert line == "collector-base: FAIL (3.900 V at typical, peak_y1 is not below 3.8 V; 2 of 4 points)"


# THE WORST POINT

@pytest.mark.parametrize("first, second", [(3.1, 3.2), (3.2, 3.1)])
def test_the_higher_of_two_loads_is_the_worst(tmp_path, first, second):
    folder = write_run(tmp_path / "loadpull", {"typical": {"peak_y1": ramp(first), "backoff": ramp(second)}})
    _, line = vcb.check(folder, ["typical"], ["peak_y1", "backoff"])
    load = "peak_y1" if first > second else "backoff"
    assert line == f"collector-base: PASS (worst 3.200 V at typical, {load})"


@pytest.mark.parametrize("first, second", [(3.1, 3.2), (3.2, 3.1)])
def test_the_higher_of_two_corners_is_the_worst(tmp_path, first, second):
    folder = write_run(tmp_path / "loadpull", {"slow_hot": {"backoff": ramp(first)},
                                               "fast_cold": {"backoff": ramp(second)}})
    _, line = vcb.check(folder, ["slow_hot", "fast_cold"], ["backoff"])
    corner = "slow_hot" if first > second else "fast_cold"
    assert line == f"collector-base: PASS (worst 3.200 V at {corner}, backoff)"


@pytest.mark.parametrize("steps, volts, step", [
    ([(-2.0, 3.0), (-1.0, 3.1), (0.0, 2.9)], 3.1, 1),
    ([(-2.0, 3.1), (-1.0, 3.0), (0.0, 2.9)], 3.1, 0),
])
def test_the_highest_step_up_to_the_drive_is_taken(steps, volts, step):
    assert vcb.peak(rows_of(steps), 0.0) == vcb.Peak(volts, step, False)


# THE GATING DRIVE

def test_a_step_above_the_drive_is_ignored_even_if_higher(tmp_path):
    steps = [(-10.0, 3.0), (0.0, 3.1), (5.0, 4.5)]
    folder = write_run(tmp_path / "loadpull", {"typical": {"backoff": steps}})
    points, line = vcb.check(folder, ["typical"], ["backoff"])
    assert points[0].peak == vcb.Peak(3.1, 1, False)
    assert line == "collector-base: PASS (worst 3.100 V at typical, backoff)"


def test_a_step_within_the_slack_of_the_drive_counts_as_at_it():
    rows = rows_of([(-10.0, 3.0), (5e-7, 3.1), (5.0, 4.5)])
    assert vcb.peak(rows, 0.0) == vcb.Peak(3.1, 1, False)


def test_a_drive_between_steps_is_interpolated_as_the_bench_does():
    # a quarter of the way from 3.0 V at 0 dBm to 3.4 V at 1 dBm
    peak = vcb.peak(rows_of([(-1.0, 2.9), (0.0, 3.0), (1.0, 3.4)]), 0.25)
    assert peak.volts == pytest.approx(3.1) and (peak.step, peak.interpolated, peak.label) == (2, True, "1-2")


@pytest.mark.parametrize("steps, volts", [
    ([(-1.0, 3.5), (0.0, 3.0), (1.0, 3.4)], 3.5),
    ([(-1.0, 3.0), (0.0, 3.05), (1.0, 3.25)], 3.1),
])
def test_a_step_before_the_drive_and_the_interpolated_point_give_the_higher(steps, volts):
    assert vcb.peak(rows_of(steps), 0.25).volts == pytest.approx(volts)


def test_no_step_at_or_below_the_drive_fails():
    with pytest.raises(vcb.VcbError, match="no step at or below the gating drive of -20 dBm"):
        vcb.peak(rows_of([(-10.0, 3.0), (0.0, 3.1)]), -20.0)


def test_a_staircase_that_ends_below_the_drive_fails():
    with pytest.raises(vcb.VcbError, match="ends at 0 dBm, below the gating drive of 1 dBm"):
        vcb.peak(rows_of([(-10.0, 3.0), (0.0, 3.1)]), 1.0)


# AGREEMENT WITH POST.LOG

def test_a_table_within_a_millivolt_of_post_log_passes(tmp_path):
    folder = write_run(tmp_path / "loadpull", {"typical": {"backoff": ramp(3.5)}},
                       reported={("typical", "backoff"): 3.5009})
    assert vcb.check(folder, ["typical"], ["backoff"])[0][0].peak.volts == 3.5


def test_a_table_more_than_a_millivolt_from_post_log_fails(tmp_path):
    folder = write_run(tmp_path / "loadpull", {"typical": {"backoff": ramp(3.5)}},
                       reported={("typical", "backoff"): 3.5011})
    with pytest.raises(vcb.VcbError, match=r"loadpull_backoff_steps.csv: peak V_CB 3.5000 V .* different runs"):
        vcb.check(folder, ["typical"], ["backoff"])


# MISSING AND GARBLED INPUT

def test_a_missing_table_fails(tmp_path):
    folder = one_point(tmp_path, 3.0)
    (folder / "typical" / "loadpull_backoff_steps.csv").unlink()
    with pytest.raises(vcb.VcbError, match=r"loadpull_backoff_steps.csv: can't be read \(No such file"):
        vcb.check(folder, ["typical"], ["backoff"])


def test_a_missing_corner_folder_fails(tmp_path):
    folder = one_point(tmp_path, 3.0)
    with pytest.raises(vcb.VcbError, match=r"fast_cold: no such corner folder"):
        vcb.check(folder, ["typical", "fast_cold"], ["backoff"])


def test_a_missing_load_pull_folder_fails(tmp_path):
    with pytest.raises(vcb.VcbError, match="no such load-pull folder; run signoff run"):
        vcb.check(tmp_path / "none", ["typical"], ["backoff"])


def test_a_load_missing_from_post_log_fails(tmp_path):
    folder = one_point(tmp_path, 3.0)
    (folder / "typical" / "loadpull_peak_y1_steps.csv").write_text(steps_text(ramp(3.0)))
    with pytest.raises(vcb.VcbError, match=r"post.log: no line vcb_peak_peak_y1_v = \.\.\."):
        vcb.check(folder, ["typical"], ["peak_y1", "backoff"])


def test_a_load_without_its_table_fails(tmp_path):
    folder = one_point(tmp_path, 3.0)
    post = folder / "typical" / "post.log"
    post.write_text(post.read_text() + "vcb_peak_peak_y1_v = 3.0\n")
    with pytest.raises(vcb.VcbError, match=r"loadpull_peak_y1_steps.csv: can't be read"):
        vcb.check(folder, ["typical"], ["peak_y1", "backoff"])


@pytest.mark.parametrize("line, message", [
    ("1,-10,1,1,1,1,1,1,2.0,1,1,1", r"line 3: 12 fields, the header has 13"),
    ("1,-10,1,1,1,1,1,1,two,1,1,1,-70", r"line 3: vcb_peak_v 'two' is not a number"),
    ("1,-10,1,1,1,1,1,1,nan,1,1,1,-70", r"line 3: vcb_peak_v 'nan' is not finite"),
    ("1,-10,1,1,1,1,1,1,inf,1,1,1,-70", r"line 3: vcb_peak_v 'inf' is not finite"),
    ("2,-10,1,1,1,1,1,1,2.0,1,1,1,-70", r"line 3: step 2, expected 1"),
    ("1,-15,1,1,1,1,1,1,2.0,1,1,1,-70", r"line 3: p_avs_dbm -15 does not rise from -15"),
    ("", r"line 3: 1 fields, the header has 13"),
])
def test_a_garbled_line_fails(tmp_path, line, message):
    lines = steps_text(ramp(3.0)).splitlines()
    lines[2] = line
    path = tmp_path / "loadpull_backoff_steps.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(vcb.VcbError, match=message) as error:
        vcb.read_steps(path)
    assert str(error.value).startswith(f"{path}, line 3")


@pytest.mark.parametrize("header, message", [
    (HEADER.replace("vcb_peak_v", "vcb_v"), "lacks column vcb_peak_v"),
    (HEADER.replace(",spur_dbc", ""), "lacks column spur_dbc"),
    (HEADER + ",extra", "has unknown column extra"),
    (HEADER.replace("gain_db,compression_db", "compression_db,gain_db"), "holds the columns in another order"),
])
def test_a_wrong_header_fails(tmp_path, header, message):
    path = tmp_path / "loadpull_backoff_steps.csv"
    path.write_text(steps_text(ramp(3.0)).replace(HEADER, header))
    with pytest.raises(vcb.VcbError, match=f"line 1: the header {message}"):
        vcb.read_steps(path)


@pytest.mark.parametrize("text, message", [("", "empty"), (HEADER + "\n", "a header but no steps")])
def test_a_table_without_steps_fails(tmp_path, text, message):
    path = tmp_path / "loadpull_backoff_steps.csv"
    path.write_text(text)
    with pytest.raises(vcb.VcbError, match=message):
        vcb.read_steps(path)


def test_a_missing_gating_drive_fails(tmp_path):
    folder = one_point(tmp_path, 3.0)
    post = folder / "typical" / "post.log"
    post.write_text(post.read_text().replace("gating_dbm = 0.0\n", ""))
    with pytest.raises(vcb.VcbError, match=r"post.log: no line gating_dbm = \.\.\."):
        vcb.check(folder, ["typical"], ["backoff"])


@pytest.mark.parametrize("line, message", [
    ("gating_dbm = high", r"line 2: gating_dbm 'high' is not a number"),
    ("gating_dbm = nan", r"line 2: gating_dbm 'nan' is not finite"),
    ("gating_dbm 0.0", r"line 2: 'gating_dbm 0.0' is not name = value"),
    ("gating_dbm = 0.0 dBm", r"line 2: 'gating_dbm = 0.0 dBm' is not name = value"),
    ("op1db_dbm = 15", r"op1db_dbm is given on lines 1 and 2"),
])
def test_a_garbled_post_log_line_fails(tmp_path, line, message):
    path = tmp_path / "post.log"
    path.write_text(f"op1db_dbm = 15\n{line}\nvcb_peak_backoff_v = 3.0\n")
    with pytest.raises(vcb.VcbError, match=message):
        vcb.read_post(path, ["backoff"])


def test_a_missing_post_log_fails(tmp_path):
    with pytest.raises(vcb.VcbError, match=r"post.log: can't be read"):
        vcb.read_post(tmp_path / "post.log")


def test_a_corner_given_twice_fails(tmp_path):
    folder = one_point(tmp_path, 3.0)
    with pytest.raises(vcb.VcbError, match="corner typical is given twice"):
        vcb.check(folder, ["typical", "typical"], ["backoff"])


# COMMAND LINE AND THE OPEN-ITEM LIST

def test_a_measured_fail_stands_open_while_listed(tmp_path):
    code, lines, _ = run(tmp_path, one_point(tmp_path, 3.8001), listed="the cascode base is still to be set")
    assert code == 0 and lines[-1].startswith(f"collector-base: OPEN ({vcb.KEY} stands in")
    assert lines[-2] == "collector-base: measured FAIL (3.800 V at typical, backoff is not below 3.8 V; 1 of 1 points)"


def test_a_measured_fail_without_a_row_fails(tmp_path):
    code, lines, _ = run(tmp_path, one_point(tmp_path, 3.8001))
    assert code == 1
    assert lines[-1] == "collector-base: FAIL (3.800 V at typical, backoff is not below 3.8 V; 1 of 1 points)"


def test_a_pass_prints_the_worst_point(tmp_path):
    code, lines, _ = run(tmp_path, one_point(tmp_path, 3.7999))
    assert code == 0 and lines[-1] == "collector-base: PASS (worst 3.800 V at typical, backoff)"
    assert any(line.split()[:2] == ["typical", "backoff"] for line in lines)


def test_a_pass_with_a_stale_row_fails(tmp_path):
    code, lines, _ = run(tmp_path, one_point(tmp_path, 3.7999), listed="still listed")
    assert code == 1 and lines[-1].startswith("collector-base: FAIL (passes, but") and "remove the row" in lines[-1]


@pytest.mark.parametrize("listed", [None, "listed"])
def test_a_missing_table_fails_whatever_the_list_says(tmp_path, listed):
    folder = one_point(tmp_path, 3.8001)
    (folder / "typical" / "loadpull_backoff_steps.csv").unlink()
    code, lines, stderr = run(tmp_path, folder, listed=listed)
    assert code == 1 and lines[-1].startswith("collector-base: FAIL (") and "can't be read" in lines[-1]
    assert "loadpull_backoff_steps.csv" in stderr


@pytest.mark.parametrize("listed", [None, "listed"])
@pytest.mark.parametrize("extra, message", [
    (["--corners", "typical", "slow_hot", "--loads", "backoff"], "slow_hot: no such corner folder"),
    (["--corners", "typical", "--loads", "backoff", "peak_y2"], "post.log: no line vcb_peak_peak_y2_v = ..."),
])
def test_a_missing_point_fails_whatever_the_list_says(tmp_path, listed, extra, message):
    code, lines, stderr = run(tmp_path, one_point(tmp_path, 3.8001), listed=listed, extra=extra)
    assert code == 1 and lines[-1].startswith("collector-base: FAIL (") and message in lines[-1]
    assert message in stderr


def test_a_garbled_line_fails_through_the_command_line(tmp_path):
    folder = one_point(tmp_path, 3.8001)
    table = folder / "typical" / "loadpull_backoff_steps.csv"
    table.write_text(table.read_text().replace("2.5", "2.5.1"))
    code, lines, _ = run(tmp_path, folder, listed="listed")
    assert code == 1 and lines[-1] == f"collector-base: FAIL ({table}, line 4: vcb_peak_v '2.5.1' is not a number)"


def test_a_missing_open_item_list_fails(tmp_path):
    folder = one_point(tmp_path, 3.0)
    result = subprocess.run([sys.executable, "-m", "anole.vcb", "--loadpull", str(folder), "--corners", "typical",
                             "--loads", "backoff", "--pending", str(tmp_path / "none")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "the open-item list can't be read" in result.stdout.splitlines()[-1]


def test_trajectory_points_are_read_by_name(tmp_path):
    folder = write_run(tmp_path / "loadpull", {"typical": {"point_0": ramp(3.2), "point_1": ramp(3.3)}})
    code, lines, _ = run(tmp_path, folder, extra=["--corners", "typical", "--loads", "point_0", "point_1"])
    assert code == 0 and lines[-1] == "collector-base: PASS (worst 3.300 V at typical, point_1)"


# THE SIGN-OFF RUN

def test_a_sign_off_run(tmp_path):
    points, line = vcb.check(SIGNOFF)
    assert len(points) == len(vcb.CORNERS) * len(vcb.LOAD_NAMES)

    # the bench's own summary is the largest of its loads
    worst = max(point.peak.volts for point in points)
    summaries = [vcb.read_post(SIGNOFF / corner / "post.log")["vcb_peak_v"] for corner in vcb.CORNERS]
    assert worst == pytest.approx(max(summaries), abs=vcb.AGREEMENT_V)
    assert line == "collector-base: PASS (worst 3.738 V at fast_cold, backoff)"

    listing = tmp_path / "pending"
    listing.write_text(f"{vcb.KEY}  listed\n")
    result = subprocess.run([sys.executable, "-m", "anole.vcb", "--loadpull", str(SIGNOFF), "--pending", str(listing)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "remove the row" in result.stdout.splitlines()[-1]
