import argparse
import math
import shlex
import shutil
import sys
import time
from pathlib import Path

from anole import design, spice, stability

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "cells" / "pa_unit.toml"
BENCHES = ROOT / "benches" / "device"
RUNS = ROOT / "build" / "devices"
PROGRAM = "python -m anole.device"
CORNERS = stability.CORNERS

# PROCESS SPECIFICATION, SECTION 3.1 (AE = 0.07 x 0.9 um2)
BETA_SPEC = (300.0, 650.0, 1200.0)      # min, target, max
FT_SPEC_GHZ = (300.0, 350.0)            # min, target, four emitters
FMAX_SPEC_GHZ = (400.0, 450.0)
CURRENT_LIMIT_MA = 3.5                  # largest collector current per emitter
SPEC_NX = 4
SPEC_VCE_V = 1.2
EXTRAPOLATION_HZ = 40e9

# SWEEPS
CURRENTS_MA = (0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0, 3.25, 3.5)
KNEE_VB2_V = (1.3, 1.4, 1.5, 1.6)
KNEE_CURRENT_MA = 2.2                   # per emitter, the order of the peak-power point
KNEE_FRACTION = 0.9
VBE_SWEEP = (0.5, 1.2)                  # base search, V
BIAS_TOLERANCE = 0.01                   # found collector current against the target
ALPHA_TOLERANCE = 0.05                  # common-base collector current against the emitter current

# The layout draws one column of at most 32 devices of at most Nx = 10
MAX_EMITTERS = design.DEVICES_RANGE[1] * design.NX_RANGE[1]

# TABLE
SECTIONS = {
    "beta": "CURRENT GAIN AT THE QUIESCENT CURRENT",
    "ft": "FT IN GHZ AGAINST CURRENT PER EMITTER",
    "fmax": "FMAX IN GHZ AGAINST CURRENT PER EMITTER",
    "peaks": "PEAK FT AND FMAX",
    "output": "OUTPUT CAPACITANCE OF THE COMMON-BASE DEVICE",
    "knee": "KNEE VOLTAGE IN V AGAINST THE CASCODE BASE VOLTAGE",
    "load_line": "LOAD LINE AT PEAK POWER",
    "specification": "TYPICAL AGAINST THE PROCESS SPECIFICATION",
}
ROWS = {
    "beta": ("current per emitter mA", "V_BE V", "beta"),
    "peaks": ("peak fT GHz", "fT peak at mA per emitter", "peak fmax GHz", "fmax peak at mA per emitter"),
    "output": ("VB2 V", "current per emitter mA", "V_CE V", "C_out of the device fF", "C_out per emitter fF"),
    "load_line": ("VCC V", "VB2 V", "knee V", "P_out dBm", "R_opt ohm", "I1 mA", "peak current mA",
                  "peak per emitter mA", "emitters needed"),
    "specification": ("beta", "peak fT GHz", "peak fmax GHz", "peak current per emitter mA"),
}
SPEC_COLUMNS = ("typical", "min", "target", "max", "verdict")
VERDICTS = ("within", "outside")
LABEL_WIDTH = 32
COLUMN_WIDTH = 11


class DeviceError(RuntimeError):
    pass


# DECKS

def fill(template, corner, values):
    """A deck of benches/device with the corner's header and the run's values after its title line."""
    path = BENCHES / f"{template}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeviceError(f"{path}: the deck can't be read ({error.strerror})") from None
    if not lines:
        raise DeviceError(f"{path}: the deck is empty")
    params = [f".param {key}={value:.9g}" for key, value in values.items()]
    return "\n".join([lines[0], spice.header(corner).rstrip(), *params, *lines[1:]]) + "\n"


def fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def simulate(folder, template, corner, values, keys):
    folder = fresh(folder)
    found = spice.run(fill(template, corner, values), folder, template)
    return folder / f"{template}.out", dict(zip(keys, spice.need(found, keys, folder / f"{template}.out")))


def check_bias(source, found_a, target_a):
    if abs(found_a - target_a) > BIAS_TOLERANCE * target_a:
        raise DeviceError(f"{source}: the collector current is {found_a * 1e3:.4g} mA, not {target_a * 1e3:.4g} mA")


# TWO-PORT FIGURES

