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
