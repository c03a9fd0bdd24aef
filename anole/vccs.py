import math
from dataclasses import dataclass, field

import numpy as np

from anole import chireix, silc

SAMPLES = 256
NEWTON_STEPS = 60
HALVINGS = 30
RAMP_STEPS = 8
RAMP_SPLITS = 6


class SolverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    gm: float = 0.1       # S
    vth: float = 0.5      # V
    alpha: float = 0.05   # V, sets the knee

    def __post_init__(self):
        chireix.check_real("gm", self.gm, 0.0, low_open=True)
        chireix.check_real("vth", self.vth)
        chireix.check_real("alpha", self.alpha, 0.0, low_open=True)

    def current(self, v_in, v_out):
        """Eq. 4.12: the collector current for a control voltage v_in and a collector voltage v_out."""
        v_in, v_out = np.asarray(v_in, dtype=float), np.asarray(v_out, dtype=float)
        on = (v_in > self.vth) & (v_out > 0)
        return np.where(on, self.gm * (v_in - self.vth) * np.arctan(v_out / self.alpha) / (np.pi / 2), 0.0)

    def slope(self, v_in, v_out):
        """d current / d v_out."""
        v_in, v_out = np.asarray(v_in, dtype=float), np.asarray(v_out, dtype=float)
        on = (v_in > self.vth) & (v_out > 0)
        knee = 1.0 / self.alpha / (1.0 + (v_out / self.alpha) ** 2) / (np.pi / 2)
        return np.where(on, self.gm * (v_in - self.vth) * knee, 0.0)


@dataclass(frozen=True)
class Cell:
    """One VCCS with its DC feed and its drive, v_in = bias + amplitude cos(wt + phase)."""
    device: Device
    vcc: float
    bias: float
    amplitude: float
    phase: float = 0.0    # rad

    def __post_init__(self):
        chireix.check_real("vcc", self.vcc, 0.0, low_open=True)
        chireix.check_real("bias", self.bias)
        chireix.check_real("amplitude", self.amplitude, 0.0)
        chireix.check_real("phase", self.phase)

    def driven(self, amplitude):
        return Cell(self.device, self.vcc, self.bias, amplitude, self.phase)


def harmonics(cell, voltage, samples=SAMPLES):
    """DC and fundamental of the collector current for a fundamental collector phasor, harmonics shorted.

    Returns I_DC, I_1 and the derivatives of I_1 by the real and imaginary parts of the phasor.
    """
    angle = 2 * np.pi * np.arange(samples) / samples
    cosine, sine, rotor = np.cos(angle), np.sin(angle), np.exp(-1j * angle)
    v_in = cell.bias + cell.amplitude * np.cos(angle + cell.phase)
    v_out = cell.vcc + voltage.real * cosine - voltage.imag * sine
    current = cell.device.current(v_in, v_out)
    slope = cell.device.slope(v_in, v_out)
    fundamental = 2.0 / samples * np.sum(current * rotor)
    by_real = 2.0 / samples * np.sum(slope * cosine * rotor)
    by_imag = -2.0 / samples * np.sum(slope * sine * rotor)
    return float(np.mean(current)), complex(fundamental), complex(by_real), complex(by_imag)


def _check_network(impedance, count):
    matrix = np.asarray(impedance, dtype=complex)
    if matrix.shape != (count, count):
        raise ValueError(f"load matrix has shape {matrix.shape}, must be {count} by {count}")
    if np.any(np.isnan(matrix)):
        raise ValueError("load is NaN")
    if not np.all(np.isfinite(matrix)):
        raise ValueError("load out of range, must be finite")
    # a passive network has a Hermitian part with no negative eigenvalue
    resistive = np.linalg.eigvalsh((matrix + matrix.conj().T) / 2)
    if resistive.min() < -1e-9 * max(1.0, np.abs(matrix).max()):
        raise ValueError(f"load has a negative real part ({resistive.min():.4g} ohm), must be passive")
    return matrix


def _residual(cells, impedance, voltages, samples):
    currents, columns = [], []
    for cell, voltage in zip(cells, voltages):
        _, fundamental, by_real, by_imag = harmonics(cell, voltage, samples)
        currents.append(fundamental)
        columns.append((by_real, by_imag))
    residual = voltages + impedance @ np.array(currents)

    size = len(cells)
    jacobian = np.zeros((2 * size, 2 * size))
    for column in range(size):
        for part, derivative in enumerate(columns[column]):
            change = impedance[:, column] * derivative
            change[column] += 1.0 if part == 0 else 1j
            jacobian[0::2, 2 * column + part] = change.real
            jacobian[1::2, 2 * column + part] = change.imag
    return residual, jacobian


