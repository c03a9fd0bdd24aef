import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from anole import design, inductance, netlist, spice
from anole.density import (CURRENTS, GDS, STEP_UM, DensityError, cut_count, edge_table, load_regions, metal_leg,
                           read_layout, read_paths, run_positions, sections)
from anole.stability import INSERTED

ROOT = Path(__file__).resolve().parent.parent
ITF = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"
NETLIST = ROOT / "build" / "extracted" / "pa_unit.spice"
DECK = ROOT / "benches" / "loadpull.sp"
RUNS = ROOT / "build" / "wiring"
CORNER = "typical"

# Typical sheet resistances of the SG13G2 process specification. The kit's res_extraction.lvs (RSH_RES_METAL1 and
# on) and its typical ITF (RPSQ) give the same figures.
SHEETS = {              # ohm per square
    "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
    "TopMetal1": 0.018, "TopMetal2": 0.011,
}

# Cut layers of the GDS against the VIA names of the ITF. Cont is left out, because the ITF gives it twice (to Activ
# and to GatPoly) and a cut leg does not say which one it lands on.
VIAS = {"Via1": "Via1", "Via2": "Via2", "Via3": "Via3", "Via4": "Via4", "TopVia1": "TopVia1", "TopVia2": "TopVia2"}
VIA_LINE = re.compile(r"^\s*VIA\s+(\S+)\s*\{(.*)\}\s*$")

# PATH NAMES OF CURRENTS.JSON
KINDS = ("Q1 emitter", "Q1 collector", "Q1 base", "Q2 collector", "Q2 base")
ROW_PATH = re.compile(rf"^({'|'.join(KINDS)}) row (\d+)$")
FEEDERS = {             # shared path prefix, the row paths that feed it
    "ground plate ": "Q1 emitter",
    "RF_OUT bus, ": "Q2 collector",
}

# PINS OF THE TWO DEVICES, AS THE EXTRACTED NETLIST NAMES THEM
# The mid node of each row is a net of its own, named by the extractor, so it matches any name.
DEVICES = {             # collector, base, emitter, substrate
    "Q1": ("mid", "b1", "gnd", "gnd"),
    "Q2": ("rf_out", "vb2", "mid", "gnd"),
}
MID = "mid"
PINS = ("collector", "base", "emitter")
PARTS = {               # what the second load-pull adds: resistance, inductance, run folder
    "both": (True, True, "wiring"),
    "resistance": (True, False, "resistance"),
    "inductance": (False, True, "inductance"),
}
FIGURES = ("gain_ss_peak_y1_db", "gain_ss_peak_y2_db", "op1db_dbm", "psat_dbm", "eta_peak_pct", "eta_backoff_pct")


class WiringError(ValueError):
    pass


# CUT RESISTANCE OF THE KIT

def itf_file():
    return design.kit_file(ITF, WiringError)


def read_cuts(path=None):
    """Ohm per cut of every via of the GDS, with the ITF line it comes from."""
    path = Path(path) if path else itf_file()
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WiringError(f"{path}: the ITF can't be read ({error.strerror}), so no cut resistance is known") from None
    except UnicodeDecodeError as error:
        raise WiringError(f"{path}: the ITF can't be read ({error.reason})") from None

    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip().upper().startswith("VIA "):
            continue
        match = VIA_LINE.match(line)
        fields = dict(field.split("=", 1) for field in match.group(2).split() if "=" in field) if match else {}
        if "RPV" not in fields:
            raise WiringError(f"{path}, line {number}: VIA line without RPV not understood: {line.strip()!r}")
        try:
            ohm = float(fields["RPV"])
        except ValueError:
            raise WiringError(f"{path}, line {number}: RPV {fields['RPV']!r} is not a number") from None
        if not math.isfinite(ohm) or ohm <= 0:
            raise WiringError(f"{path}, line {number}: RPV {fields['RPV']} is not a positive resistance")
        name = match.group(1)
        if name in found:
            raise WiringError(f"{path}, line {number}: VIA {name} is given again (first on line {found[name][1]})")
        found[name] = (ohm, number)

    cuts, missing = {}, []
    for cut, via in VIAS.items():
        if via in found:
            cuts[cut] = (found[via][0], f"{path}, line {found[via][1]}")
        else:
            missing.append(via)
    if missing:
        raise WiringError(f"{path}: no VIA line for {', '.join(missing)}, so their cut resistance is not known")
    return cuts


