import difflib
import math
import os
import re
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_MISSING = "the {kit} kit is not under {folder} (set PDK_ROOT to the folder that holds it)"

# GDS LAYERS OF THE KIT (layer, datatype)
GDS_LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "NBL": (26, 0),
}

# CMIM, POLY RESISTOR AND NPN13G2 LIMITS OF THE KIT'S PCELLS (sg13g2_tech.json and npn13G2_code.py)
MIM_SIDE_UM = (1.14, 1000.0)
MIM_MAX_PF = 8.0
MIM_PF_PER_UM2 = 1.5e-3
MIM_PF_PER_UM = 40e-6
RES_SIDE_UM = (0.5, 1000.0)
NX_RANGE = (1, 10)

# The Nx = 1 PCell has a collector strip 0.24 um high, too low for a Via1 with its Metal1 enclosure, so the core's
# collector straps need Nx of 2 or more.
CORE_NX_RANGE = (2, NX_RANGE[1])

# The PCell has no device count limit. layout/pa_unit.py draws each of Q1 and Q2 as one column of devices,
# and 32 rows make a column of about 210 um.
DEVICES_RANGE = (1, 32)

# Every shape of a drawn cell lies within this distance of the origin in x and in y
LAYOUT_REACH_UM = 1000.0

BYPASS_MIN_PF = 2.2
# Largest bypass loop a design may state, in pH: the bypass study sweeps the loop up to 60 pH
LOOP_LIMIT_MAX_PH = 60.0

# PHYSICAL RANGES OF THE DESIGN AND BENCH INPUTS
F0_RANGE_HZ = (1e9, 200e9)
VCC_MAX_V = 5.0
POWER_RANGE_DBM = (-30.0, 40.0)
R_LOAD_RANGE_OHM = (0.0, 1000.0)  # lower bound open
B_CH_RL_RANGE = (0.0, 1.0)  # lower bound open
CURRENT_MAX_MA = 200.0
STANDING_MAX_UA = 1000.0    # microamp branches of the bias network
# Terminated stability: the kick response must fall by more than 1 and at least over the two periods in which it is
# judged, plus two more to compare growth with
KICK_DECAY_RANGE = (1.0, 1e6)
KICK_PERIODS_RANGE = (4, 1000)
LOAD_NAMES = ("peak_y1", "peak_y2", "backoff")
PEAK_LOADS = LOAD_NAMES[:2]
STAIRCASE_MIN_STEPS = 3
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


# KEYS OF A CELL FILE
TOP_KEYS = ("kit", "cell")
SECTIONS = {
    "design": ("f0_hz", "r_load_ohm", "b_ch_rl", "vcc_v", "p_peak_dbm", "bench_q"),
    "core": ("q1_devices", "q2_devices", "nx"),
    "bypass": ("mim_w_um", "mim_l_um", "damping_w_um", "damping_l_um", "loop_limit_ph"),
    "dc_block": ("mim_w_um", "mim_l_um"),
    "ballast": ("rppd_w_um", "rppd_l_um"),
    "bias": ("q1_quiescent_ma", "vb2_v", "reference_ua", "follower_standing_ua", "buffer_standing_ua"),
    "bench": ("source_ohm", "trap_ohm", "block_ohm", "choke_ohm", "cascode_feed_nh", "cascode_feed_ohm",
              "staircase_dbm", "backoff_staircase_dbm", "settle_ns", "window_periods", "points_per_period", "reltol",
              "overdrive_db"),
    "stability": ("drive_currents_ma", "kick_decay", "kick_periods"),
}


class DesignError(ValueError):
    pass


def _numbers_word(count):
    return f"{count} number" if count == 1 else f"{count} numbers"


def _guess(name, known):
    close = difflib.get_close_matches(name, known, n=1)
    return f" (did you mean {close[0]}?)" if close else ""


def _unknown(data):
    """Refuses a key or section that the loader does not read, which would otherwise be ignored."""
    for name, value in data.items():
        if name in SECTIONS:
            if not isinstance(value, dict):
                raise DesignError(f"{name}: must be a table")
            known = SECTIONS[name]
            for key in value:
                if key not in known:
                    raise DesignError(f"{name}.{key}: unknown key in section [{name}], which takes "
                                      f"{', '.join(known)}{_guess(key, known)}")
        elif name not in TOP_KEYS:
            if isinstance(value, dict):
                raise DesignError(f"[{name}]: unknown section, the sections are {', '.join(SECTIONS)}"
                                  f"{_guess(name, list(SECTIONS))}")
            raise DesignError(f"{name}: unknown key at the top of the file, before any section, which takes "
                              f"{', '.join(TOP_KEYS)}{_guess(name, list(TOP_KEYS) + list(SECTIONS))}")


