import csv
import sys

import numpy as np

from anole.design import LOAD_NAMES as LOADS
from anole.design import PEAK_LOADS
from anole.design import STAIRCASE_MIN_STEPS as MIN_STEPS
from anole.tables import TableError, post_main, read_table

SETUP_COLUMNS = ("f0", "rs", "periods", "overdrive_db")
COLUMNS = ("src", "drive", "vout", "iout", "ifeed", "vcc", "vb1", "vb2", "ib1", "ib2", "b1")
STEP_COLUMNS = ("p_avs_dbm", "p_out_dbm", "gain_db", "compression_db", "eta_pct", "phase_deg", "ifeed_ma",
                "vcb_peak_v", "b1_v", "ib1_ua", "ib2_ua", "spur_dbc")

LEVEL_TOLERANCE = 1e-6     # relative, for a constant drive level
POINTS_PER_PERIOD = 128    # uniform grid of each window
RAMP_PERIODS_MAX = 2.0     # longest change of drive between two steps
SPUR_LIMIT_DBC = -20.0     # non-harmonic content of the output above which no figure is taken
DRIVE_SLACK_DB = 1e-6      # rounding of a step's available power against the gating drive


class LoadpullError(TableError):
    pass



# TABLES

def read_setup(folder):
    path = folder / "loadpull_setup.txt"
    _, table = read_table(path, SETUP_COLUMNS)
    if len(table["f0"]) != 1:
        raise LoadpullError(f"{path.name}: {len(table['f0'])} data rows, expected one")
    f0, rs, periods, overdrive = (float(table[name][0]) for name in SETUP_COLUMNS)
    if f0 <= 0 or rs <= 0:
        raise LoadpullError(f"{path.name}: f0 = {f0:g} and rs = {rs:g} must both be positive")
    if periods < 1 or periods != round(periods):
        raise LoadpullError(f"{path.name}: periods = {periods:g} is not a whole number of at least 1")
    if overdrive < 0:
        raise LoadpullError(f"{path.name}: overdrive_db = {overdrive:g} must not be negative")
    return f0, rs, int(periods), overdrive


# STEPS OF THE STAIRCASE

def find_steps(load, time, drive, period, periods):
    """Returns (first, last) sample indices of every constant drive level that lasts a period or more."""
    runs = []
    first = 0
    for index in range(1, len(drive)):
        if abs(drive[index] - drive[first]) > LEVEL_TOLERANCE * abs(drive[first]):
            runs.append((first, index - 1))
            first = index
    runs.append((first, len(drive) - 1))

    # Runs shorter than a period are samples of the ramps between levels. The slack covers the
    # nine significant digits of wrdata's time column over a long run.
    slack = 1e-3 * period
    steps = [(first, last) for first, last in runs if time[last] - time[first] >= period - slack]
    if len(steps) < MIN_STEPS:
        raise LoadpullError(f"{load}: {len(steps)} drive steps, at least {MIN_STEPS} are needed")

    # A table that ends while the drive changes comes from a run that stopped early.
    tail = time[-1] - time[steps[-1][1]]
    if tail > 0:
        raise LoadpullError(f"{load}: the drive still changes in the last {tail / period:.3g} periods of the table, "
                            f"after step {len(steps) - 1}")

    for number, (first, last) in enumerate(steps):
        level = drive[first]
        if level <= 0:
            raise LoadpullError(f"{load}: step {number} has a drive of {level:g} V")
        if number:
            before_first, before_last = steps[number - 1]
            if level <= drive[before_first]:
                raise LoadpullError(f"{load}: step {number} does not raise the drive ({level:g} V after "
                                    f"{drive[before_first]:g} V)")
            gap = time[first] - time[before_last]
            if gap > RAMP_PERIODS_MAX * period + slack:
                raise LoadpullError(f"{load}: the drive changes for {gap / period:.3g} periods before step "
                                    f"{number}, at most {RAMP_PERIODS_MAX:g} are allowed between two steps")
        length = time[last] - time[first]
        if length < (periods + 1) * period - slack:
            raise LoadpullError(f"{load}: step {number} holds its drive for {length / period:.4g} periods, "
                                f"short window (needs {periods} + 1)")
    return steps