# ONE LEG

def metal_profile(regions, leg, dbu, sheets=SHEETS):
    """Positions along a metal run in dbu, ascending, and the resistance in ohm of each step between two of them."""
    for layer in leg["layers"]:
        if layer not in sheets:
            raise WiringError(f"no sheet resistance for {layer}")
    metal_leg(regions, leg, dbu)

    (x0, y0), (x1, y1) = leg["from"], leg["to"]
    along = "x" if y0 == y1 else "y"
    start, end, across = (x0, x1, y0) if along == "x" else (y0, y1, x0)
    start, end, across = (round(value / dbu) for value in (start, end, across))
    positions = run_positions(start, end, max(1, round(STEP_UM / dbu)))

    conductance = np.zeros(len(positions))         # w / R_sheet over the metals, um per ohm
    for layer in leg["layers"]:
        width = sections(edge_table(regions[layer], along), across, positions) * dbu
        conductance += np.nan_to_num(width) / sheets[layer]
    inverse = 1 / conductance
    steps = np.diff(positions) * dbu * (inverse[:-1] + inverse[1:]) / 2
    return positions, steps


def cut_ohm(regions, leg, dbu, cuts):
    cut = leg["cut"]
    if cut not in cuts:
        raise WiringError(f"no cut resistance for {cut}")
    count = cut_count(regions[cut], leg["box"], dbu)
    if count == 0:
        raise WiringError(f"no {cut} cut lies wholly inside the box {list(leg['box'])}")
    return cuts[cut][0] / count, count


@dataclass(frozen=True)
class Leg:
    path: str
    index: int          # from 1, in the order of the file
    layer: str          # the cut, or the metals joined by +
    length: float | None    # um
    cuts: int | None
    ohm: float


def measure(gds, paths, cuts=None, sheets=SHEETS):
    """Every leg's resistance, and the profiles and cut figures that the row figures weigh."""
    cuts = read_cuts() if cuts is None else cuts
    layout, top = read_layout(gds, paths["cell"])
    dbu = layout.dbu
    regions = load_regions(layout, top, paths, gds)

    legs, profiles = [], {}
    for name, entry in paths["paths"].items():
        for index, leg in enumerate(entry["legs"], start=1):
            try:
                if "cut" in leg:
                    ohm, count = cut_ohm(regions, leg, dbu, cuts)
                    profiles[name, index] = ohm
                    legs.append(Leg(name, index, leg["cut"], None, count, ohm))
                else:
                    positions, steps = metal_profile(regions, leg, dbu, sheets)
                    profiles[name, index] = (positions, steps)
                    length = (positions[-1] - positions[0]) * dbu
                    legs.append(Leg(name, index, "+".join(leg["layers"]), length, None, float(steps.sum())))
            except ValueError as error:
                raise WiringError(f"path {name!r}, leg {index}: {error}") from None
    return legs, profiles, dbu


# ROWS

@dataclass(frozen=True)
class Span:
    """A leg, or the part of a shared leg, that one row's current takes."""
    path: str
    index: int
    key: tuple          # what makes two spans the same conductor
    low: float          # dbu along the run
    high: float


def leg_key(leg, dbu):
    if "cut" in leg:
        return ("cut", leg["cut"], leg["box"])
    (x0, y0), (x1, y1) = leg["from"], leg["to"]
    along = "x" if y0 == y1 else "y"
    return ("metal", tuple(leg["layers"]), along, round((y0 if along == "x" else x0) / dbu))


def leg_range(leg, dbu):
    if "cut" in leg:
        return -math.inf, math.inf
    (x0, y0), (x1, y1) = leg["from"], leg["to"]
    ends = (x0, x1) if y0 == y1 else (y0, y1)
    return min(ends) / dbu, max(ends) / dbu


def junction(leg):
    """Where a row path ends: the centre of its last cut box or the end of its last run, in um."""
    if "cut" in leg:
        left, bottom, right, top = leg["box"]
        return (left + right) / 2, (bottom + top) / 2
    return leg["to"]


