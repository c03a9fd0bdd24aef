import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from anole import design

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "pa_unit.gds"
CURRENTS = ROOT / "build" / "pa_unit" / "currents.json"
LOADPULL = ROOT / "build" / "signoff" / "pa_unit" / "spec" / "loadpull"

# Average current limits for 11 years at 105 C, from the SG13G2 process specification (Rev. 1.2), section 2.15
# "Maximum Current Densities". The per-um figure is applied at every width. Below 0.36 um on Metal1 and from 0.2 to
# 0.3 um on Metal2 to Metal5 it gives less than the flat figure the specification lists, so it is the conservative
# reading there.
METALS = {              # mA per um of width
    "Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
    "TopMetal1": 15.0, "TopMetal2": 16.0,
}
CUTS = {                # mA per cut
    "Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0,
}
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2")
LAYERS = {name: design.GDS_LAYERS[name][0] for name in STACK}     # GDS layer, datatype 0

STEP_UM = 0.01          # spacing of the cross-sections along a run
CHUNK = 2000            # positions per block of the cross-section arrays
GATING = re.compile(r"^\s*idc_gating_ma\s*=(.*)$")


class DensityError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    path: str
    leg: int            # from 1, in the order of the file
    layer: str
    width: float | None     # um, the layer's narrowest cross-section along the run
    cuts: int | None
    current_ma: float
    capacity_ma: float
    at: tuple | None        # um, where a metal layer is most loaded

    @property
    def ratio(self):
        return self.current_ma / self.capacity_ma


# CURRENT PATHS

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def point(value):
    if not (isinstance(value, list) and len(value) == 2 and all(number(item) for item in value)):
        raise ValueError(f"{value!r} is not a point [x, y] in um")
    return float(value[0]), float(value[1])


def read_leg(leg):
    if not isinstance(leg, dict):
        raise ValueError("is not an object")
    if "cut" in leg and "layers" in leg:
        raise ValueError("has both 'cut' and 'layers'")

    if "cut" in leg:
        if "box" not in leg:
            raise KeyError("box")
        if not isinstance(leg["cut"], str) or leg["cut"] not in CUTS:
            raise ValueError(f"key 'cut': {leg['cut']!r} is not one of {', '.join(CUTS)}")
        box = leg["box"]
        if not (isinstance(box, list) and len(box) == 4 and all(number(item) for item in box)):
            raise ValueError(f"key 'box': {box!r} is not [left, bottom, right, top] in um")
        left, bottom, right, top = (float(item) for item in box)
        if left >= right or bottom >= top:
            raise ValueError(f"key 'box': {box!r} has no area")
        return {"cut": leg["cut"], "box": (left, bottom, right, top)}

    for key in ("layers", "from", "to"):
        if key not in leg:
            raise KeyError(key)
    layers = leg["layers"]
    if not (isinstance(layers, list) and layers):
        raise ValueError(f"key 'layers': {layers!r} is not a list of metal layers")
    for layer in layers:
        if not isinstance(layer, str) or layer not in METALS:
            raise ValueError(f"key 'layers': {layer!r} is not one of {', '.join(METALS)}")
    if len(set(layers)) != len(layers):
        raise ValueError(f"key 'layers': {layers} names a layer twice")
    try:
        start = point(leg["from"])
    except ValueError as error:
        raise ValueError(f"key 'from': {error}") from None
    try:
        end = point(leg["to"])
    except ValueError as error:
        raise ValueError(f"key 'to': {error}") from None
    if start == end:
        raise ValueError(f"keys 'from' and 'to': the run {list(start)} has no length")
    if start[0] != end[0] and start[1] != end[1]:
        raise ValueError(f"keys 'from' and 'to': the run {list(start)} to {list(end)} is not parallel to x or y")
    return {"layers": list(layers), "from": start, "to": end}


