import math

import numpy as np

from anole import chireix

ENDS = ("low", "high")


def check_qt(qt):
    return chireix.check_real("qt", qt, low=1.0)


def check_end(end):
    if end not in ENDS:
        raise ValueError(f"end = {end!r} is not one of {', '.join(ENDS)}")
    return end


def qt_of(b):
    return 1.0 / float(chireix.check_b(b))


# LOW POWER, AUXILIARY OFF (EQ. 4.1, 4.2)

def power_factor_a(qt):
    qt = check_qt(qt)
    return qt / math.sqrt(1.0 + qt * qt)


def z_a(qt, r_load=1.0):
    """Eq. 4.2 as R_L (Qt^2 - j Qt); the text copy prints the imaginary part as Qt^2 (DR-11)."""
    qt, r_load = check_qt(qt), float(chireix.check_r_load(r_load))
    return r_load * complex(qt * qt, -qt)


def y_a_parallel(qt, r_load=1.0):
    """Y_A from the parallel form on the left of Eq. 4.1, R_L (1 + Qt^2) with B_CH / (1 + Qt^2) beside it."""
    qt, r_load = check_qt(qt), float(chireix.check_r_load(r_load))
    spread = 1.0 + qt * qt
    return complex(1.0 / (r_load * spread), 1.0 / (qt * r_load) / spread)


def z_a_nodal(qt, r_load=1.0):
    """Z_A at the main port of the balun matrix with the auxiliary port open."""
    matrix = chireix.balun_matrix(1.0 / check_qt(qt), r_load)
    return complex(np.linalg.inv(matrix)[0, 0])


# END POINTS AT PEAK POWER (EQ. 4.3, 4.7)

def root(qt):
    qt = check_qt(qt)
    return math.sqrt(1.0 - qt ** -2)


def _beside_root(qt, sign):
    """1 + sign sqrt(1 - Qt^-2).

    The difference is taken as Qt^-2 / (1 + root), because 1 - root cancels at large Qt and keeps only about
    four digits at b = 1e-6.
    """
    return 1.0 + root(qt) if sign > 0 else qt ** -2 / (1.0 + root(qt))


def z_b(qt, end, r_load=1.0):
    """Resistive end point: low by Eq. 4.3 read with sqrt(1 - Qt^-2), high by Eq. 4.7."""
    r_load = float(chireix.check_r_load(r_load))
    if check_end(end) == "low":
        return r_load / (1.0 + root(qt))   # Qt^2 (1 - root) = 1 / (1 + root)
    return r_load * qt * qt * (1.0 + root(qt))


def end_angle(qt, end):
    """Phase shift theta between the cells at the end point, in radians (126.9 and 53.1 degrees at Qt = 1.25)."""
    angle = math.asin(1.0 / check_qt(qt))
    return math.pi - angle if check_end(end) == "low" else angle


def z_b_of_angle(theta, qt, r_load=1.0):
    """Load of the main cell when both port voltages are equal and theta apart (Y1' of Eq. 2.4 at sin^2(theta/2))."""
    theta = chireix.check_real("theta", theta, 0.0, math.pi, low_open=True)
    y1, _ = chireix.admittances(math.sin(theta / 2) ** 2, 1.0 / check_qt(qt), r_load)
    return complex(1.0 / y1)


def z_b_of_current_angle(theta, qt, r_load=1.0):
    """Load of the main cell when both cell currents are equal and theta apart, through Eq. 2.11c.

    Current-mode cells set the phase of their currents, and the port voltages then sit 2 phi apart with
    tan(theta/2) + cot(phi) = 2/b. At the two end points of Eq. 4.3 and 4.7 both angles agree.
    """
    b = 1.0 / check_qt(qt)
    theta = chireix.check_real("theta", theta, 0.0, 2 * math.atan(2 / b), low_open=True)
    cotangent = 2.0 / b - math.tan(theta / 2)
    y1, _ = chireix.admittances(1.0 / (1.0 + cotangent * cotangent), b, r_load)
    return complex(1.0 / y1)


# LOAD MODULATION AND SYSTEMATIC AM-AM, AM-PM (EQ. 4.4 TO 4.11)

def lmr(qt, end):
    """Eq. 4.4 (low) and Eq. 4.8 (high)."""
    sign = 1.0 if check_end(end) == "low" else -1.0
    return (1.0 + qt * qt) * _beside_root(qt, sign)


def lmr_general(z_start, z_end):
    """Eq. 4.11, Re{1/Z_B} / Re{1/Z_A}."""
    return (1.0 / complex(z_end)).real / (1.0 / complex(z_start)).real


def am_am(qt, end):
    """Eq. 4.5 (low) and Eq. 4.9 (high), as a power ratio."""
    sign = -1.0 if check_end(end) == "low" else 1.0
    return 2.0 * _beside_root(qt, sign)


def am_am_ratio(qt, end, r_load=1.0):
    """The ratio form of Eq. 4.5 and 4.9, (2 / PF_A) |Z_B| / |Z_A|."""
    return 2.0 / power_factor_a(qt) * abs(z_b(qt, end, r_load)) / abs(z_a(qt, r_load))


def am_am_general(z_start, z_end):
    """Eq. 4.10, 2 Re{Z_B} / Re{Z_A}."""
    return 2.0 * complex(z_end).real / complex(z_start).real


def am_pm(qt, end):
    """Eq. 4.6, half the phase shift between the cells, in radians."""
    return end_angle(qt, end) / 2.0


def db(ratio):
    return 10.0 * math.log10(ratio)


def end_point(qt, end, r_load=1.0):
    return {
        "end": end,
        "theta_deg": math.degrees(end_angle(qt, end)),
        "z_b_ohm": z_b(qt, end, r_load),
        "lmr": lmr(qt, end),
        "lmr_db": db(lmr(qt, end)),
        "am_am_db": db(am_am(qt, end)),
        "am_pm_deg": math.degrees(am_pm(qt, end)),
    }