def _number(table, section, key, low, high, low_open=False):
    name = f"{section}.{key}"
    if key not in table:
        raise DesignError(f"{name}: missing key")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise DesignError(f"{name}: {value!r} is not a finite number")
    if value < low or (low_open and value == low):
        bound = f"above {low}" if low_open else f"at least {low}"
        raise DesignError(f"{name}: {value} out of range, must be {bound}")
    if value > high:
        raise DesignError(f"{name}: {value} out of range, must be at most {high}")
    return float(value)


def _count(table, section, key, low, high):
    name = f"{section}.{key}"
    if key not in table:
        raise DesignError(f"{name}: missing key")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{name}: {value!r} is not a whole number")
    if value < low:
        raise DesignError(f"{name}: {value} out of range, must be at least {low}")
    if value > high:
        raise DesignError(f"{name}: {value} out of range, must be at most {high}")
    return value


def _numbers(table, section, key, low, high, least=1, increasing=False):
    name = f"{section}.{key}"
    if key not in table:
        raise DesignError(f"{name}: missing key")
    values = table[key]
    if not isinstance(values, list):
        raise DesignError(f"{name}: {values!r} is not a list of numbers")
    if len(values) < least:
        raise DesignError(f"{name}: holds {_numbers_word(len(values))}, must hold at least {least}")
    checked = [_number({key: value}, section, key, low, high) for value in values]
    if increasing and any(b <= a for a, b in zip(checked, checked[1:])):
        raise DesignError(f"{name}: must rise from one value to the next")
    return checked


def _section(data, name):
    if name not in data:
        raise DesignError(f"{name}: missing section")
    if not isinstance(data[name], dict):
        raise DesignError(f"{name}: must be a table")
    return data[name]


