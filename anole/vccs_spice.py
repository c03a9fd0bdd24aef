import math
from pathlib import Path

import numpy as np

from anole import spice, vccs
from anole.tables import TableError, read_table

DECK = Path(__file__).resolve().parent.parent / "benches" / "theory" / "vccs_load.sp"
NAME = "vccs_load"
COLUMNS = ("vcol", "idev")

F0 = 28e9
SETTLE = 10            # time constants of the tank ahead of the window
WINDOW = 20            # last periods, read for the figures
POINTS = 512           # per period, both the largest time step and the output grid
TANK_RATIO = 0.02      # 1 / (omega0 C_t) against |Z_load|
GRID_TOLERANCE = 1e-2  # of one step, wrdata keeps nine digits of time
SETTLED = 1e-3         # change of |V1| between the two halves of the window


# INPUTS

def check_load(load):
    load = vccs.check_load(load)
    if load.real == 0:
        raise ValueError(f"load = {load} ohm is purely reactive, its conductance must be above 0")
    return load


def _whole(name, value, low):
    if isinstance(value, bool) or not isinstance(value, int) or value < low:
        raise ValueError(f"{name} = {value!r} out of range, must be a whole number of at least {low}")
    return value


def _ratio(tank_ratio):
    if isinstance(tank_ratio, bool) or not isinstance(tank_ratio, (int, float)) or not 0 < tank_ratio < 1:
        raise ValueError(f"tank_ratio = {tank_ratio!r} out of range, must lie between 0 and 1")
    return float(tank_ratio)


def settling(load, window=WINDOW, tank_ratio=TANK_RATIO):
    """Run length in periods, SETTLE envelope time constants of the loaded tank plus the window.

    The tank's Q is |Z| / (R tank_ratio), so a nearly reactive load needs a long run.
    """
    load = check_load(load)
    quality = abs(load) / (load.real * _ratio(tank_ratio))
    return window + math.ceil(SETTLE * quality / math.pi)


def params(cell, load, periods=None, window=WINDOW, points=POINTS, tank_ratio=TANK_RATIO):
    """Text of params.inc for one operating point."""
    if not isinstance(cell, vccs.Cell):
        raise ValueError(f"cell = {cell!r} is not a vccs.Cell")
    load = check_load(load)
    window = _whole("window", window, 1)
    tank_ratio = _ratio(tank_ratio)
    periods = settling(load, window, tank_ratio) if periods is None else _whole("periods", periods, window + 1)
    points = _whole("points", points, 16)

    # The tank's own susceptance is 1 / tank_ratio times |Y| >= |B|, so L_t stays positive.
    admittance = 1 / load
    values = {
        "f0": F0, "vcc": cell.vcc, "bias": cell.bias, "amplitude": cell.amplitude,
        "phase_deg": 90 + math.degrees(cell.phase),
        "gm": cell.device.gm, "vth": cell.device.vth, "alpha": cell.device.alpha,
        "g_load": admittance.real, "b_load": admittance.imag, "z_load": abs(load), "tank_ratio": tank_ratio,
        "periods": periods, "window": window, "points": points,
    }
    return "".join(f".param {key}={value:.12g}\n" for key, value in values.items())


# RESULT

def figures(path, load, window=WINDOW):
    """Fundamental power, DC current and collector phasor from one wrdata table of the deck."""
    load = check_load(load)
    path = Path(path)
    time, table = read_table(path, COLUMNS)
    if len(time) < 3:
        raise TableError(f"{path.name}: {len(time)} data rows, too few for a window")

    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise TableError(f"{path.name}: time is not on a uniform grid")
    span = (time[-1] - time[0]) * F0
    if abs(span - window) > GRID_TOLERANCE:
        raise TableError(f"{path.name}: the table covers {span:.4g} periods, expected {window}")

    # The last row closes the window and repeats the phase of the first.
    time = time[:-1]
    voltage, current = table["vcol"][:-1], table["idev"][:-1]
    rotated = voltage * np.exp(-2j * np.pi * F0 * time)
    half = len(time) // 2
    first, second = abs(2 * np.mean(rotated[:half])), abs(2 * np.mean(rotated[half:]))
    if abs(second - first) > SETTLED * max(first, second):
        raise TableError(f"{path.name}: |V1| moves from {first:.5g} V to {second:.5g} V across the window, "
                         f"the tank has not settled")

    fundamental = complex(2 * np.mean(rotated))
    return {
        "p_fund_w": abs(fundamental) ** 2 * (1 / load).real / 2,
        "i_dc_a": float(np.mean(current)),
        "v_fund": fundamental,
    }


# RUN

def run(cell, load, folder, periods=None, window=WINDOW, points=POINTS, tank_ratio=TANK_RATIO):
    """One VCCS cell on the load at f0 in ngspice, harmonics shorted by the tank."""
    text = params(cell, load, periods, window, points, tank_ratio)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.inc").write_text(text)
    # A table left by an earlier run in the folder would otherwise pass for this one.
    table = folder / f"{NAME}.txt"
    table.unlink(missing_ok=True)
    spice.run(DECK.read_text(), folder, NAME)
    return figures(table, load, window)
