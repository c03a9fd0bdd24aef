import argparse
import html
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from anole import design

ROOT = Path(__file__).resolve().parent.parent
PATHS = ROOT / "build" / "pa_unit" / "paths.json"
STACK = Path("libs.tech") / "klayout" / "tech" / "d25" / "sg13g2_beol.lyd25"
CONNECTIONS = ("bypass", "emitter", "output")
PH_PER_UM = 0.2         # mu0 / 2 pi in pH per um
Z_LINE = re.compile(r"^\s*z\(")


class InductanceError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    bottom: float       # um
    thickness: float    # um

    @property
    def top(self):
        return self.bottom + self.thickness

    @property
    def middle(self):
        return self.bottom + self.thickness / 2


@dataclass(frozen=True)
class Stack:
    path: Path
    layers: dict

    def layer(self, name):
        try:
            return self.layers[name]
        except (KeyError, TypeError):
            raise InductanceError(f"layer {name} is not in the 2.5D stack {self.path}") from None


def stack_file():
    return design.kit_file(STACK, InductanceError)


def parse_z(line):
    """Name, zstart and height of one z(...) line of a KLayout 2.5D script."""
    text = line.strip()
    if not text.endswith(")"):
        raise ValueError("no closing parenthesis")
    _, *fields = text[len("z("):-1].split(",")
    values = {}
    for field in fields:
        key, colon, value = field.partition(":")
        key, value = key.strip(), value.strip()
        if not colon or not key or not value:
            raise ValueError(f"field {field.strip()!r} is not a key and a value")
        if key in values:
            raise ValueError(f"{key} is given twice")
        values[key] = value
    for key in ("name", "zstart", "height"):
        if key not in values:
            raise ValueError(f"no {key}")

    name = values["name"]
    if len(name) < 3 or name[0] != '"' or name[-1] != '"':
        raise ValueError(f"name {name} is not a quoted string")
    # The script is XML text, so names such as Cont-&gt;Gatpoly are unescaped before any lookup.
    name = html.unescape(name[1:-1])

    numbers = {}
    for key in ("zstart", "height"):
        try:
            numbers[key] = float(values[key])
        except ValueError:
            raise ValueError(f"{key} {values[key]!r} is not a number") from None
        if not math.isfinite(numbers[key]):
            raise ValueError(f"{key} {values[key]!r} is not a finite number")
    if numbers["height"] <= 0:
        raise ValueError(f"height {values['height']} must be above 0")
    return Layer(name, numbers["zstart"], numbers["height"])


def read_stack(path=None):
    """Every layer of a KLayout 2.5D stack (.lyd25) by name, with its bottom and thickness in um."""
    path = Path(path) if path else stack_file()
    try:
        text = path.read_text()
    except OSError as error:
        raise InductanceError(f"{path}: the layer stack can't be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise InductanceError(f"{path}: the layer stack can't be read ({error.reason})") from None

    layers, lines = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not Z_LINE.match(line):
            continue
        try:
            layer = parse_z(line)
        except ValueError as error:
            raise InductanceError(f"{path}, line {number}: z line not understood ({error})") from None
        if layer.name in layers:
            raise InductanceError(f"{path}, line {number}: layer {layer.name} is given again "
                                  f"(first on line {lines[layer.name]})")
        layers[layer.name], lines[layer.name] = layer, number
    if not layers:
        raise InductanceError(f"{path}: no z(...) layer lines")
    return Stack(path, layers)


def thickness(stack, layer):
    return stack.layer(layer).thickness


def rise_um(stack, lower, upper):
    low, high = stack.layer(lower), stack.layer(upper)
    if high.bottom < low.top:
        raise InductanceError(f"{upper} is not above {lower} in the 2.5D stack {stack.path}")
    return high.middle - low.middle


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
             f"layer heights and thicknesses from the 2.5D stack {stack_path}",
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
    parser.add_argument("--stack", help="KLayout 2.5D layer stack, .lyd25 (default: the kit's BEOL stack)")
    args = parser.parse_args(argv)
    try:
        stack_path = Path(args.stack) if args.stack else stack_file()
        found = estimate(read_paths(args.paths), read_stack(stack_path))
    except InductanceError as error:
        print(f"inductance: {error}", file=sys.stderr)
        return 1
    print(report(found, args.paths, stack_path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
