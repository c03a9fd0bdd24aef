import sys

import numpy as np

from anole.stability import StabilityError, check_port_order, least, mu_factor
from anole.tables import TableError, post_main, read_table

SPAN_HZ = (1e9, 100e9)
SPARAMETERS = ("hz", "s11r", "s11i", "s12r", "s12i", "s21r", "s21i", "s22r", "s22i")


class SmallSignalError(TableError):
    pass



def one_row(path, names):
    _, table = read_table(path, names)
    if len(table[names[0]]) != 1:
        raise SmallSignalError(f"{path.name}: {len(table[names[0]])} data rows, expected one")
    return [float(table[name][0]) for name in names]


def figures(folder):
    (f0,) = one_row(folder / "smallsignal_setup.txt", ("f0",))
    gain_y1, gain_y2 = one_row(folder / "smallsignal_gain.txt", ("gain_y1", "gain_y2"))

    _, table = read_table(folder / "smallsignal_sp.txt", SPARAMETERS)
    hz = table["hz"]
    if np.any(np.diff(hz) <= 0):
        raise SmallSignalError("smallsignal_sp.txt: frequency does not rise")
    if hz[0] > SPAN_HZ[0] * (1 + 1e-9) or hz[-1] < SPAN_HZ[1] * (1 - 1e-9):
        raise SmallSignalError(f"smallsignal_sp.txt: {hz[0] / 1e9:g} to {hz[-1] / 1e9:g} GHz does not cover "
                               f"{SPAN_HZ[0] / 1e9:g} to {SPAN_HZ[1] / 1e9:g} GHz")
    at_f0 = np.flatnonzero(np.isclose(hz, f0, rtol=1e-6, atol=0))
    if len(at_f0) != 1:
        raise SmallSignalError(f"smallsignal_sp.txt: no point at f0 = {f0 / 1e9:g} GHz")

    s = {name: table[f"{name}r"] + 1j * table[f"{name}i"] for name in ("s11", "s12", "s21", "s22")}
    mu = mu_factor(s["s11"], s["s12"], s["s21"], s["s22"])
    try:
        check_port_order(s["s21"], s["s12"], hz, f0)
        mu_min, mu_min_hz = least(mu, hz)
    except StabilityError as error:
        raise SmallSignalError(f"smallsignal_sp.txt: {error}") from None

    return {
        "gain_db": min(gain_y1, gain_y2),
        "gain_peak_y1_db": gain_y1,
        "gain_peak_y2_db": gain_y2,
        "mu_min": mu_min,
        "mu_min_ghz": mu_min_hz / 1e9,
        "mu_f0": float(mu[at_f0[0]]),
    }


def main(argv=None):
    return post_main("smallsignal", "Figures of the small-signal bench", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