def read_paths(path=CURRENTS):
    """The current paths of a currents.json file, each with its share and its checked legs."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DensityError(f"{path}: can't be read ({error.strerror}); the layout generator writes it") from None
    except UnicodeDecodeError as error:
        raise DensityError(f"{path}: can't be read ({error.reason})") from None
    except json.JSONDecodeError as error:
        raise DensityError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise DensityError(f"{path}: not a JSON object")

    for key in ("cell", "gds", "unit", "paths"):
        if key not in data:
            raise DensityError(f"{path}: no key '{key}'")
    for key in ("cell", "gds"):
        if not (isinstance(data[key], str) and data[key]):
            raise DensityError(f"{path}: key '{key}' is not a name")
    if data["unit"] != "um":
        raise DensityError(f"{path}: key 'unit' is {data['unit']!r}, not 'um'")
    if not (isinstance(data["paths"], dict) and data["paths"]):
        raise DensityError(f"{path}: key 'paths' holds no paths")

    paths = {}
    for name, entry in data["paths"].items():
        where = f"{path}: path {name!r}"
        if not isinstance(entry, dict):
            raise DensityError(f"{where} is not an object")
        for key in ("share", "legs"):
            if key not in entry:
                raise DensityError(f"{where}: no key '{key}'")
        share = entry["share"]
        if not number(share) or not 0 < share <= 1:
            raise DensityError(f"{where}: key 'share' is {share!r}, which is not above 0 and at most 1")
        if not (isinstance(entry["legs"], list) and entry["legs"]):
            raise DensityError(f"{where}: key 'legs' holds no legs")
        legs = []
        for index, leg in enumerate(entry["legs"], start=1):
            try:
                legs.append(read_leg(leg))
            except KeyError as error:
                raise DensityError(f"{where}, leg {index}: no key '{error.args[0]}'") from None
            except ValueError as error:
                raise DensityError(f"{where}, leg {index}: {error}") from None
        paths[name] = {"share": float(share), "legs": legs}
    return {"cell": data["cell"], "gds": data["gds"], "paths": paths}


# DC CURRENT

def read_gating(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise DensityError(f"{path}: can't be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise DensityError(f"{path}: can't be read ({error.reason})") from None

    found = [(index, match.group(1).strip()) for index, line in enumerate(text.splitlines(), start=1)
             if (match := GATING.match(line))]
    if not found:
        raise DensityError(f"{path}: no line idc_gating_ma = ...")
    if len(found) > 1:
        raise DensityError(f"{path}: idc_gating_ma is given on lines {', '.join(str(line) for line, _ in found)}")
    line, value = found[0]
    try:
        current = float(value)
    except ValueError:
        raise DensityError(f"{path}, line {line}: idc_gating_ma {value!r} is not a number") from None
    if not math.isfinite(current) or current <= 0:
        raise DensityError(f"{path}, line {line}: idc_gating_ma {value!r} is not a positive current")
    return current


def gating_current(folder=LOADPULL):
    """The largest idc_gating_ma over the corner folders of a load-pull run, its corner and every corner's."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DensityError(f"{folder}: no such load-pull folder; a sign-off run writes it")
    corners = sorted(entry for entry in folder.iterdir() if entry.is_dir())
    if not corners:
        raise DensityError(f"{folder}: no corner folders")
    currents = {corner.name: read_gating(corner / "post.log") for corner in corners}
    worst = max(currents, key=currents.get)
    return currents[worst], worst, currents


# LAYOUT

