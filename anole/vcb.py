import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from anole import pending
from anole.density import LOADPULL
from anole.design import LOAD_NAMES
from anole.loadpull import DRIVE_SLACK_DB, STEP_COLUMNS

CORNERS = ("typical", "slow_hot", "fast_cold")
KEY = "release1:loadpull:corners:collector_base"
CHECK = "collector-base"
COLUMNS = ("step",) + STEP_COLUMNS

# The least BVCBO of npn13G2 in the process specification of the kit (section 3.1). The cascode device is held to
# BVCBO rather than BVCEO because its base sits at low impedance.
LIMIT_V = 3.8
AGREEMENT_V = 1e-3      # step table against the post.log figure

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class VcbError(ValueError):
    pass


@dataclass(frozen=True)
class Peak:
    volts: float
    step: int               # the step it came from, or the step just past the drive when interpolated
    interpolated: bool      # taken at the gating drive between step - 1 and step

    @property
    def label(self):
        return f"{self.step - 1}-{self.step}" if self.interpolated else str(self.step)


@dataclass(frozen=True)
class Point:
    corner: str
    load: str
    gating_dbm: float
    peak: Peak


# STEP TABLE

def read_steps(path):
    """The rows of a load point's step table, each a dict of floats keyed by column."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VcbError(f"{path}: can't be read ({error.strerror}); the load-pull bench of a sign-off run "
                       f"writes it") from None
    except UnicodeDecodeError as error:
        raise VcbError(f"{path}: can't be read ({error.reason})") from None
    if not lines:
        raise VcbError(f"{path}: empty, expected the header {','.join(COLUMNS)}")

    header = [field.strip() for field in lines[0].split(",")]
    if tuple(header) != COLUMNS:
        missing = [name for name in COLUMNS if name not in header]
        extra = [name for name in header if name not in COLUMNS]
        problem = (f"lacks column {', '.join(missing)}" if missing else
                   f"has unknown column {', '.join(extra)}" if extra else "holds the columns in another order")
        raise VcbError(f"{path}, line 1: the header {problem}, expected {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise VcbError(f"{path}, line {number}: {len(fields)} fields, the header has {len(COLUMNS)}")
        row = {}
        for name, field in zip(COLUMNS, fields):
            try:
                value = float(field)
            except ValueError:
                raise VcbError(f"{path}, line {number}: {name} {field.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise VcbError(f"{path}, line {number}: {name} {field.strip()!r} is not finite")
            row[name] = value
        if row["step"] != len(rows):
            raise VcbError(f"{path}, line {number}: step {row['step']:g}, expected {len(rows)}")
        if rows and row["p_avs_dbm"] <= rows[-1]["p_avs_dbm"]:
            raise VcbError(f"{path}, line {number}: p_avs_dbm {row['p_avs_dbm']:g} does not rise from "
                           f"{rows[-1]['p_avs_dbm']:g}")
        rows.append(row)

    if not rows:
        raise VcbError(f"{path}: a header but no steps")
    return rows


def peak(rows, gating_dbm):
    """The largest V_CB up to the gating drive, as the load-pull bench reads it."""
    drives = [row["p_avs_dbm"] for row in rows]
    volts = [row["vcb_peak_v"] for row in rows]
    if drives[0] > gating_dbm + DRIVE_SLACK_DB:
        raise VcbError(f"no step at or below the gating drive of {gating_dbm:g} dBm, the first is at "
                       f"{drives[0]:g} dBm")
    past = next((index for index, drive in enumerate(drives) if drive >= gating_dbm - DRIVE_SLACK_DB), None)
    if past is None:
        raise VcbError(f"the staircase ends at {drives[-1]:g} dBm, below the gating drive of {gating_dbm:g} dBm, "
                       f"so V_CB at that drive is not known")

    # steps up to the drive
    if drives[past] <= gating_dbm + DRIVE_SLACK_DB:
        best = max(range(past + 1), key=lambda index: volts[index])
        return Peak(volts[best], best, False)

    # The bench takes V_CB at a drive between two steps by linear interpolation, so the check does the same to
    # reach the bench's own figure.
    fraction = (gating_dbm - drives[past - 1]) / (drives[past] - drives[past - 1])
    found = Peak(volts[past - 1] + fraction * (volts[past] - volts[past - 1]), past, True)
    best = max(range(past), key=lambda index: volts[index])
    return Peak(volts[best], best, False) if volts[best] > found.volts else found


# POST.LOG

def read_post(path, loads=LOAD_NAMES):
    """The figures of a bench's post.log, holding gating_dbm and vcb_peak_<load>_v of every load."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VcbError(f"{path}: can't be read ({error.strerror}); the load-pull bench of a sign-off run "
                       f"writes it") from None
    except UnicodeDecodeError as error:
        raise VcbError(f"{path}: can't be read ({error.reason})") from None

    figures, seen = {}, {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise VcbError(f"{path}, line {number}: {line!r} is not name = value")
        name, text = match.groups()
        if name in seen:
            raise VcbError(f"{path}: {name} is given on lines {seen[name]} and {number}")
        try:
            value = float(text)
        except ValueError:
            raise VcbError(f"{path}, line {number}: {name} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise VcbError(f"{path}, line {number}: {name} {text!r} is not finite")
        figures[name] = value
        seen[name] = number

    for name in ["gating_dbm"] + [f"vcb_peak_{load}_v" for load in loads]:
        if name not in figures:
            raise VcbError(f"{path}: no line {name} = ...")
    return figures


# CHECK

def check(folder, corners=CORNERS, loads=LOAD_NAMES):
    """Every corner and load's peak V_CB up to the gating drive, and the check's own verdict line."""
    folder = Path(folder)
    for kind, names in (("corner", corners), ("load", loads)):
        if not names:
            raise VcbError(f"no {kind} to check")
        doubled = sorted({name for name in names if list(names).count(name) > 1})
        if doubled:
            raise VcbError(f"{kind} {', '.join(doubled)} is given twice")
    if not folder.is_dir():
        raise VcbError(f"{folder}: no such load-pull folder; run signoff run signoff/pa_unit.toml first")

    points = []
    for corner in corners:
        where = folder / corner
        if not where.is_dir():
            raise VcbError(f"{where}: no such corner folder")
        figures = read_post(where / "post.log", loads)
        gating = figures["gating_dbm"]
        for load in loads:
            table = where / f"loadpull_{load}_steps.csv"
            rows = read_steps(table)
            try:
                found = peak(rows, gating)
            except VcbError as error:
                raise VcbError(f"{table}: {error}") from None
            reported = figures[f"vcb_peak_{load}_v"]
            if abs(found.volts - reported) > AGREEMENT_V:
                raise VcbError(f"{table}: peak V_CB {found.volts:.4f} V at the gating drive against "
                               f"vcb_peak_{load}_v = {reported:g} V in {where / 'post.log'}, more than "
                               f"{AGREEMENT_V * 1e3:g} mV apart, so the table and the figure come from different "
                               f"runs")
            points.append(Point(corner, load, gating, found))
    return points, verdict(points)


def verdict(points):
    worst = max(points, key=lambda point: point.peak.volts)
    where = f"{worst.peak.volts:.3f} V at {worst.corner}, {worst.load}"
    over = [point for point in points if not point.peak.volts < LIMIT_V]
    if not over:
        return f"{CHECK}: PASS (worst {where})"
    return f"{CHECK}: FAIL ({where} is not below {LIMIT_V:g} V; {len(over)} of {len(points)} points)"


# REPORT

def table(points):
    lines = [f"{'corner':<11}{'load':<12}{'gating dBm':>11}{'peak V_CB V':>13}  step"]
    for point in points:
        mark = "" if point.peak.volts < LIMIT_V else "  over"
        lines.append(f"{point.corner:<11}{point.load:<12}{point.gating_dbm:11.3f}{point.peak.volts:13.3f}  "
                     f"{point.peak.label}{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.vcb",
                                     description="Peak V_CB of the cascode device up to the gating drive against "
                                                 "the least BVCBO of npn13G2")
    parser.add_argument("--loadpull", default=str(LOADPULL), help="load-pull folder of the last sign-off run")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--loads", nargs="+", default=list(LOAD_NAMES), help="load points, or trajectory points "
                        "of the long form")
    parser.add_argument("--pending", default=str(pending.PENDING), help="open-item list (default: signoff/pending)")
    args = parser.parse_args(argv)

    try:
        points, line = check(args.loadpull, args.corners, args.loads)
        listed = pending.reason(args.pending, KEY)
    except (VcbError, pending.PendingError) as error:
        print(f"{CHECK}: {error}", file=sys.stderr)
        _, last = pending.verdict(CHECK, f"{CHECK}: FAIL ({error})", None, KEY, args.pending, did_not_run=True)
        print(last)
        return 1

    print(f"peak V_CB up to the gating drive, from {args.loadpull}")
    print(table(points))
    if any(point.peak.interpolated for point in points):
        print("a step a-b is interpolated at the gating drive between steps a and b, as the bench does")
    print()

    # The shared rule knows a pass by the bare line, so the worst point is put back after it.
    passed = line.startswith(f"{CHECK}: PASS")
    if not passed:
        print(line.replace(f"{CHECK}: ", f"{CHECK}: measured ", 1))
    status, last = pending.verdict(CHECK, f"{CHECK}: PASS" if passed else line, listed, KEY, args.pending,
                                   did_not_run=False)
    print(line if last == f"{CHECK}: PASS" else last)
    return status


if __name__ == "__main__":
    sys.exit(main())