def unilateral_gain(y11, y12, y21, y22):
    """Mason's U from the Y parameters."""
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    if denominator <= 0:
        raise DeviceError(f"Re(Y11) Re(Y22) - Re(Y12) Re(Y21) = {denominator / 4:.4g} S2 is not positive, so U "
                          f"is not defined")
    return abs(y21 - y12) ** 2 / denominator


def transit(y11, y12, y21, y22, frequency_hz):
    """fT and fmax extrapolated at -20 dB per decade from |h21| and U at frequency_hz."""
    if y11 == 0:
        raise DeviceError("Y11 is zero, so h21 is not defined")
    return frequency_hz * abs(y21 / y11), frequency_hz * math.sqrt(unilateral_gain(y11, y12, y21, y22))


def common_emitter(folder, corner, nx, ic_a, vce_v=SPEC_VCE_V):
    """One device at ic_a and vce_v: beta, gm, the low-frequency input capacitance, fT and fmax."""
    parts = ("y11", "y12", "y21", "y22")
    keys = ["vbe_v", "ic_a", "ib_a", "rise_k", "twin_ic_a", "gm_s", "f_low_hz", "f_high_hz", "y11_low_re",
            "y11_low_im", *[f"{part}_{side}" for part in parts for side in ("re", "im")]]
    values = {"nx": nx, "vce": vce_v, "ic_a": ic_a, "vbe_start": VBE_SWEEP[0], "vbe_stop": VBE_SWEEP[1]}
    source, found = simulate(folder, "common_emitter", corner, values, keys)
    check_bias(source, found["ic_a"], ic_a)
    check_bias(source, found["twin_ic_a"], ic_a)
    if found["ib_a"] <= 0 or found["gm_s"] <= 0 or found["y11_low_im"] <= 0:
        raise DeviceError(f"{source}: IB {found['ib_a']:.4g} A, gm {found['gm_s']:.4g} S and Im(Y11) "
                          f"{found['y11_low_im']:.4g} S are no forward operating point")
    if abs(found["f_high_hz"] / EXTRAPOLATION_HZ - 1) > 1e-6:
        raise DeviceError(f"{source}: the last AC point is {found['f_high_hz']:g} Hz, not {EXTRAPOLATION_HZ:g} Hz")
    y = {part: complex(found[f"{part}_re"], found[f"{part}_im"]) for part in parts}
    try:
        ft, fmax = transit(*(y[part] for part in parts), found["f_high_hz"])
    except DeviceError as error:
        raise DeviceError(f"{source}: {error}") from None
    c_in = found["y11_low_im"] / (2 * math.pi * found["f_low_hz"])
    return {"ic_a": found["ic_a"], "ib_a": found["ib_a"], "beta": found["ic_a"] / found["ib_a"],
            "vbe_v": found["vbe_v"], "rise_k": found["rise_k"], "gm_s": found["gm_s"], "c_in_f": c_in,
            "f_low_hz": found["f_low_hz"], "ft_hz": ft, "fmax_hz": fmax, "y": y}


def common_base(folder, corner, nx, vb2_v, ie_a, f0_hz):
    """Output capacitance of one device with its base at vb2_v and an ideal emitter current."""
    values = {"nx": nx, "vb2": vb2_v, "ie_a": ie_a, "f0": f0_hz}
    source, found = simulate(folder, "common_base", corner, values, ["ic_a", "vce_v", "f_hz", "y22_re", "y22_im"])
    # IC can exceed IE by a few tenths of a percent, the model's avalanche current at V_CB near 1 V
    if not (abs(found["ic_a"] / ie_a - 1) < ALPHA_TOLERANCE and found["vce_v"] > 0):
        raise DeviceError(f"{source}: IC {found['ic_a'] * 1e3:.4g} mA at V_CE {found['vce_v']:.4g} V from "
                          f"{ie_a * 1e3:.4g} mA into the emitter is no forward operating point")
    c_out = found["y22_im"] / (2 * math.pi * found["f_hz"])
    if c_out <= 0:
        raise DeviceError(f"{source}: Im(Y_out) = {found['y22_im']:.4g} S is not capacitive")
    return {"ic_a": found["ic_a"], "vce_v": found["vce_v"], "c_out_f": c_out, "c_out_per_emitter_f": c_out / nx}