def _newton(cells, impedance, guess, samples):
    voltages = np.array(guess, dtype=complex)
    scale = max(cell.vcc for cell in cells)
    residual, jacobian = _residual(cells, impedance, voltages, samples)
    for _ in range(NEWTON_STEPS):
        error = np.linalg.norm(residual)
        if error < 1e-10 * scale:
            return voltages
        try:
            step = np.linalg.solve(jacobian, -np.column_stack([residual.real, residual.imag]).ravel())
        except np.linalg.LinAlgError:
            return None
        step = step[0::2] + 1j * step[1::2]
        size = 1.0
        for _ in range(HALVINGS):
            trial = voltages + size * step
            trial_residual, trial_jacobian = _residual(cells, impedance, trial, samples)
            if np.linalg.norm(trial_residual) < error:
                break
            size /= 2
        else:
            return None
        voltages, residual, jacobian = trial, trial_residual, trial_jacobian
    return voltages if np.linalg.norm(residual) < 1e-10 * scale else None


def solve_network(cells, impedance, guess=None, samples=SAMPLES):
    """Fundamental collector phasors of VCCS cells on a linear network, V + Z I(V) = 0.

    Without a guess, or when Newton fails from it, the drive is ramped up from zero in fixed steps.
    """
    cells = list(cells)
    impedance = _check_network(impedance, len(cells))
    if guess is not None:
        found = _newton(cells, impedance, guess, samples)
        if found is not None:
            return found
    voltages = np.zeros(len(cells), dtype=complex)
    levels = list(np.linspace(0, 1, RAMP_STEPS + 1)[1:])
    done, splits = 0.0, 0
    while levels:
        level = levels[0]
        found = _newton([cell.driven(cell.amplitude * level) for cell in cells], impedance, voltages, samples)
        if found is None:
            splits += 1
            if splits > RAMP_SPLITS * RAMP_STEPS:
                raise SolverError(f"Newton did not converge at {level:.3g} of the drive")
            levels.insert(0, (done + level) / 2)
            continue
        voltages, done = found, level
        levels.pop(0)
    return voltages


@dataclass
class Operating:
    voltage: complex      # fundamental collector phasor, V
    current: complex      # fundamental of the current the cell sinks, A
    i_dc: float           # A
    p_out: float          # W into the network
    p_dc: float           # W
    efficiency: float
    gm: complex           # large-signal transconductance, S
    phase_deg: float      # collector voltage against the drive
    load: complex         # ohm


def operating(cell, voltage, samples=SAMPLES):
    i_dc, fundamental, _, _ = harmonics(cell, voltage, samples)
    p_out = -0.5 * (voltage * fundamental.conjugate()).real
    p_dc = cell.vcc * i_dc
    drive = cell.amplitude * np.exp(1j * cell.phase)
    return Operating(
        voltage=complex(voltage),
        current=fundamental,
        i_dc=i_dc,
        p_out=p_out,
        p_dc=p_dc,
        efficiency=p_out / p_dc if p_dc > 0 else 0.0,
        gm=fundamental / drive if cell.amplitude > 0 else complex(math.nan),
        phase_deg=math.degrees(np.angle(voltage) - cell.phase) if abs(voltage) > 0 else 0.0,
        load=complex(-voltage / fundamental) if abs(fundamental) > 0 else complex(math.inf),
    )


def check_load(load):
    if isinstance(load, bool) or not isinstance(load, (int, float, complex)):
        raise ValueError(f"load = {load!r} is not a number")
    load = complex(load)
    if math.isnan(load.real) or math.isnan(load.imag):
        raise ValueError("load is NaN")
    if not (math.isfinite(load.real) and math.isfinite(load.imag)):
        raise ValueError(f"load = {load} ohm out of range, must be finite")
    if load.real < 0:
        raise ValueError(f"load = {load} ohm has a negative real part, must have a real part of at least 0")
    return load


def solve(cell, load, samples=SAMPLES):
    """One cell into a complex load at f0, harmonics shorted and a DC feed at its VCC."""
    voltage = solve_network([cell], [[check_load(load)]], samples=samples)[0]
    return operating(cell, voltage, samples)