def distance(point, leg):
    x, y = point
    if "cut" in leg:
        left, bottom, right, top = leg["box"]
    else:
        (x0, y0), (x1, y1) = leg["from"], leg["to"]
        left, bottom, right, top = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)
    return math.hypot(max(left - x, 0, x - right), max(bottom - y, 0, y - top))


def split_paths(paths):
    """Row paths by kind and row, and shared paths by the kind that feeds them."""
    rows = {kind: {} for kind in KINDS}
    shared = {kind: {} for kind in FEEDERS.values()}
    for name, entry in paths["paths"].items():
        match = ROW_PATH.match(name)
        if match:
            rows[match.group(1)][int(match.group(2))] = entry
            continue
        prefix = next((prefix for prefix in FEEDERS if name.startswith(prefix)), None)
        if prefix is None:
            raise WiringError(f"path {name!r} is neither a row path ({', '.join(KINDS)} row N) nor a shared one "
                              f"({', '.join(prefix.strip(', ') for prefix in FEEDERS)})")
        shared[FEEDERS[prefix]][name] = entry

    numbers = sorted(rows[KINDS[0]])
    for kind in KINDS:
        found = sorted(rows[kind])
        if not found:
            raise WiringError(f"no {kind} row paths")
        if found != list(range(len(found))) or found != numbers:
            raise WiringError(f"{kind} has rows {', '.join(map(str, found))}, {KINDS[0]} has rows "
                              f"{', '.join(map(str, numbers))}; every kind needs rows 0 to N-1")
        shares = {entry["share"] for entry in rows[kind].values()}
        if len(shares) != 1:
            raise WiringError(f"the {kind} rows carry unequal shares ({', '.join(f'{s:g}' for s in sorted(shares))}), "
                              f"so a shared conductor can't be split by counting rows")
    return rows, shared, numbers


def attach(rows, shared, dbu):
    """Each row's spans, with the part of a shared path that its current takes."""
    spans = {kind: {} for kind in KINDS}
    for kind in KINDS:
        for row, entry in rows[kind].items():
            spans[kind][row] = [Span(f"{kind} row {row}", index, leg_key(leg, dbu), *leg_range(leg, dbu))
                                for index, leg in enumerate(entry["legs"], start=1)]

    for kind, group in shared.items():
        if not group:
            names = ", ".join(prefix.strip(", ") for prefix, feeder in FEEDERS.items() if feeder == kind)
            raise WiringError(f"no {names} paths, which carry the {kind} rows on")
        share = next(iter(rows[kind].values()))["share"]
        served = {name: [] for name in group}
        for row, entry in rows[kind].items():
            point = junction(entry["legs"][-1])
            near = sorted((distance(point, other["legs"][0]), name) for name, other in group.items())
            if len(near) > 1 and math.isclose(near[0][0], near[1][0], abs_tol=1e-6):
                raise WiringError(f"{kind} row {row} ends as near to {near[0][1]!r} as to {near[1][1]!r}")
            served[near[0][1]].append(row)

        for name, entry in group.items():
            count = entry["share"] / share
            if not math.isclose(count, len(served[name]), abs_tol=1e-6):
                raise WiringError(f"path {name!r} carries {count:g} rows of {kind} by its share, but the rows "
                                  f"{', '.join(map(str, served[name])) or 'none'} end nearest to it")
            first = entry["legs"][0]
            key = leg_key(first, dbu)
            low, high = leg_range(first, dbu)
            for row in served[name]:
                if "cut" in first:
                    spans[kind][row].append(Span(name, 1, key, low, high))
                else:
                    # The row's current joins the first leg where its own path ends and runs on to the leg's end.
                    point = junction(rows[kind][row]["legs"][-1])
                    tap = min(max((point[0] if key[2] == "x" else point[1]) / dbu, low), high)
                    toward = first["to"][0] if key[2] == "x" else first["to"][1]
                    span = (tap, high) if toward / dbu >= high else (low, tap)
                    spans[kind][row].append(Span(name, 1, key, *span))
                for index, leg in enumerate(entry["legs"][1:], start=2):
                    spans[kind][row].append(Span(name, index, leg_key(leg, dbu), *leg_range(leg, dbu)))
    return spans


