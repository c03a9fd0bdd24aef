import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


def read_table(path, names):
    """Returns the scale column and the named columns of one wrdata table."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path.name} can't be read in {path.parent} ({error.strerror})") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise TableError(f"{path.name} is empty")

    # The scale column is taken by position, because ngspice sometimes heads it with a vector's name.
    header = rows[0][1]
    for name in names:
        count = header[1:].count(name)
        if count != 1:
            raise TableError(f"{path.name}: column {name} {'is missing' if count == 0 else f'appears {count} times'}")

    body = rows[1:]
    if not body:
        raise TableError(f"{path.name} has a header but no data")
    for number, fields in body:
        if len(fields) != len(header):
            raise TableError(f"{path.name} line {number}: {len(fields)} fields, the header has {len(header)}")
    try:
        data = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        number, bad = next((number, field) for number, fields in body for field in fields if not _is_number(field))
        raise TableError(f"{path.name} line {number}: {bad!r} is not a number") from None
    spoilt = np.argwhere(~np.isfinite(data))
    if len(spoilt):
        row, column = spoilt[0]
        raise TableError(f"{path.name} line {body[row][0]}: {header[column]} = {data[row, column]} is not finite")
    return data[:, 0], {name: data[:, header.index(name, 1)] for name in names}


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise TableError(message)


def post_main(name, description, figures, argv=None):
    """Command line of a bench's post script: reads the run folder, prints name = value, exits 1 on bad input."""
    parser = _Parser(prog=f"python -m anole.{name}", description=description)
    parser.add_argument("--dir", help="run folder of the bench (default: $SIGNOFF_DIR)")
    try:
        args = parser.parse_args(argv)
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise TableError("no run folder, give --dir or set SIGNOFF_DIR")
        folder = Path(folder)
        if not folder.is_dir():
            raise TableError(f"run folder {folder} does not exist")
        found = figures(folder)
        if not all(math.isfinite(value) for value in found.values()):
            raise TableError("a figure is not finite")
    except TableError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0
