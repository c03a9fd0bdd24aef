import math

import numpy as np

from anole import design


def _span(low, high, low_open=False):
    return f"in {'(' if low_open else '['}{low:g}, {high:.6g}]"


def _finite(name, value, span):
    array = np.asarray(value, dtype=float)
    if np.any(np.isnan(array)):
        raise ValueError(f"{name} is NaN, must be {span}")
    return array


def _within(name, value, low, high, low_open=False):
    span = _span(low, high, low_open)
    array = _finite(name, value, span)
    below = array <= low if low_open else array < low
    if np.any(below | (array > high)):
        raise ValueError(f"{name} = {value} out of range, must be {span}")
    return array


def check_b(b):
    return _within("b", b, *design.B_CH_RL_RANGE, low_open=True)


def check_x(x):
    return _within("x", x, 0.0, 1.0)


def check_r_load(r_load):
    """R_L in ohm, or 1.0 where the combiner is normalised, within the bound of design.r_load_ohm."""
    return _within("r_load", r_load, *design.R_LOAD_RANGE_OHM, low_open=True)


def check_power(power):
    """P_PA / P_PA,MAX."""
    return _within("power", power, 0.0, 1.0, low_open=True)


def check_real(name, value, low=None, high=None, low_open=False):
    """One finite real number, with the name and range of the input in every refusal."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} = {value!r} is not a number")
    if low is not None and high is not None:
        span = _span(low, high, low_open)
    elif low is not None:
        span = f"{'above' if low_open else 'at least'} {low:g}"
    else:
        span = "finite"
    if math.isnan(value):
        raise ValueError(f"{name} is NaN, must be {span}")
    below = low is not None and (value < low or (low_open and value == low))
    if not math.isfinite(value) or below or (high is not None and value > high):
        raise ValueError(f"{name} = {value} out of range, must be {span}")
    return float(value)


def _scalar(value):
    return value.item() if isinstance(value, np.ndarray) and value.ndim == 0 else value


# PORT ADMITTANCES (EQ. 2.4)

def admittances(x, b, r_load=1.0):
    """Y1' and Y2' of Eq. 2.4, in siemens for r_load in ohm."""
    x, b, r_load = check_x(x), check_b(b), check_r_load(r_load)
    y1 = 2.0 / r_load * (x - 1j * (np.sqrt(x - x * x) - b / 2.0))
    return _scalar(y1), _scalar(np.conj(y1))


def balun_matrix(b, r_load=1.0):
    """Port admittance matrix of the ideal 1:1 balun with +jB_CH at port 1 and -jB_CH at port 2.

    Modified nodal analysis: nodes 1 and 2 are the ports, node 3 the secondary with R_L to ground, and the
    transformer adds its primary current as an unknown. Each column comes from a solve with one port at 1 V.
    """
    b, r_load = float(check_b(b)), float(check_r_load(r_load))
    susceptance = b / r_load
    matrix = np.zeros((6, 6), dtype=complex)
    port_1, port_2, secondary, primary_current, source_1, source_2 = range(6)

    matrix[port_1, port_1] += 1j * susceptance
    matrix[port_2, port_2] += -1j * susceptance
    matrix[secondary, secondary] += 1.0 / r_load

    # ideal transformer: V3 = V1 - V2, and the primary current flows out of the secondary into node 3
    matrix[port_1, primary_current] += 1.0
    matrix[port_2, primary_current] -= 1.0
    matrix[secondary, primary_current] -= 1.0
    matrix[primary_current, port_1] = 1.0
    matrix[primary_current, port_2] = -1.0
    matrix[primary_current, secondary] = -1.0

    # port sources
    matrix[port_1, source_1] -= 1.0
    matrix[port_2, source_2] -= 1.0
    matrix[source_1, port_1] = 1.0
    matrix[source_2, port_2] = 1.0

    ports = np.zeros((2, 2), dtype=complex)
    for column, source in enumerate((source_1, source_2)):
        excitation = np.zeros(6, dtype=complex)
        excitation[source] = 1.0
        solution = np.linalg.solve(matrix, excitation)
        ports[:, column] = solution[[source_1, source_2]]
    return ports


def admittances_nodal(x, b, r_load=1.0):
    """Y1' and Y2' from the balun matrix with V1 = e^-j phi and V2 = e^+j phi."""
    x = float(check_x(x))
    phi = math.asin(math.sqrt(x))
    voltages = np.array([np.exp(-1j * phi), np.exp(1j * phi)])
    currents = balun_matrix(b, r_load) @ voltages
    return complex(currents[0] / voltages[0]), complex(currents[1] / voltages[1])


# CROSSINGS, POWER FACTOR AND EFFICIENCY (EQ. 2.5, 2.7, 2.9)

def crossings(b):
    """Outphasing angles phi1 <= phi2 in radians where the port loads are resistive (Eq. 2.5b)."""
    b = float(check_b(b))
    phi_1 = 0.5 * math.asin(b)
    return phi_1, math.pi / 2 - phi_1


def crossing_x(b):
    return tuple(math.sin(phi) ** 2 for phi in crossings(b))


def power_factor(x, b):
    x, b = check_x(x), check_b(b)
    reactive = np.sqrt(x - x * x) - b / 2.0
    return _scalar(x / np.sqrt(x * x + reactive * reactive))


def efficiency_norm(x, b):
    """eta / eta_max under standard outphasing at full voltage (Eq. 2.9)."""
    return power_factor(x, b)


# OUTPUT AND INPUT OUTPHASING ANGLES (EQ. 2.10, 2.11C)

def output_angle(x):
    return _scalar(np.arcsin(np.sqrt(check_x(x))))


def current(x, b, r_load=1.0, amplitude=1.0):
    """I1 of Eq. 2.10a, the port 1 current for V1 = A e^-j phi."""
    x, b, r_load = check_x(x), check_b(b), check_r_load(r_load)
    phi = np.arcsin(np.sqrt(x))
    return _scalar(amplitude / r_load * (b * np.sin(phi) - 1j * (2 * np.sin(phi) - b * np.cos(phi))))


def input_angle(x, b):
    """theta of Eq. 2.11c, tan theta + cot phi = 2 / b, in radians; I1 = |I1| e^-j theta."""
    x, b = check_x(x), check_b(b)
    phi = np.arcsin(np.sqrt(x))
    return _scalar(np.arctan2(2 * np.sin(phi) - b * np.cos(phi), b * np.sin(phi)))


def x_switch(b):
    """Class-B switch point of optimal control (Eq. 2.15), where theta = 0 (Eq. 2.17)."""
    half = float(check_b(b)) / 2.0
    return half * half / (1.0 + half * half)


# OPTIMAL CONTROL (EQ. 2.12 TO 2.14B)

def outphasing_term(x, b):
    """f(x), the second factor of Eq. 2.14b squared, so eta_norm = sqrt(P_PA,norm f(x))."""
    x, b = check_x(x), check_b(b)
    reactive = np.sqrt(x - x * x) - b / 2.0
    with np.errstate(divide="ignore", invalid="ignore"):
        return _scalar(np.where(x > 0, x / (x * x + reactive * reactive), 0.0))


def optimal_control(power, b):
    """x and |V|_norm that optimal control applies at a normalised power P_PA / P_PA,MAX in (0, 1]."""
    power = check_power(power)
    x = np.maximum(power, x_switch(b))
    return _scalar(x), _scalar(np.sqrt(power / x))


def efficiency_optimal(power, b):
    """eta / eta_max under optimal control, outphasing above x_switch and class-B mode below (Eq. 2.14b)."""
    x, _ = optimal_control(power, b)
    return _scalar(np.sqrt(np.asarray(power, dtype=float) * outphasing_term(x, b)))


def efficiency_standard(power, b):
    """eta / eta_max when power is set by outphasing alone down to any x (Eq. 2.9 with x = P_PA,norm)."""
    power = check_power(power)
    return efficiency_norm(power, b)


# SPECIAL POINTS

def special_points(b, r_load=1.0):
    """Peak power, both resistive crossings and the class-B switch point, from x = 1 down."""
    x_low, x_high = crossing_x(b)
    points = [("peak", 1.0), ("crossing_high", x_high), ("crossing_low", x_low), ("switch", x_switch(b))]
    table = []
    for name, x in points:
        y1, y2 = admittances(x, b, r_load)
        table.append({
            "name": name,
            "x": x,
            "backoff_db": 0.0 - 10 * math.log10(x),
            "phi_deg": math.degrees(output_angle(x)),
            "theta_deg": math.degrees(input_angle(x, b)),
            "y1": complex(y1),
            "y2": complex(y2),
            "efficiency_norm": float(efficiency_norm(x, b)),
        })
    return table
