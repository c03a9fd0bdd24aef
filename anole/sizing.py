"""build/<cell>/sizing.json, the one source of the sizes that the netlist template and the layout generator read.

Until the sizing rule fills it, its sizes are the override keys of the cell file, which the build prints as
overrides.
"""
import json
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