def weighted_ohm(span, family, profiles):
    """Voltage drop of a span per unit row current, when every row of the family carries the same current."""
    profile = profiles[span.path, span.index]
    same = [other for other in family if other.key == span.key]
    if span.key[0] == "cut":
        return profile * len(same)
    positions, steps = profile
    middle = (positions[:-1] + positions[1:]) / 2
    inside = (middle > span.low) & (middle < span.high)
    rows = sum(((middle > other.low) & (middle < other.high)).astype(float) for other in same)
    return float(np.sum(steps[inside] * rows[inside]))


def row_figures(paths, profiles, dbu):
    """Equivalent series resistance in ohm of every kind of connection in every row."""
    rows, shared, numbers = split_paths(paths)
    spans = attach(rows, shared, dbu)
    result = {}
    for row in numbers:
        result[row] = {}
        for kind in KINDS:
            family = [span for other in numbers for span in spans[kind][other]]
            result[row][kind] = sum(weighted_ohm(span, family, profiles) for span in spans[kind][row])
    return result


def worst_row(values):
    """The row with the largest value and the value; the first such row wins a tie."""
    if not values:
        raise WiringError("no rows to compare")
    for row, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WiringError(f"row {row}: {value!r} is not a finite resistance")
    row = max(values, key=lambda key: values[key])
    return row, values[row]


def pin_ohms(figures):
    """Series resistance per device pin of one row. The Q1 collector band joins Q1 to Q2, so each device takes
    half of it, and the sum between the two pins stays the band's."""
    link = figures["Q1 collector"] / 2
    return {
        "Q1": {"collector": link, "base": figures["Q1 base"], "emitter": figures["Q1 emitter"]},
        "Q2": {"collector": figures["Q2 collector"], "base": figures["Q2 base"], "emitter": link},
    }


# NETLIST WITH THE WIRING

def joined(lines):
    """SPICE lines with continuation lines joined, each with the number of its first line."""
    result = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("+") and result:
            result[-1] = (result[-1][0], result[-1][1] + " " + line[1:].strip())
        else:
            result.append((number, line))
    return result