def measure(time, table, last, f0, periods, rs):
    """Returns the figures of one step from the last `periods` periods before sample `last`."""
    end = time[last]
    window = periods / f0
    count = periods * POINTS_PER_PERIOD
    grid = end - window + np.arange(count) * (window / count)
    wave = {name: np.interp(grid, time, values) for name, values in table.items()}
    rotor = np.exp(-2j * np.pi * f0 * grid)
    phasor = {name: 2 * np.mean(wave[name] * rotor) for name in ("src", "vout", "iout")}

    # Content between the harmonics of f0 means the cell oscillates or has not settled.
    spectrum = np.abs(np.fft.rfft(wave["vout"] - np.mean(wave["vout"])))
    between = np.arange(len(spectrum)) % periods != 0
    spur = np.sqrt(np.sum(spectrum[between] ** 2)) / max(spectrum[periods], 1e-30)

    inside = (time >= end - window) & (time <= end)
    drive = table["drive"][last]
    return {
        "drive": drive,
        "p_avs": drive ** 2 / (8 * rs),
        "p_out": 0.5 * np.real(phasor["vout"] * np.conj(phasor["iout"])),
        "p_dc": np.mean(wave["vcc"] * wave["ifeed"]),
        "phase": np.angle(phasor["vout"] * np.conj(phasor["src"])),
        "vcb_peak": np.max(table["vout"][inside] - table["vb2"][inside]),
        "spur": 20 * np.log10(max(spur, 1e-15)),
        **{name: np.mean(wave[name]) for name in ("b1", "ib1", "ib2", "ifeed")},
    }


def sweep(load, folder, f0, rs, periods):
    """Returns the per-step curve of one load point, one array per column of STEP_COLUMNS."""
    time, table = read_table(folder / f"loadpull_{load}.txt", COLUMNS)
    if np.any(np.diff(time) < 0):
        raise LoadpullError(f"loadpull_{load}.txt: time runs backwards")
    steps = find_steps(load, time, table["drive"], 1 / f0, periods)
    found = [measure(time, table, last, f0, periods, rs) for _, last in steps]

    # A swapped current sign shows up here as negative power.
    for number, step in enumerate(found):
        for key, name in (("p_out", "P_out"), ("p_dc", "P_dc")):
            if step[key] <= 0:
                raise LoadpullError(f"{load}: {name} = {step[key]:.4g} W at step {number} "
                                    f"(drive {step['drive']:.4g} V), it must be positive")

    column = {key: np.array([step[key] for step in found]) for key in found[0]}
    gain = 10 * np.log10(column["p_out"] / column["p_avs"])
    return {
        "p_avs_dbm": 10 * np.log10(column["p_avs"] / 1e-3),
        "p_out_dbm": 10 * np.log10(column["p_out"] / 1e-3),
        "gain_db": gain,
        "compression_db": np.maximum.accumulate(gain) - gain,
        "eta_pct": 100 * column["p_out"] / column["p_dc"],
        "phase_deg": np.degrees(np.unwrap(column["phase"])),
        "ifeed_ma": 1e3 * column["ifeed"],
        "vcb_peak_v": column["vcb_peak"],
        "b1_v": column["b1"],
        "ib1_ua": 1e6 * column["ib1"],
        "ib2_ua": 1e6 * column["ib2"],
        "spur_dbc": column["spur"],
    }