def read_layout(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise DensityError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DensityError(f"{gds}: can't be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise DensityError(f"{gds}: {len(tops)} top cells ({names}), expected exactly {cell}")
    if tops[0].name != cell:
        raise DensityError(f"{gds}: the top cell is {tops[0].name}, not {cell}")
    return layout, tops[0]


def layer_region(layout, top, layer):
    index = layout.find_layer(LAYERS[layer], 0)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return region.merged()


def edge_table(region, along):
    """Edges of a region in dbu as rows (a1, b1, a2, b2), a along the run and b across it."""
    rows = [(edge.x1, edge.y1, edge.x2, edge.y2) for edge in region.edges()]
    table = np.array(rows, dtype=float).reshape(-1, 4)
    return table if along == "x" else table[:, [1, 0, 3, 2]]


def side_sections(edges, across, lines):
    """Length in dbu of the piece holding `across` on each line a = const, NaN where off the region."""
    a1, b1, a2, b2 = (edges[:, column] for column in range(4))
    line = lines[:, None]
    crossing = (np.minimum(a1, a2) < line) & (line < np.maximum(a1, a2))
    with np.errstate(divide="ignore", invalid="ignore"):
        b = np.where(crossing, b1 + (line - a1) * (b2 - b1) / (a2 - a1), np.nan)

    below = b < across
    lower = np.where(below, b, -np.inf).max(axis=1, initial=-np.inf)
    upper = np.where(b >= across, b, np.inf).min(axis=1, initial=np.inf)
    beyond = np.where(b > across, b, np.inf).min(axis=1, initial=np.inf)
    inside = below.sum(axis=1) % 2 == 1
    starting = ~inside & (upper == across)
    return np.where(inside, upper - lower, np.where(starting, beyond - across, np.nan))


def sections(edges, across, positions):
    """Cross-sections in dbu at integer positions along a run, NaN where the run is off the region.

    Each position is measured half a dbu to either side, so the line never runs along an edge or through a vertex of
    a shape drawn on the grid. The lesser side is taken, and at the end of a shape the one side that is on it.
    """
    result = np.full(len(positions), np.nan)
    if not len(edges):
        return result
    for start in range(0, len(positions), CHUNK):
        block = np.asarray(positions[start:start + CHUNK], dtype=float)
        result[start:start + CHUNK] = np.fmin(side_sections(edges, across, block - 0.5),
                                              side_sections(edges, across, block + 0.5))
    return result


def cross_section(region, point, along, dbu=0.001):
    """Cross-section in um of a merged region across a run along x or y through a point, None when off it."""
    if along not in ("x", "y"):
        raise ValueError(f"along is {along!r}, not 'x' or 'y'")
    x, y = (round(value / dbu) for value in point)
    position, across = (x, y) if along == "x" else (y, x)
    found = sections(edge_table(region, along), across, [position])[0]
    return None if np.isnan(found) else found * dbu


def run_positions(start, end, step):
    low, high = sorted((start, end))
    positions = list(range(low, high + 1, step))
    if positions[-1] != high:
        positions.append(high)
    return np.array(positions)


def metal_leg(regions, leg, dbu):
    """Per layer the narrowest cross-section and the capacity where that layer is most loaded.

    Parallel layers are taken to share the current in proportion to their limits, so every layer present at a
    position runs at the same ratio there, and each layer is loaded most where the summed capacity it shares in is
    least. Raises ValueError naming the first position no layer covers.
    """
    (x0, y0), (x1, y1) = leg["from"], leg["to"]
    along = "x" if y0 == y1 else "y"
    start, end, across = (x0, x1, y0) if along == "x" else (y0, y1, x0)
    start, end, across = (round(value / dbu) for value in (start, end, across))
    positions = run_positions(start, end, max(1, round(STEP_UM / dbu)))
    low, high = positions[0], positions[-1]

    widths = {}
    for layer in leg["layers"]:
        edges = edge_table(regions[layer], along)
        near = (np.maximum(edges[:, 0], edges[:, 2]) >= low - 1) & (np.minimum(edges[:, 0], edges[:, 2]) <= high + 1)
        widths[layer] = sections(edges[near], across, positions) * dbu

    def where(index):
        a, b = float(positions[index] * dbu), across * dbu
        return (a, b) if along == "x" else (b, a)

    for layer, width in widths.items():
        if np.all(np.isnan(width)):
            raise ValueError(f"the run never lies on {layer}")
    capacity = sum(np.nan_to_num(width) * METALS[layer] for layer, width in widths.items())
    if np.any(capacity <= 0):
        x, y = where(int(np.argmax(capacity <= 0)))
        raise ValueError(f"no layer of {', '.join(leg['layers'])} covers ({x:.3f}, {y:.3f}), so the path can't be "
                         f"traced there")

    found = {}
    for layer, width in widths.items():
        on = np.where(np.isnan(width), np.inf, capacity)
        index = int(np.argmin(on))
        found[layer] = (float(np.nanmin(width)), float(width[index] * METALS[layer]), float(capacity[index]),
                        where(index))
    return found


def cut_count(region, box, dbu):
    left, bottom, right, top = (round(value / dbu) for value in box)
    frame = db.Box(left, bottom, right, top)
    return sum(1 for polygon in region.each() if polygon.bbox().inside(frame))


# CHECK

def load_regions(layout, top, paths, gds):
    """The merged shapes of every layer that a leg of paths names, refusing a layer the GDS lacks."""
    regions = {}
    for name, entry in paths["paths"].items():
        for index, leg in enumerate(entry["legs"], start=1):
            for layer in leg.get("layers", [leg.get("cut")]):
                if layer in regions:
                    continue
                regions[layer] = layer_region(layout, top, layer)
                if regions[layer].is_empty():
                    raise DensityError(f"{gds}: no {layer} shapes (layer {LAYERS[layer]}/0), which path {name!r}, "
                                       f"leg {index} names")
    return regions


def check(gds, paths, current_ma):
    """One row per leg and layer for the paths of read_paths at a cell DC current in mA."""
    layout, top = read_layout(gds, paths["cell"])
    dbu = layout.dbu
    regions = load_regions(layout, top, paths, gds)

    rows = []
    for name, entry in paths["paths"].items():
        current = current_ma * entry["share"]
        for index, leg in enumerate(entry["legs"], start=1):
            if "cut" in leg:
                cut = leg["cut"]
                count = cut_count(regions[cut], leg["box"], dbu)
                if count == 0:
                    raise DensityError(f"path {name!r}, leg {index}: no {cut} cut lies wholly inside the box "
                                       f"{list(leg['box'])}")
                rows.append(Row(name, index, cut, None, count, current, count * CUTS[cut], None))
                continue
            try:
                found = metal_leg(regions, leg, dbu)
            except ValueError as error:
                raise DensityError(f"path {name!r}, leg {index}: {error}") from None
            for layer, (narrowest, capacity, total, at) in found.items():
                rows.append(Row(name, index, layer, narrowest, None, current * capacity / total, capacity, at))
    return rows


def summary(rows):
    """The worst row, the worst row of each layer in stack order, and the worst row of each path and layer above 1."""
    if not rows:
        raise DensityError("no rows to judge")
    worst = max(rows, key=lambda row: row.ratio)
    layers = {}
    for layer in STACK:
        mine = [row for row in rows if row.layer == layer]
        if mine:
            layers[layer] = max(mine, key=lambda row: row.ratio)
    over = {}
    for row in rows:
        key = (row.path, row.layer)
        if row.ratio > 1 and (key not in over or row.ratio > over[key].ratio):
            over[key] = row
    return worst, layers, sorted(over.values(), key=lambda row: -row.ratio)


# REPORT

def report(rows, source):
    worst, layers, over = summary(rows)
    width = max(len("path"), *(len(row.path) for row in rows))
    lines = [f"current: {source}", "",
             f"{'path':<{width}}  {'leg':>3}  {'layer':<9}  {'width um':>8}  {'cuts':>4}  {'I mA':>8}  "
             f"{'cap mA':>8}  {'ratio':>6}  at um"]
    for row in rows:
        size = f"{row.width:8.3f}  {'':>4}" if row.cuts is None else f"{'':>8}  {row.cuts:4d}"
        at = "" if row.at is None else f"{row.at[0]:.3f}, {row.at[1]:.3f}"
        lines.append(f"{row.path:<{width}}  {row.leg:3d}  {row.layer:<9}  {size}  {row.current_ma:8.3f}  "
                     f"{row.capacity_ma:8.3f}  {row.ratio:6.3f}  {at}")

    lines += ["", "worst ratio per layer"]
    for layer, row in layers.items():
        lines.append(f"  {layer:<9}  {row.ratio:6.3f}  {row.path}, leg {row.leg}")
    lines.append("")

    head = f"worst ratio {worst.ratio:.3f} ({worst.path}, {worst.layer})"
    if over:
        named = "; ".join(f"{row.path}, {row.layer} {row.ratio:.3f}" for row in over)
        lines.append(f"density: FAIL, {head}, above 1: {named}")
    else:
        lines.append(f"density: PASS, {head}")
    return "\n".join(lines), not over


def current_source(args):
    if args.current_ma is not None:
        try:
            current = float(args.current_ma)
        except ValueError:
            raise DensityError(f"--current-ma {args.current_ma!r} is not a number") from None
        if not math.isfinite(current) or current <= 0:
            raise DensityError(f"--current-ma {args.current_ma!r} is not a positive current")
        return current, f"{current:.3f} mA, given by --current-ma"
    current, corner, currents = gating_current(args.loadpull)
    log = Path(args.loadpull) / corner / "post.log"
    every = ", ".join(f"{name} {value:.3f}" for name, value in currents.items())
    return current, f"{current:.3f} mA, idc_gating_ma of corner {corner} in {log}, the largest of {every}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.density",
                                     description="Current density of the drawn current paths of a cell")
    parser.add_argument("--gds", default=str(GDS), help="the drawn cell")
    parser.add_argument("--currents", default=str(CURRENTS), help="current paths written by the layout generator")
    parser.add_argument("--loadpull", default=str(LOADPULL), help="load-pull folder of a sign-off run, one folder "
                        "per corner")
    parser.add_argument("--current-ma", help="DC current of the cell in mA, in place of the load-pull result")
    args = parser.parse_args(argv)
    try:
        paths = read_paths(args.currents)
        current, source = current_source(args)
        rows = check(args.gds, paths, current)
    except DensityError as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    text, passed = report(rows, source)
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