def cascode_knee(folder, corner, nx, vb2_v, ic_a):
    """Knee of a cascode whose Q1 base is set for ic_a at VCC: the collector voltage at which the current
    falls to KNEE_FRACTION of its value at VCC."""
    values = {"nx": nx, "vb2": vb2_v, "ic_a": ic_a, "vbe_start": VBE_SWEEP[0], "vbe_stop": VBE_SWEEP[1],
              "fraction": KNEE_FRACTION}
    source, found = simulate(folder, "cascode", corner, values, ["vb1_v", "ic_a", "full_a", "knee_v"])
    check_bias(source, found["ic_a"], ic_a)
    vcc = spice.corners()[corner]["params"]["vcc"]
    if not 0 < found["knee_v"] < vcc:
        raise DeviceError(f"{source}: the knee is at {found['knee_v']:.4g} V, outside 0 to VCC = {vcc:g} V")
    return {"vb1_v": found["vb1_v"], "knee_v": found["knee_v"]}


# LOAD LINE

def load_line(vcc_v, knee_v, p_dbm, devices, nx, max_emitters=MAX_EMITTERS):
    """Optimum load and class-B peak current of one device column at p_dbm, from the closed-form load line."""
    for name, value in (("VCC", vcc_v), ("V_knee", knee_v), ("P_out", p_dbm)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DeviceError(f"{name} = {value!r} is not a finite number")
    for name, value in (("core.q1_devices", devices), ("core.nx", nx), ("largest emitter count", max_emitters)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DeviceError(f"{name} = {value!r} is not a whole number of at least 1")
    headroom = vcc_v - knee_v
    if headroom <= 0:
        raise DeviceError(f"design.vcc_v: VCC = {vcc_v:g} V does not clear the knee of {knee_v:.3f} V, so no "
                          f"load line delivers {p_dbm:g} dBm")
    power = 1e-3 * 10 ** (p_dbm / 10)
    fundamental = 2 * power / headroom
    peak = 2 * fundamental
    emitters = devices * nx
    # a small allowance keeps an exact multiple of the limit from rounding up a whole emitter
    needed = math.ceil(peak / (CURRENT_LIMIT_MA * 1e-3) * (1 - 1e-12))
    if needed > max_emitters:
        raise DeviceError(f"design.p_peak_dbm: {p_dbm:g} dBm from VCC = {vcc_v:g} V over a knee of {knee_v:.3f} V "
                          f"peaks at {peak * 1e3:.1f} mA, which needs {needed} emitters at {CURRENT_LIMIT_MA:g} mA "
                          f"each, more than the {max_emitters} of the largest column")
    return {"vcc_v": vcc_v, "knee_v": knee_v, "p_dbm": p_dbm, "headroom_v": headroom, "r_opt_ohm": headroom ** 2
            / (2 * power), "i1_a": fundamental, "peak_a": peak, "peak_per_emitter_a": peak / emitters,
            "emitters": emitters, "emitters_needed": needed}


def worst(lines):
    """The corner whose load line has the least headroom over the knee, with its line. A tie goes to the corner
    named first."""
    if not lines:
        raise DeviceError("no load line to pick the worst from")
    corner = min(lines, key=lambda name: lines[name]["headroom_v"])
    return corner, lines[corner]


# RUNS

def quiescent_per_emitter_a(params):
    return params["q1_quiescent_ma"] * 1e-3 / (params["q1_devices"] * params["nx"])


def knee_points(params):
    return tuple(sorted(set(KNEE_VB2_V) | {params["vb2_v"]}))


def plan(params, corners):
    cases = []
    for corner in corners:
        cases.append((corner, "beta", None))
        cases += [(corner, "transit", current) for current in CURRENTS_MA]
        cases.append((corner, "output", None))
        cases += [(corner, "knee", vb2) for vb2 in knee_points(params)]
    return cases


def folder_name(case):
    corner, kind, value = case
    if kind == "transit":
        return f"{corner}-transit-{value:g}ma"
    if kind == "knee":
        return f"{corner}-knee-{value:g}v"
    return f"{corner}-{kind}"


def run_case(case, params, runs):
    corner, kind, value = case
    folder = Path(runs) / folder_name(case)
    nx = params["nx"]
    quiescent = quiescent_per_emitter_a(params)
    if kind == "beta":
        return common_emitter(folder, corner, nx, quiescent * nx)
    if kind == "transit":
        return common_emitter(folder, corner, SPEC_NX, value * 1e-3 * SPEC_NX)
    if kind == "output":
        return common_base(folder, corner, nx, params["vb2_v"], quiescent * nx, params["f0_hz"])
    return cascode_knee(folder, corner, nx, value, KNEE_CURRENT_MA * 1e-3 * nx)


def describe(case, result):
    corner, kind, value = case
    name = f"{corner} {kind}" + ("" if value is None else f" {value:g} {'mA' if kind == 'transit' else 'V'}")
    if "error" in result:
        return f"{name}: failed, {result['error']}"
    if kind == "beta":
        return f"{name}: beta {result['beta']:.0f}"
    if kind == "transit":
        return f"{name}: fT {result['ft_hz'] / 1e9:.1f} GHz, fmax {result['fmax_hz'] / 1e9:.1f} GHz"
    if kind == "output":
        return f"{name}: C_out {result['c_out_per_emitter_f'] * 1e15:.3f} fF per emitter"
    return f"{name}: knee {result['knee_v']:.3f} V"


def peak(sweep, key):
    """The largest figure of a sweep and the current it peaks at."""
    current = max(sweep, key=lambda point: sweep[point][key])
    return sweep[current][key], current


def facts(params, corners, results):
    """The figures of every corner from the runs, load line included."""
    found = {}
    for corner in corners:
        sweep = {current: results[(corner, "transit", current)] for current in CURRENTS_MA}
        knees = {vb2: results[(corner, "knee", vb2)]["knee_v"] for vb2 in knee_points(params)}
        vcc = spice.corners()[corner]["params"]["vcc"]
        try:
            line = load_line(vcc, knees[params["vb2_v"]], params["p_peak_dbm"], params["q1_devices"], params["nx"])
        except DeviceError as error:
            raise DeviceError(f"{error} ({corner})") from None
        found[corner] = {"beta": results[(corner, "beta", None)], "sweep": sweep, "ft": peak(sweep, "ft_hz"),
                         "fmax": peak(sweep, "fmax_hz"), "output": results[(corner, "output", None)],
                         "knees": knees, "line": line}
    return found


# TABLE

def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def number(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def row(label, values, digits):
    return f"{label:<{LABEL_WIDTH}}" + "".join(
        f"{value if isinstance(value, str) else number(value, digits):>{COLUMN_WIDTH}}" for value in values)


def specification_rows(typical):
    beta = typical["beta"]["beta"]
    ft, fmax = typical["ft"][0] / 1e9, typical["fmax"][0] / 1e9
    current = typical["line"]["peak_per_emitter_a"] * 1e3
    rows = [
        (ROWS["specification"][0], beta, *BETA_SPEC, 0),
        (ROWS["specification"][1], ft, *FT_SPEC_GHZ, None, 1),
        (ROWS["specification"][2], fmax, *FMAX_SPEC_GHZ, None, 1),
        (ROWS["specification"][3], current, None, None, CURRENT_LIMIT_MA, 3),
    ]
    return [row(label, [value, low, target, high, VERDICTS[not within(value, low, high)]], digits)
            for label, value, low, target, high, digits in rows]


def table(params, corners, found, command):
    nx, emitters = params["nx"], params["q1_devices"] * params["nx"]
    quiescent = quiescent_per_emitter_a(params) * 1e3
    p_dbm, vb2 = params["p_peak_dbm"], params["vb2_v"]
    lines = [
        f"Generated by {command}. Do not edit.",
        "",
        f"npn13G2 of the {design.KIT} kit in ngspice with self-heating on, for {params['cell']}. VCC is each "
        f"corner's supply. Every run folder is under build/devices/.",
        f"Current gain is IC / IB of one Nx = {nx} device at V_CE = {SPEC_VCE_V:g} V and "
        f"{params['q1_quiescent_ma']:g} mA over {emitters} emitters.",
        f"fT and fmax are those of one Nx = {SPEC_NX} device at V_CE = {SPEC_VCE_V:g} V, with base and collector "
        f"held by voltage sources with AC ports. fT = 40 GHz x |h21| and fmax = 40 GHz x sqrt(U), from the Y "
        f"parameters at 40 GHz.",
        f"The output capacitance is Im(Y_out) / omega at {params['f0_hz'] / 1e9:g} GHz of one Nx = {nx} device with "
        f"its base at VB2 = {vb2:g} V, its emitter fed by an ideal current source and its collector at VCC.",
        f"The knee is that of a cascode of two Nx = {nx} devices whose Q1 base is set for {KNEE_CURRENT_MA:g} mA per "
        f"emitter at VCC. It is the collector voltage at which the current falls to "
        f"{KNEE_FRACTION * 100:g} % of its value at VCC.",
        f"The load line is a closed-form calculation at VB2 = {vb2:g} V and P_out = {p_dbm:g} dBm. "
        f"R_opt = (VCC - V_knee)^2 / (2 P), "
        f"I1 = 2 P / (VCC - V_knee), and the class-B peak of 2 I1 is spread over the {emitters} emitters of one "
        f"column. Emitters needed keeps the peak at or under {CURRENT_LIMIT_MA:g} mA each.",
    ]
    heading = row("figure", corners, 0)

    def section(key, body):
        lines.extend(["", SECTIONS[key], heading, *body])

    section("beta", [row(ROWS["beta"][0], [quiescent] * len(corners), 4),
                     row(ROWS["beta"][1], [found[c]["beta"]["vbe_v"] for c in corners], 4),
                     row(ROWS["beta"][2], [found[c]["beta"]["beta"] for c in corners], 0)])
    for key, figure in (("ft", "ft_hz"), ("fmax", "fmax_hz")):
        section(key, [row(f"{current:.2f} mA", [found[c]["sweep"][current][figure] / 1e9 for c in corners], 1)
                      for current in CURRENTS_MA])
    labels = ROWS["peaks"]
    section("peaks", [row(labels[0], [found[c]["ft"][0] / 1e9 for c in corners], 1),
                      row(labels[1], [found[c]["ft"][1] for c in corners], 2),
                      row(labels[2], [found[c]["fmax"][0] / 1e9 for c in corners], 1),
                      row(labels[3], [found[c]["fmax"][1] for c in corners], 2)])
    labels = ROWS["output"]
    section("output", [row(labels[0], [vb2] * len(corners), 2),
                       row(labels[1], [quiescent] * len(corners), 4),
                       row(labels[2], [found[c]["output"]["vce_v"] for c in corners], 3),
                       row(labels[3], [found[c]["output"]["c_out_f"] * 1e15 for c in corners], 2),
                       row(labels[4], [found[c]["output"]["c_out_per_emitter_f"] * 1e15 for c in corners], 3)])
    section("knee", [row(f"VB2 {point:.2f} V", [found[c]["knees"][point] for c in corners], 3)
                     for point in knee_points(params)])
    labels = ROWS["load_line"]
    section("load_line", [
        row(labels[0], [found[c]["line"]["vcc_v"] for c in corners], 3),
        row(labels[1], [vb2] * len(corners), 2),
        row(labels[2], [found[c]["line"]["knee_v"] for c in corners], 3),
        row(labels[3], [p_dbm] * len(corners), 1),
        row(labels[4], [found[c]["line"]["r_opt_ohm"] for c in corners], 2),
        row(labels[5], [found[c]["line"]["i1_a"] * 1e3 for c in corners], 1),
        row(labels[6], [found[c]["line"]["peak_a"] * 1e3 for c in corners], 1),
        row(labels[7], [found[c]["line"]["peak_per_emitter_a"] * 1e3 for c in corners], 3),
        row(labels[8], [found[c]["line"]["emitters_needed"] for c in corners], 0),
    ])
    if "typical" in found:
        lines.extend(["", SECTIONS["specification"], row("figure", SPEC_COLUMNS, 0),
                      *specification_rows(found["typical"])])
    return "\n".join(lines) + "\n"


# READING THE TABLE BACK

def read_value(text, column, where):
    if text == "-":
        return None
    if column == "verdict":
        if text not in VERDICTS:
            raise DeviceError(f"{where}: verdict {text!r} is not {' or '.join(VERDICTS)}")
        return text
    try:
        value = float(text)
    except ValueError:
        raise DeviceError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DeviceError(f"{where}: {column} {text!r} is not finite")
    return value


def read_table(path):
    """Every section of a generated table as {section: {row: {column: value}}}, values as numbers, None for -
    and the verdict words."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeviceError(f"{path}: the device table can't be read ({error.strerror}); {PROGRAM} --out "
                          f"{path} writes it") from None
    if not lines or not lines[0].startswith(f"Generated by {PROGRAM}"):
        raise DeviceError(f"{path}: line 1 does not say it was generated by {PROGRAM}")
    found = {}
    for key, heading in SECTIONS.items():
        starts = [index for index, line in enumerate(lines) if line.strip() == heading]
        if len(starts) != 1:
            raise DeviceError(f"{path}: {'no' if not starts else len(starts)} section {heading}")
        index = starts[0] + 1
        header = lines[index].split() if index < len(lines) else []
        if not header or header[0] != "figure" or len(header) < 2:
            raise DeviceError(f"{path} line {index + 1}: section {heading} has no heading row of figure and "
                              f"columns")
        columns = header[1:]
        if key == "specification":
            if tuple(columns) != SPEC_COLUMNS:
                raise DeviceError(f"{path} line {index + 1}: the columns are {' '.join(columns)}, expected "
                                  f"{' '.join(SPEC_COLUMNS)}")
        else:
            strange = [column for column in columns if column not in CORNERS]
            if strange:
                raise DeviceError(f"{path} line {index + 1}: {strange[0]} is not a corner of "
                                  f"{', '.join(CORNERS)}")
        rows = {}
        for index in range(index + 1, len(lines)):
            line = lines[index]
            if not line.strip():
                break
            where = f"{path} line {index + 1}"
            fields = line.split()
            if len(fields) <= len(columns):
                raise DeviceError(f"{where}: {line.strip()!r} is not a figure and {len(columns)} values")
            label = " ".join(fields[:-len(columns)])
            if label in rows:
                raise DeviceError(f"{where}: {label} appears twice in section {heading}")
            rows[label] = {column: read_value(text, column, where)
                           for column, text in zip(columns, fields[-len(columns):])}
        missing = [label for label in ROWS.get(key, ()) if label not in rows]
        if not rows or missing:
            raise DeviceError(f"{path}: section {heading} has no row "
                              f"{missing[0] if missing else 'at all'}")
        found[key] = rows
    return found


# MAIN

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="npn13G2 figures of the kit model at the RF "
                                     "corners, for the sizing of pa_unit")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--out", help="writes the table to this file")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.out and "typical" not in args.corners:
        parser.error("--out needs the typical corner, whose figures go against the process specification")
    corners = [corner for corner in CORNERS if corner in args.corners]

    try:
        spice.kit_root()
        params = design.load(args.design)
        for corner in corners:
            spice.header(corner)
    except (design.DesignError, spice.SpiceError) as error:
        print(f"device: {error}", file=sys.stderr)
        print(f"device: FAIL ({error})")
        return 1

    cases = plan(params, corners)
    print(f"device: {len(cases)} runs on {args.jobs} jobs, run folders under {args.runs}", flush=True)
    start = time.monotonic()
    results = spice.run_all(cases, lambda case: run_case(case, params, args.runs), args.jobs, describe,
                            (spice.SpiceError, DeviceError, OSError))
    elapsed = time.monotonic() - start
    failed = [case for case in cases if "error" in results[case]]
    if failed:
        print(f"device: FAIL ({len(failed)} of {len(cases)} runs failed to run; first: "
              f"{describe(failed[0], results[failed[0]])})")
        return 1

    try:
        found = facts(params, corners, results)
    except DeviceError as error:
        print(f"device: {error}", file=sys.stderr)
        print(f"device: FAIL ({error})")
        return 1
    text = table(params, corners, found, " ".join([PROGRAM, *map(shlex.quote, argv)]))
    print()
    print(text, end="")
    if args.out:
        try:
            Path(args.out).write_text(text)
        except OSError as error:
            print(f"device: {args.out}: the table can't be written ({error.strerror})", file=sys.stderr)
            print(f"device: FAIL ({args.out}: the table can't be written)")
            return 1
    print(f"device: {len(cases)} runs in {elapsed:.0f} s" + (f", table in {args.out}" if args.out else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