def write_steps(path, curve):
    try:
        with path.open("w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(("step",) + STEP_COLUMNS)
            for number in range(len(curve["gain_db"])):
                writer.writerow([number] + [f"{curve[key][number]:.6g}" for key in STEP_COLUMNS])
    except OSError as error:
        raise LoadpullError(f"{path} can't be written ({error.strerror})") from None


# COMPRESSION AND DRIVE

def between(curve, step, fraction):
    """The curve interpolated a fraction of the way from the step before `step` to `step`."""
    if step == 0:
        return {key: values[0] for key, values in curve.items()}
    return {key: values[step - 1] + fraction * (values[step] - values[step - 1]) for key, values in curve.items()}


def crossing(load, curve, level):
    """Returns the first step at or past `level` dB of compression and the curve interpolated there."""
    compression = curve["compression_db"]
    past = np.flatnonzero(compression >= level)
    if not len(past):
        raise LoadpullError(f"{load}: the sweep compresses by {compression.max():.3f} dB at most, "
                            f"never by {level:g} dB")
    step = past[0]
    fraction = (level - compression[step - 1]) / (compression[step] - compression[step - 1])
    return step, between(curve, step, fraction)


def at_drive(load, curve, level):
    """Returns the first step at or above `level` dBm of available power and the curve interpolated there."""
    drive = curve["p_avs_dbm"]
    past = np.flatnonzero(drive >= level - DRIVE_SLACK_DB)
    if not len(past):
        raise LoadpullError(f"{load}: the staircase ends at {drive[-1]:.2f} dBm, below the gating drive of "
                            f"{level:.2f} dBm")
    step = past[0]
    if step == 0:
        if drive[0] > level + DRIVE_SLACK_DB:
            raise LoadpullError(f"{load}: the staircase starts at {drive[0]:.2f} dBm, above the gating drive of "
                                f"{level:.2f} dBm")
        return step, between(curve, 0, 0.0)
    return step, between(curve, step, (level - drive[step - 1]) / (drive[step] - drive[step - 1]))


def largest(values, step, point):
    """The largest of the steps below `step` and of the interpolated point itself."""
    return max(np.max(values[:step]), point) if step else point


def summary(load, curve):
    step_1db, at_1db = crossing(load, curve, 1.0)
    step_3db, at_3db = crossing(load, curve, 3.0)
    phase = curve["phase_deg"]
    return {
        "gain_ss": curve["gain_db"][0],
        "op1db": at_1db["p_out_dbm"],
        "psat": at_3db["p_out_dbm"],
        "p3db_avs": at_3db["p_avs_dbm"],
        "step_3db": step_3db,
        "eta_max": largest(curve["eta_pct"], step_3db, at_3db["eta_pct"]),
        "am_pm": largest(np.abs(phase - phase[0]), step_1db, abs(at_1db["phase_deg"] - phase[0])),
        "droop_b1": 1e3 * (curve["b1_v"][0] - at_3db["b1_v"]),
        "ib1_p3db": at_3db["ib1_ua"],
        "ib2_p3db": at_3db["ib2_ua"],
        "idc_p3db": at_3db["ifeed_ma"],
        "idc_max": np.max(curve["ifeed_ma"]),
    }


def gating(load, curve, value, level):
    """Adds the figures at the gating drive to a load's summary, and refuses an output that is not clean up to the
    later of its 3 dB step and its gating step."""
    step, point = at_drive(load, curve, level)
    spurs = curve["spur_dbc"][:max(step, value["step_3db"]) + 1]
    if np.max(spurs) > SPUR_LIMIT_DBC:
        worst = int(np.argmax(spurs))
        raise LoadpullError(f"{load}: the output holds {spurs[worst]:.1f} dBc between the harmonics of f0 at step "
                            f"{worst}, above {SPUR_LIMIT_DBC:g} dBc, so the cell oscillates or has not settled")
    value.update({
        "vcb_gating": largest(curve["vcb_peak_v"], step, point["vcb_peak_v"]),
        "vcb_top": np.max(curve["vcb_peak_v"]),
        "idc_gating": point["ifeed_ma"],
        "spur": np.max(spurs),
    })


def figures(folder):
    f0, rs, periods, overdrive = read_setup(folder)
    curves, result = {}, {}
    for load in LOADS:
        curves[load] = sweep(load, folder, f0, rs, periods)
        write_steps(folder / f"loadpull_{load}_steps.csv", curves[load])
        result[load] = summary(load, curves[load])

    # The gating drive comes from the peak-power load with the lower saturated power, the one whose figures the
    # rows take; every load's V_CB is read at that drive.
    worse = min(PEAK_LOADS, key=lambda load: result[load]["psat"])
    drive = result[worse]["p3db_avs"] + overdrive
    for load in LOADS:
        gating(load, curves[load], result[load], drive)

    def peak(key, pick):
        return pick(result[load][key] for load in PEAK_LOADS)

    def every(key, pick):
        return pick(result[load][key] for load in LOADS)

    found = {
        "op1db_dbm": peak("op1db", min),
        "eta_peak_pct": peak("eta_max", min),
        "eta_backoff_pct": result["backoff"]["eta_max"],
        "psat_dbm": peak("psat", min),
        "am_pm_deg": peak("am_pm", max),
        "gating_dbm": drive,
        "vcb_peak_v": every("vcb_gating", max),
        "vcb_top_v": every("vcb_top", max),
        "idc_gating_ma": every("idc_gating", max),
        "droop_b1_mv": peak("droop_b1", max),
        "ib1_p3db_ua": every("ib1_p3db", max),
        "ib2_p3db_max_ua": every("ib2_p3db", max),
        "ib2_p3db_min_ua": every("ib2_p3db", min),
        "idc_max_ma": every("idc_max", max),
        "spur_dbc": every("spur", max),
    }
    for load in LOADS:
        value = result[load]
        found.update({
            f"gain_ss_{load}_db": value["gain_ss"],
            f"op1db_{load}_dbm": value["op1db"],
            f"psat_{load}_dbm": value["psat"],
            f"p3db_avs_{load}_dbm": value["p3db_avs"],
            f"eta_max_{load}_pct": value["eta_max"],
            f"am_pm_{load}_deg": value["am_pm"],
            f"vcb_peak_{load}_v": value["vcb_gating"],
            f"vcb_top_{load}_v": value["vcb_top"],
            f"idc_gating_{load}_ma": value["idc_gating"],
            f"droop_b1_{load}_mv": value["droop_b1"],
            f"idc_p3db_{load}_ma": value["idc_p3db"],
            f"spur_{load}_dbc": value["spur"],
        })
    return found


def main(argv=None):
    return post_main("loadpull", "Figures of the load-pull bench", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