# SILC PAIR ON THE IDEAL CHIREIX COMBINER

@dataclass(frozen=True)
class Pair:
    """Main (class AB, port 1 with +jB_CH) and auxiliary (class C, port 2 with -jB_CH) cells."""
    b: float
    r_load: float
    theta: float          # rad, the auxiliary drive leads the main drive
    main: Cell
    aux: Cell

    def __post_init__(self):
        chireix.check_b(self.b)
        chireix.check_r_load(self.r_load)
        chireix.check_real("theta", self.theta)

    def impedance(self):
        return np.linalg.inv(chireix.balun_matrix(self.b, self.r_load))

    def cells(self, amplitude):
        return [self.main.driven(amplitude), Cell(self.aux.device, self.aux.vcc, self.aux.bias, amplitude, self.theta)]


@dataclass
class PairPoint:
    amplitude: float
    main: Operating
    aux: Operating
    v_load: complex
    p_out: float
    efficiency: float
    gain_sys: float       # P_out / |I_main|^2, Gm of the main cell de-embedded


def pair_point(pair, amplitude, guess=None, samples=SAMPLES):
    cells = pair.cells(amplitude)
    voltages = solve_network(cells, pair.impedance(), guess, samples)
    main, aux = (operating(cell, voltage, samples) for cell, voltage in zip(cells, voltages))
    v_load = voltages[0] - voltages[1]
    p_out = abs(v_load) ** 2 / (2 * pair.r_load)
    p_dc = main.p_dc + aux.p_dc
    return PairPoint(
        amplitude=amplitude, main=main, aux=aux, v_load=complex(v_load), p_out=p_out,
        efficiency=p_out / p_dc if p_dc > 0 else 0.0,
        gain_sys=p_out / abs(main.current) ** 2 if abs(main.current) > 0 else math.nan,
    )


def pair_sweep(pair, amplitudes, samples=SAMPLES):
    points, guess = [], None
    for amplitude in amplitudes:
        point = pair_point(pair, float(amplitude), guess, samples)
        points.append(point)
        guess = [point.main.voltage, point.aux.voltage]
    return points


def equal_swing(pair, low=0.01, high=10.0, scan=48, steps=50, samples=SAMPLES):
    """Drive at which the two port voltages are equal in magnitude, the end point of section 4.2.3.

    The drive is scanned upward on a geometric grid from low to high for the first rise of the auxiliary
    swing through the main swing, and that bracket is then halved a fixed number of times.
    """
    low = chireix.check_real("low", low, 0.0, low_open=True)
    high = chireix.check_real("high", high, low, low_open=True)
    previous = None
    for point in pair_sweep(pair, np.geomspace(low, high, scan), samples):
        gap = abs(point.aux.voltage) - abs(point.main.voltage)
        if previous is not None and previous[1] < 0 <= gap:
            break
        previous = (point, gap)
    else:
        raise SolverError(f"the auxiliary swing does not reach the main swing between drives of {low:.4g} and {high:.4g} V")

    below, above = previous[0], point
    for _ in range(steps):
        middle = pair_point(pair, 0.5 * (below.amplitude + above.amplitude),
                            [below.main.voltage, below.aux.voltage], samples)
        if abs(middle.aux.voltage) < abs(middle.main.voltage):
            below = middle
        else:
            above = middle
    return above


def aux_turn_on(points):
    """Index of the last point at which the auxiliary cell still carries no current."""
    off = [index for index, point in enumerate(points) if point.aux.i_dc == 0.0]
    if not off:
        raise SolverError("the auxiliary cell conducts at every drive of the sweep")
    if off[-1] == len(points) - 1:
        raise SolverError("the auxiliary cell never conducts over the sweep")
    return off[-1]


# EXAMPLE DESIGNS OF SECTION 4.2.3

@dataclass(frozen=True)
class Example:
    b: float = 0.8
    r_load: float = 50.0
    device: Device = field(default_factory=Device)
    vcc_main: float = 2.5
    vcc_aux: float = 3.0
    bias_main: float = 0.55   # class AB, 5 mA at rest
    bias_aux: float = 0.05    # class C

    def pair(self, end):
        theta = silc.end_angle(silc.qt_of(self.b), end)
        return Pair(self.b, self.r_load, theta,
                    Cell(self.device, self.vcc_main, self.bias_main, 0.0),
                    Cell(self.device, self.vcc_aux, self.bias_aux, 0.0))
