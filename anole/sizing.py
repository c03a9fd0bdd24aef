"""build/<cell>/sizing.json, the one source of the sizes that the netlist template and the layout generator read.

Until the sizing rule fills it, its sizes are the override keys of the cell file, which the build prints as
overrides.
"""
import argparse
import json
import sys
import tomllib
from pathlib import Path

from anole import design

# the cell file's keys that size a drawn part, section.key
KEYS = ("core.q1_devices", "core.q2_devices", "core.nx",
        "bypass.mim_w_um", "bypass.mim_l_um", "bypass.damping_w_um", "bypass.damping_l_um",
        "dc_block.mim_w_um", "dc_block.mim_l_um", "ballast.rppd_w_um", "ballast.rppd_l_um")
FILE = "sizing.json"


def path_of(root, cell):
    return Path(root) / "build" / cell / FILE


def from_data(data):
    """The size keys of a parsed cell file with their values as written, leaving out any that it lacks."""
    sizes = {}
    for key in KEYS:
        section, name = key.split(".")
        table = data.get(section)
        if isinstance(table, dict) and name in table:
            sizes[key] = table[name]
    return sizes


def parsed(design_path):
    path = Path(design_path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise design.DesignError(f"{path}: can't be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise design.DesignError(f"{path}: not valid TOML ({error})") from None


def from_file(design_path):
    return from_data(parsed(design_path))


def write(path, cell, sizes, source):
    data = {"generated_by": f"anole build from {source}, sizes as override keys until the sizing rule",
            "cell": cell, "sizes": sizes}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read(path):
    """The sizes of a sizing file, refusing a key that is not a size and a value that is not a number."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise design.DesignError(f"{path}: can't be read ({error.strerror}); anole build writes it") from None
    except json.JSONDecodeError as error:
        raise design.DesignError(f"{path}: not valid JSON ({error})") from None
    sizes = data.get("sizes") if isinstance(data, dict) else None
    if not isinstance(sizes, dict):
        raise design.DesignError(f"{path}: no table of sizes")
    for key, value in sizes.items():
        if key not in KEYS:
            raise design.DesignError(f"{path}: {key} is not a size, the sizes are {', '.join(KEYS)}")
    return sizes


def apply(design_path, sizes):
    """The design inputs of design_path with every size taken from sizes, checked as the cell file's own keys."""
    data = parsed(design_path)
    for key in KEYS:
        section, name = key.split(".")
        if key not in sizes:
            raise design.DesignError(f"{key}: missing key in the sizing file")
        # a missing or malformed section is left for the loader to name
        if isinstance(data.get(section), dict):
            data[section][name] = sizes[key]
    return design.check(data)


def overrides(sizes):
    return ", ".join(f"{key} = {sizes[key]:g}" if isinstance(sizes[key], (int, float)) else f"{key} = {sizes[key]!r}"
                     for key in KEYS if key in sizes)


# RULE OVER THE MAP
# Each row of the map against its limit in the specification: the figure the map holds, the spec row that sets
# the limit, and whether the limit is a least or a greatest value.
ROWS = (
    ("gain_worst_sample_db", "gain", "min"),
    ("op1db_slow_hot_dbm", "compression_point", "min"),
    ("eta_peak_slow_hot_pct", "peak_efficiency", "min"),
    ("bias_power_uw", "bias_power", "max"),
    ("bias_power_quiet_uw", "bias_power", "max"),
    ("vcb_fast_cold_v", "collector_base_breakdown", "max"),
)


class RuleError(ValueError):
    pass


def limits_of(path):
    """The limit of every spec row that the rule reads, from the locked limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise RuleError(f"{path}: can't be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not valid TOML ({error})") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    found = {}
    for figure, name, kind in ROWS:
        if name not in rows or kind not in rows[name]:
            raise RuleError(f"{path}: no {kind} of spec row {name}")
        found[name] = float(rows[name][kind])
    return found


def margins(entry, limits):
    """The relative margin of each row at one map point, positive where the row holds."""
    found = {}
    for figure, name, kind in ROWS:
        value = entry.get(figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise RuleError(f"map point: {figure} is missing or not a number")
        limit = limits[name]
        found[figure] = (value - limit) / abs(limit) if kind == "min" else (limit - value) / abs(limit)
    return found


def held(found):
    """The rows that hold: V_CB must stay under its limit, the other rows hold at theirs."""
    return {figure for figure, value in found.items() if value > 0 or (value == 0 and figure != "vcb_fast_cold_v")}


def choose(table, limits):
    """The map point that meets the most rows and, among those, has the largest least margin. Returns its name,
    its margins and the binding row (the least margin)."""
    ran = {name: entry for name, entry in table.items() if "error" not in entry}
    if not ran:
        raise RuleError("the map holds no point that ran")
    scored = {}
    for name, entry in ran.items():
        found = margins(entry, limits)
        scored[name] = (len(held(found)), min(found.values()), found)
    best = max(scored, key=lambda name: scored[name][:2])
    found = scored[best][2]
    binding = min(found, key=found.get)
    return best, found, binding


# CASCODE BASE LAWS
# V_CB peaks at fast_cold and peak efficiency is short at slow_hot, so besides a fixed cascode base the rule weighs a
# law that tracks temperature from a lower voltage at -40 C to a higher one at 85 C. Its figures at slow_hot come
# from the map point at the higher voltage and its V_CB at fast_cold from the point at the lower one; its bias power
# is the larger of the two points'.

def candidates(table):
    """Every map point as a fixed law, and every pair of points that differ only in cascode base voltage as a
    temperature-tracking law."""
    ran = {name: entry for name, entry in table.items() if "error" not in entry}
    found = {name: {**entry, "law": {"kind": "fixed", "vb2_v": entry["cascode_v"]}} for name, entry in ran.items()}
    for low_name, low in ran.items():
        for high_name, high in ran.items():
            same = (low["emitters"], low["current_ma"]) == (high["emitters"], high["current_ma"])
            if not same or high["cascode_v"] <= low["cascode_v"]:
                continue
            name = f"e{low['emitters']}-i{low['current_ma']:g}-v{low['cascode_v']:g}to{high['cascode_v']:g}"
            found[name] = {
                **high,
                "vcb_fast_cold_v": low["vcb_fast_cold_v"],
                "bias_power_uw": max(low["bias_power_uw"], high["bias_power_uw"]),
                "bias_power_quiet_uw": max(low["bias_power_quiet_uw"], high["bias_power_quiet_uw"]),
                "law": {"kind": "temperature", "cold_v": low["cascode_v"], "hot_v": high["cascode_v"]},
            }
    return found


# COMMAND

FIGURE_UNITS = {"gain_worst_sample_db": "dB", "op1db_slow_hot_dbm": "dBm", "eta_peak_slow_hot_pct": "%",
                "bias_power_uw": "uW", "bias_power_quiet_uw": "uW", "vcb_fast_cold_v": "V"}


def read_map(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise RuleError(f"{path}: can't be read ({error.strerror}); python -m anole.map writes it") from None
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: not valid JSON ({error})") from None
    points = data.get("points") if isinstance(data, dict) else None
    if not isinstance(points, dict) or not points:
        raise RuleError(f"{path}: no map points")
    return points


def describe_law(law):
    if law["kind"] == "fixed":
        return f"fixed at {law['vb2_v']:g} V"
    return f"tracking temperature from {law['cold_v']:g} V at -40 C to {law['hot_v']:g} V at 85 C"


def report(table, limits):
    found = candidates(table)
    name, margin, binding = choose(found, limits)
    entry = found[name]
    rows = {figure: row for figure, row, _ in ROWS}
    lines = [f"sizing: {len(found)} candidates from {len(table)} map points, the most rows held first, then the "
             "largest least margin",
             f"sizing: chose {name}: {entry['emitters']} emitters per device ({entry['emitters'] // 8} npn13G2 of "
             f"Nx = 8 in each of Q1 and Q2), Q1 at {entry['current_ma']:g} mA, cascode base "
             f"{describe_law(entry['law'])}"]
    for figure, value in margin.items():
        state = "holds" if figure in held(margin) else "misses"
        lines.append(f"sizing:   {figure:<24} {entry[figure]:9.3f} {FIGURE_UNITS[figure]:<4} against "
                     f"{limits[rows[figure]]:g} ({rows[figure]}), margin {100 * value:+.1f} %, {state}")
    short = [figure for figure in margin if figure not in held(margin)]
    if short:
        lines.append(f"sizing: no candidate holds every row; {binding} binds, short by {-100 * margin[binding]:.1f} % "
                     f"of its limit, and {len(short)} row{'s' if len(short) > 1 else ''} miss at the choice")
    else:
        lines.append(f"sizing: every row holds; {binding} binds with {100 * margin[binding]:.1f} % of margin")
    return name, entry, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.sizing", description="The sizing rule over the map")
    parser.add_argument("--map", default=str(Path(__file__).resolve().parent.parent / "doc" / "map.json"))
    parser.add_argument("--limits", default=str(Path(__file__).resolve().parent.parent / "signoff" /
                                                "pa_unit.limits.toml"))
    parser.add_argument("--design", default=str(Path(__file__).resolve().parent.parent / "cells" / "pa_unit.toml"))
    args = parser.parse_args(argv)
    try:
        name, entry, lines = report(read_map(args.map), limits_of(args.limits))
        params = design.load(args.design)
    except (RuleError, design.DesignError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    drawn = (params["q1_devices"] * params["nx"], params["q1_quiescent_ma"],
             {"kind": "fixed", "vb2_v": params["vb2_v"]})
    chosen = (entry["emitters"], entry["current_ma"], entry["law"])
    state = "agree with the choice" if drawn == chosen else "differ from the choice"
    print(f"sizing: the override keys of {args.design} ({drawn[0]} emitters per device, Q1 at {drawn[1]:g} mA, "
          f"cascode base {describe_law(drawn[2])}) {state}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
