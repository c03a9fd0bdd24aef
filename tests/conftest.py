import copy
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anole import design, netlist, spice  # noqa: E402

DESIGN = ROOT / "cells" / "pa_unit.toml"
CASES = ROOT / "tests" / "cases"

# VIEWS THAT MAKE VIEWS WRITES
BENCH_INC = ROOT / "build" / "pa_unit" / "bench.inc"
BENCH_JSON = ROOT / "build" / "pa_unit" / "bench.json"
EXTRACTED = ROOT / "build" / "extracted" / "pa_unit.spice"
SCHEMATIC = ROOT / "build" / "pa_unit" / "pa_unit.spice"

# The design inputs and the locked corners, which tests read instead of retyping their values
PARAMS = design.load(DESIGN)
CORNERS = spice.corners()


# KIT
# A test marked kit simulates with the kit's models or draws with its PCells. When the kit is missing, each such
# test fails before it starts, with one line that says so.

def kit_problem():
    kit = design.kit_path()
    for part in ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models", "libs.tech/klayout/python"):
        if not (kit / part).exists():
            return (f"the {spice.KIT} kit is not under {kit.parent} ({part} is missing); "
                    f"set PDK_ROOT to the folder holding it")
    return None


def pytest_configure(config):
    config.addinivalue_line("markers", "kit: the test simulates or draws with the ihp-sg13g2 kit")


def pytest_report_header(config):
    problem = kit_problem()
    return f"kit: {problem}, so every test marked kit fails" if problem else f"kit: {spice.kit_root()}"


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    problem = kit_problem()
    if problem and item.get_closest_marker("kit"):
        pytest.fail(problem, pytrace=False)


def edited(case):
    data = tomllib.loads(DESIGN.read_text())
    data = copy.deepcopy(data)
    for key, value in case.get("set", {}).items():
        *path, last = key.split(".")
        table = data
        for part in path:
            table = table[part]
        table[last] = value
    if "drop" in case:
        *path, last = case["drop"].split(".")
        table = data
        for part in path:
            table = table[part]
        del table[last]
    return data


def instances(text):
    return netlist.devices(text)[0]


def limit_cases():
    return tomllib.loads((CASES / "design_limits.toml").read_text())["case"]


@pytest.fixture(scope="session")
def root():
    return ROOT


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make views first")
    return path