def kit_path():
    """Where the kit should be, whether or not it is there."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def kit_file(relative, error=None):
    """A file of the kit by its path inside the kit, or the caller's error (DesignError by default) naming
    PDK_ROOT where the kit is not there."""
    kit = kit_path()
    if not kit.is_dir():
        raise (error or DesignError)(KIT_MISSING.format(kit=KIT, folder=kit.parent))
    return kit / relative


def mim_pf(w_um, l_um):
    return MIM_PF_PER_UM2 * w_um * l_um + MIM_PF_PER_UM * 2 * (w_um + l_um)


def _mim(table, section):
    w = _number(table, section, "mim_w_um", *MIM_SIDE_UM)
    l = _number(table, section, "mim_l_um", *MIM_SIDE_UM)
    if mim_pf(w, l) > MIM_MAX_PF:
        raise DesignError(f"{section}.mim_w_um, {section}.mim_l_um: {mim_pf(w, l):.2f} pF is above "
                          f"the {MIM_MAX_PF} pF of one cmim")
    return w, l


def check(data):
    _unknown(data)
    if "kit" not in data:
        raise DesignError("kit: missing key")
    if data["kit"] != KIT:
        raise DesignError(f"kit: {data['kit']!r} is not supported, only {KIT!r}")
    if "cell" not in data:
        raise DesignError("cell: missing key")
    if not isinstance(data["cell"], str) or not CELL_NAME.fullmatch(data["cell"]):
        raise DesignError(f"cell: {data['cell']!r} is not a cell name (a letter, then letters, digits or _)")

    design = _section(data, "design")
    core = _section(data, "core")
    bypass = _section(data, "bypass")
    block = _section(data, "dc_block")
    ballast = _section(data, "ballast")
    bias = _section(data, "bias")
    bench = _section(data, "bench")
    stability = _section(data, "stability")

    out = {"kit": data["kit"], "cell": data["cell"]}
    out["f0_hz"] = _number(design, "design", "f0_hz", *F0_RANGE_HZ)
    out["r_load_ohm"] = _number(design, "design", "r_load_ohm", *R_LOAD_RANGE_OHM, low_open=True)
    out["b_ch_rl"] = _number(design, "design", "b_ch_rl", *B_CH_RL_RANGE, low_open=True)
    out["vcc_v"] = _number(design, "design", "vcc_v", 0, VCC_MAX_V, low_open=True)
    out["p_peak_dbm"] = _number(design, "design", "p_peak_dbm", *POWER_RANGE_DBM)
    out["bench_q"] = _number(design, "design", "bench_q", 1, 1000)

    out["q1_devices"] = _count(core, "core", "q1_devices", *DEVICES_RANGE)
    out["q2_devices"] = _count(core, "core", "q2_devices", *DEVICES_RANGE)
    out["nx"] = _count(core, "core", "nx", *CORE_NX_RANGE)
    if out["q2_devices"] != out["q1_devices"]:
        raise DesignError(f"core.q2_devices: {out['q2_devices']} out of range, must equal core.q1_devices "
                          f"({out['q1_devices']}), because each Q1 row drives the Q2 row above it on a mid node "
                          f"of its own")

    out["bypass_w_um"], out["bypass_l_um"] = _mim(bypass, "bypass")
    if mim_pf(out["bypass_w_um"], out["bypass_l_um"]) < BYPASS_MIN_PF:
        raise DesignError(f"bypass.mim_w_um, bypass.mim_l_um: {mim_pf(out['bypass_w_um'], out['bypass_l_um']):.3f} pF "
                          f"is below the {BYPASS_MIN_PF} pF that keeps the bypass under 3 ohm at the bcs corner")
    out["damping_w_um"] = _number(bypass, "bypass", "damping_w_um", *RES_SIDE_UM)
    out["damping_l_um"] = _number(bypass, "bypass", "damping_l_um", *RES_SIDE_UM)
    out["loop_limit_ph"] = _number(bypass, "bypass", "loop_limit_ph", 0.0, LOOP_LIMIT_MAX_PH)
    out["block_w_um"], out["block_l_um"] = _mim(block, "dc_block")
    out["ballast_w_um"] = _number(ballast, "ballast", "rppd_w_um", *RES_SIDE_UM)
    out["ballast_l_um"] = _number(ballast, "ballast", "rppd_l_um", *RES_SIDE_UM)

    out["q1_quiescent_ma"] = _number(bias, "bias", "q1_quiescent_ma", 0, CURRENT_MAX_MA, low_open=True)
    out["vb2_v"] = _number(bias, "bias", "vb2_v", 0, out["vcc_v"], low_open=True)
    for key in ("reference_ua", "follower_standing_ua", "buffer_standing_ua"):
        out[key] = _number(bias, "bias", key, 0, STANDING_MAX_UA, low_open=True)

    # the rows' load points lie on the trajectory: both ports at peak power and the resistive crossing at back-off
    from anole import chireix
    try:
        peak_y1, peak_y2 = chireix.admittances(1.0, out["b_ch_rl"], out["r_load_ohm"])
        backoff, _ = chireix.admittances(chireix.crossing_x(out["b_ch_rl"])[0], out["b_ch_rl"], out["r_load_ohm"])
    except ValueError as error:
        raise DesignError(f"design.b_ch_rl, design.r_load_ohm: {error}") from None
    out["loads"] = dict(zip(LOAD_NAMES, (complex(peak_y1), complex(peak_y2), complex(backoff))))

    out["source_ohm"] = _number(bench, "bench", "source_ohm", 0, 1000, low_open=True)
    out["trap_ohm"] = _number(bench, "bench", "trap_ohm", 0, 50, low_open=True)
    out["block_ohm"] = _number(bench, "bench", "block_ohm", 0, 50, low_open=True)
    out["choke_ohm"] = _number(bench, "bench", "choke_ohm", 50, 1e5)
    out["cascode_feed_nh"] = _number(bench, "bench", "cascode_feed_nh", 0, 1e4, low_open=True)
    out["cascode_feed_ohm"] = _number(bench, "bench", "cascode_feed_ohm", 0, 1e6, low_open=True)
    out["staircase_dbm"] = _numbers(bench, "bench", "staircase_dbm", *POWER_RANGE_DBM, least=STAIRCASE_MIN_STEPS,
                                    increasing=True)
    out["backoff_staircase_dbm"] = _numbers(bench, "bench", "backoff_staircase_dbm", *POWER_RANGE_DBM,
                                            least=STAIRCASE_MIN_STEPS, increasing=True)
    out["settle_ns"] = _number(bench, "bench", "settle_ns", 0, 100, low_open=True)
    out["window_periods"] = _count(bench, "bench", "window_periods", 2, 100)
    out["points_per_period"] = _count(bench, "bench", "points_per_period", 16, 400)
    out["reltol"] = _number(bench, "bench", "reltol", 1e-7, 1e-2)
    out["overdrive_db"] = _number(bench, "bench", "overdrive_db", 0, 20)

    out["drive_currents_ma"] = _numbers(stability, "stability", "drive_currents_ma", 0, CURRENT_MAX_MA,
                                        increasing=True)
    out["kick_decay"] = _number(stability, "stability", "kick_decay", *KICK_DECAY_RANGE)
    out["kick_periods"] = _count(stability, "stability", "kick_periods", *KICK_PERIODS_RANGE)
    return out


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: can't be read ({error.strerror})") from None
    if not text.strip():
        raise DesignError(f"{path}: the file is empty")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    if not data:
        raise DesignError(f"{path}: the file holds only comments and no key")
    try:
        params = check(data)
        if params["cell"] != path.stem:
            raise DesignError(f"cell: {params['cell']!r} must equal the file's name {path.stem!r}")
        return params
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
