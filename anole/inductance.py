import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATHS = ROOT / "build" / "pa_unit" / "paths.json"
KIT = "ihp-sg13g2"
STACK = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"
CONNECTIONS = ("bypass", "emitter", "output")
PH_PER_UM = 0.2         # mu0 / 2 pi in pH per um
ITF_LAYER = re.compile(r"^\s*(CONDUCTOR|DIELECTRIC)\s+(\w+)\s*\{([^}]*)\}")


class InductanceError(ValueError):
    pass


def stack_file():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / STACK


def read_stack(path=None):
    """Layers of the kit's ITF stack from top to bottom, as (name, kind, thickness in um)."""
    path = Path(path) if path else stack_file()
    try:
        text = path.read_text()
    except OSError as error:
        raise InductanceError(f"{path}: the layer stack can't be read ({error.strerror})") from None
    layers = []
    for line in text.splitlines():
        match = ITF_LAYER.match(line)
        if not match:
            continue
        kind, name, fields = match.groups()
        thickness = re.search(r"\bTHICKNESS\s*=\s*([0-9.eE+-]+)", fields)
        if not thickness:
            raise InductanceError(f"{path}: {kind.lower()} {name} has no THICKNESS")
        layers.append((name, kind.lower(), float(thickness.group(1))))
    if not any(kind == "conductor" for _, kind, _ in layers):
        raise InductanceError(f"{path}: no CONDUCTOR layers")
    return layers


def thickness(stack, layer):
    for name, kind, value in stack:
        if name == layer and kind == "conductor":
            return value
    raise InductanceError(f"layer {layer} is not a conductor of the kit's stack")


def rise_um(stack, lower, upper):
    # Mid-plane of one metal to mid-plane of the other, counting every listed layer between them once.
    names = [name if kind == "conductor" else None for name, kind, _ in stack]
    if lower not in names or upper not in names:
        missing = lower if lower not in names else upper
        raise InductanceError(f"layer {missing} is not a conductor of the kit's stack")
    top, bottom = names.index(upper), names.index(lower)
    if top >= bottom:
        raise InductanceError(f"{upper} is not above {lower} in the kit's stack")
    between = sum(value for _, _, value in stack[top + 1:bottom])
    return stack[top][2] / 2 + between + stack[bottom][2] / 2


def bar_ph(length, width, thick):
    """Self partial inductance in pH of a straight rectangular bar, all sizes in um."""
    for name, value in (("length", length), ("width", width), ("thickness", thick)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise InductanceError(f"{name} {value!r} is not a finite number")
        if value <= 0:
            raise InductanceError(f"{name} {value} um must be above 0")
    section = width + thick
    return PH_PER_UM * length * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def segment_ph(segment, stack):
    """Returns the bar inputs (layer, length, width, thickness) and the inductance of one segment."""
    if not isinstance(segment, dict) or not isinstance(segment.get("name"), str):
        raise InductanceError(f"{segment!r} is not a named segment")
    try:
        if "rise" in segment:
            lower, upper = segment["rise"]
            layer = f"{lower} to {upper}"
            length = rise_um(stack, lower, upper)
            width, thick = segment["width"], segment["depth"]
        else:
            layer = segment["layer"]
            length, width = segment["length"], segment["width"]
            thick = thickness(stack, layer)
        return (layer, length, width, thick), bar_ph(length, width, thick)
    except (KeyError, TypeError, ValueError) as error:
        detail = f"no {error}" if isinstance(error, KeyError) else str(error)
        raise InductanceError(f"segment {segment['name']}: {detail}") from None


def read_paths(path=PATHS):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise InductanceError(f"{path}: can't be read ({error.strerror}); make views writes it") from None
    except json.JSONDecodeError as error:
        raise InductanceError(f"{path}: not valid JSON ({error})") from None
    if data.get("unit") != "um":
        raise InductanceError(f"{path}: unit {data.get('unit')!r} is not 'um'")
    connections = data.get("connections")
    if not isinstance(connections, dict):
        raise InductanceError(f"{path}: no connections")
    for name in CONNECTIONS:
        rows = connections.get(name)
        if not isinstance(rows, dict) or not rows or not all(isinstance(row, list) and row for row in rows.values()):
            raise InductanceError(f"{path}: connection {name} has no rows of segments")
    return data


def estimate(paths, stack):
    """The worst row of each connection, with its segments and the total of every row."""
    result = {}
    for name in CONNECTIONS:
        totals, details = {}, {}
        for row, segments in paths["connections"][name].items():
            try:
                details[row] = [(segment["name"], *segment_ph(segment, stack)) for segment in segments]
            except InductanceError as error:
                raise InductanceError(f"{name}, {row}: {error}") from None
            totals[row] = sum(ph for *_, ph in details[row])
        worst = max(totals, key=totals.get)
        result[name] = {"row": worst, "ph": totals[worst], "segments": details[worst], "rows": totals}
    return result


def inductances_ph(paths_path=PATHS, stack_path=None):
    found = estimate(read_paths(paths_path), read_stack(stack_path))
    return {name: found[name]["ph"] for name in CONNECTIONS}


def report(found, paths_path, stack_path):
    lines = [f"inductance of the drawn paths in {paths_path}",
             f"metal thicknesses from {stack_path}",
             "L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l], self terms only",
             ""]
    for name in CONNECTIONS:
        entry = found[name]
        rows = ", ".join(f"{row} {ph:.1f}" for row, ph in entry["rows"].items())
        lines.append(f"{name}: worst {entry['row']} of {rows} pH")
        lines.append(f"  {'segment':<22}{'layer':<22}{'l um':>8}{'w um':>8}{'t um':>8}{'L pH':>8}")
        for segment, (layer, length, width, thick), ph in entry["segments"]:
            lines.append(f"  {segment:<22}{layer:<22}{length:8.3f}{width:8.3f}{thick:8.3f}{ph:8.2f}")
        lines.append(f"  {'total':<22}{'':<46}{entry['ph']:8.1f}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.inductance",
                                     description="Partial inductance of the bypass, emitter and output paths")
    parser.add_argument("--paths", default=str(PATHS), help="path segments written by the layout generator")
    parser.add_argument("--stack", help="ITF layer stack (default: the kit's typical stack)")
    args = parser.parse_args(argv)
    stack_path = Path(args.stack) if args.stack else stack_file()
    try:
        found = estimate(read_paths(args.paths), read_stack(stack_path))
    except InductanceError as error:
        print(f"inductance: {error}", file=sys.stderr)
        return 1
    print(report(found, args.paths, stack_path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