def rewrite(text, pins, inductances, cell="pa_unit"):
    """The extracted cell with a resistor in series with each collector, base and emitter of every npn13G2 and the
    three connection inductances. pins holds pin_ohms of each row, in row order; either part can be None to leave it
    out."""
    lines = joined(text.splitlines())
    start, end = netlist.cell_span([line for _, line in lines], cell, WiringError)

    used = {word.lower() for _, line in lines[start:end] for word in line.split()}
    devices = {group: [] for group in DEVICES}
    bypass = []
    for i in range(start + 1, end):
        number, line = lines[i]
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() == "npn13g2":
            nodes = tuple(word.lower() for word in words[1:5])
            group = next((name for name, expected in DEVICES.items()
                          if all(want == MID or node == want for node, want in zip(nodes, expected))), None)
            if group is None:
                raise WiringError(f"line {number}: npn13G2 {words[0]} on {' '.join(words[1:5])} is neither Q1 "
                                  f"({' '.join(DEVICES['Q1'])}) nor Q2 ({' '.join(DEVICES['Q2'])})")
            devices[group].append(i)
        elif len(words) >= 4 and words[0][0] in "xX" and words[3].lower() == "cap_cmim" and words[1].lower() == "byp":
            bypass.append(i)

    wanted = len(pins) if pins is not None else max(len(found) for found in devices.values())
    for group, found in devices.items():
        if not found or len(found) != wanted:
            raise WiringError(f"{cell} holds {len(found)} {group} instances (npn13G2 on "
                              f"{' '.join(DEVICES[group])}), expected one per row, {wanted}")
    if len(bypass) != 1:
        raise WiringError(f"{cell} holds {len(bypass)} bypass MIMs (cap_cmim from byp), expected 1")
    if inductances is not None:
        for node in (INSERTED["bypass"][1], INSERTED["emitter"][1], INSERTED["output"][1]):
            if node.lower() in used:
                raise WiringError(f"node {node} is already used in {cell}, so it can't be inserted")

    # Every Q1 shares every node with the other Q1 instances, and likewise Q2, so the rows' figures are given to the
    # instances in the order of the file.
    added = []
    for group, found in devices.items():
        for row, i in enumerate(found):
            number, line = lines[i]
            words = line.split()
            name = words[0]
            ends = dict(zip(PINS, words[1:4]))
            if inductances is not None:
                if group == "Q1":
                    ends["emitter"] = INSERTED["emitter"][1]
                else:
                    ends["collector"] = INSERTED["output"][1]
            if pins is None:
                lines[i] = (number, " ".join([name, *(ends[pin] for pin in PINS), *words[4:]]))
                continue
            inner = {pin: f"{name}_{pin[0]}" for pin in PINS}
            resistors = {pin: f"R{name}_{pin[0]}" for pin in PINS}
            for word in (*inner.values(), *resistors.values()):
                if word.lower() in used:
                    raise WiringError(f"line {number}: {word} is already used in {cell}, so it can't be inserted")
            lines[i] = (number, " ".join([name, *(inner[pin] for pin in PINS), *words[4:]]))
            for pin in PINS:
                ohm = pins[row][group][pin]
                if not (isinstance(ohm, (int, float)) and math.isfinite(ohm) and ohm > 0):
                    raise WiringError(f"row {row}, {group} {pin}: {ohm!r} is not a positive resistance")
                added.append(f"{resistors[pin]} {inner[pin]} {ends[pin]} {ohm:.6g}")

    inserted = ["* WIRING RESISTANCE TO THE DEVICES", *added] if added else []
    if inductances is not None:
        number, line = lines[bypass[0]]
        words = line.split()
        plate = words[2]
        lines[bypass[0]] = (number, " ".join([words[0], words[1], INSERTED["bypass"][1], *words[3:]]))
        inserted += ["* CONNECTION INDUCTANCE OF THE DRAWN PATHS",
                     f"{INSERTED['bypass'][0]} {INSERTED['bypass'][1]} {plate} {inductances['bypass']:.4f}p",
                     f"{INSERTED['emitter'][0]} {INSERTED['emitter'][1]} GND {inductances['emitter']:.4f}p",
                     f"{INSERTED['output'][0]} {INSERTED['output'][1]} RF_OUT {inductances['output']:.4f}p"]
    body = [line for _, line in lines]
    return "\n".join(body[:end] + inserted + body[end:]) + "\n"


# LOAD-PULL

