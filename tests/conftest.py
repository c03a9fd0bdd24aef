import copy
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

DESIGN = ROOT / "cells" / "pa_unit.toml"
CASES = ROOT / "tests" / "cases"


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


MODELS = ("npn13G2", "cap_cmim", "rsil", "rppd")


def instances(text):
    counts = {}
    for line in text.splitlines():
        if line.startswith("X"):
            model = next(field for field in line.split() if field in MODELS)
            counts[model] = counts.get(model, 0) + 1
    return counts


def limit_cases():
    return tomllib.loads((CASES / "design_limits.toml").read_text())["case"]


@pytest.fixture(scope="session")
def root():
    return ROOT