def loadpull(netlist_text, folder, corner=CORNER):
    """One run of the load-pull bench on a cell netlist in its own folder, read by the bench's post script."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cell = folder / "cell.spice"
    cell.write_text(netlist_text)
    spice.run(spice.bench(DECK, corner, cell, ROOT), folder, "loadpull")

    post = subprocess.run([sys.executable, "-m", "anole.loadpull", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        detail = (post.stderr.strip().splitlines() or [f"exit {post.returncode}"])[-1]
        raise WiringError(f"the load-pull post script failed on {folder}: {detail}")
    found = spice.figures(post.stdout, folder / "post.log")
    spice.need(found, FIGURES, folder / "post.log")
    return found


def check_fresh(netlist, gds, currents):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise WiringError(f"{netlist}: no extracted netlist; make views writes it")
    for source in (Path(gds), Path(currents)):
        if source.is_file() and source.stat().st_mtime > netlist.stat().st_mtime:
            raise WiringError(f"{netlist} is older than {source}; run make views")


# REPORT

def leg_table(legs):
    width = max(len("path"), *(len(leg.path) for leg in legs))
    lines = [f"{'path':<{width}}  {'leg':>3}  {'layer':<40}  {'l um':>7}  {'cuts':>4}  {'R mohm':>9}"]
    totals = {}
    for leg in legs:
        size = f"{leg.length:7.3f}  {'':>4}" if leg.cuts is None else f"{'':>7}  {leg.cuts:4d}"
        lines.append(f"{leg.path:<{width}}  {leg.index:3d}  {leg.layer:<40}  {size}  {leg.ohm * 1e3:9.2f}")
        totals[leg.path] = totals.get(leg.path, 0.0) + leg.ohm
    lines += ["", f"{'path':<{width}}  {'R mohm':>9}"]
    lines += [f"{path:<{width}}  {ohm * 1e3:9.2f}" for path, ohm in totals.items()]
    return "\n".join(lines)


def row_table(figures):
    lines = ["equivalent series resistance per device, mohm (shared conductors weighted by the rows they carry)",
             f"{'row':>3}" + "".join(f"  {kind:>12}" for kind in KINDS)]
    for row, values in figures.items():
        lines.append(f"{row:3d}" + "".join(f"  {values[kind] * 1e3:12.2f}" for kind in KINDS))
    lines.append("")
    for kind in KINDS:
        row, ohm = worst_row({row: values[kind] for row, values in figures.items()})
        lines.append(f"worst {kind}: row {row}, {ohm * 1e3:.2f} mohm")
    return "\n".join(lines)


def comparison(plain, loaded, name):
    lines = [f"{'figure':<22}{'extracted':>12}{name:>18}{'change':>10}"]
    for key in FIGURES:
        lines.append(f"{key:<22}{plain[key]:12.3f}{loaded[key]:18.3f}{loaded[key] - plain[key]:+10.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.wiring",
                                     description="DC resistance of the drawn current paths of pa_unit")
    parser.add_argument("--gds", default=str(GDS), help="the drawn cell")
    parser.add_argument("--currents", default=str(CURRENTS), help="current paths written by the layout generator")
    parser.add_argument("--itf", help="ITF file with the cut resistances (default: the kit's typical ITF)")
    parser.add_argument("--loadpull", action="store_true", help=f"also load-pull the extracted cell at {CORNER} "
                        "with and without the wiring, about five minutes for the two runs")
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted cell netlist")
    parser.add_argument("--paths", default=str(inductance.PATHS), help="path segments of the inductance estimate")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--parts", default="both", choices=PARTS, help="what the second load-pull adds to the "
                        "extracted cell: the wiring resistance, the connection inductance or both (default)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once (default 2)")
    args = parser.parse_args(argv)

    try:
        cuts = read_cuts(args.itf)
        paths = read_paths(args.currents)
        legs, profiles, dbu = measure(args.gds, paths, cuts)
        figures = row_figures(paths, profiles, dbu)
    except (DensityError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    print(f"paths {args.currents}, layout {args.gds}")
    print("sheet resistance in ohm per square: " + ", ".join(f"{layer} {ohm:g}" for layer, ohm in SHEETS.items()))
    print("cut resistance in ohm per cut:")
    for cut, (ohm, source) in cuts.items():
        print(f"  {cut:<8} {ohm:g}  ({source})")
    print()
    print(leg_table(legs))
    print()
    print(row_table(figures))
    if not args.loadpull:
        return 0

    print()
    try:
        check_fresh(args.netlist, args.gds, args.currents)
        plain = Path(args.netlist).read_text()
        inductances = inductance.inductances_ph(args.paths)
        resistive, inductive, added = PARTS[args.parts]
        loaded = rewrite(plain, [pin_ohms(figures[row]) for row in figures] if resistive else None,
                         inductances if inductive else None)
    except (OSError, inductance.InductanceError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    if inductive:
        print("inductance at 1x: " + ", ".join(f"{name} {value:.1f} pH" for name, value in inductances.items()))

    runs = Path(args.runs)
    cases = {"extracted": (plain, runs / f"{CORNER}-extracted"), f"with {added}": (loaded, runs / f"{CORNER}-{added}")}
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {name: pool.submit(loadpull, text, folder) for name, (text, folder) in cases.items()}
        for name, future in futures.items():
            folder = cases[name][1]
            try:
                results[name] = future.result()
            except (spice.SpiceError, WiringError, OSError) as error:
                print(f"{name}: {folder}: FAILED, {error}")
                continue
            print(f"{name}: {folder}: " + ", ".join(f"{key} {results[name][key]:.3f}" for key in FIGURES))
    if len(results) != len(cases):
        print("wiring: FAIL, a load-pull run failed, so the cost of the wiring is not known")
        return 1
    print()
    print(comparison(results["extracted"], results[f"with {added}"], f"with {added}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
