import argparse
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from anole import benchnet, design, inductance, netlist, pending, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "cells" / "pa_unit.toml"
NETLIST = ROOT / "build" / "pa_unit" / "pa_unit.spice"
BENCH = ROOT / "build" / "pa_unit" / "bench.inc"
RUNS = ROOT / "build" / "stability"
PENDING = pending.PENDING
KEY = "release1:loadpull:corners:stability_with_inductance"

CORNERS = ("typical", "slow_hot", "fast_cold")
SCALES = (0, 1, 2)
JUDGED = (1, 2)                 # 0x is printed for information only

# S-PARAMETER SWEEP
POINTS = 100
START_HZ = 1e9
STOP_HZ = 100e9
Z0 = 50.0
SWEEP_FILE = "sparams.txt"
VECTORS = ("S_1_1", "S_1_2", "S_2_1", "S_2_2", "S_3_3")

# BIAS
VB1_SWEEP = (0.5, 1.3, 1e-3)    # start, stop, step in V
BIAS_TOLERANCE = 0.02           # found collector current against the target

# IDEAL BIAS TEES, THE SAME AS IN THE TOOL'S TWO-PORT RUN
TEE_L = benchnet.BIAS_TEE_H
TEE_C = benchnet.BIAS_TEE_F

# NETLIST REWRITE
# Nodes and inductors the rewrite adds inside the cell, keyed by connection
INSERTED = {"bypass": ("LBYP", "BYPG"), "emitter": ("LQ1E", "Q1E"), "output": ("LQ2C", "Q2C")}
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\b(.*)$", re.I)
BYPASS = re.compile(r"^(XCBYP)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.I)
MATCH_SUBCKT = re.compile(r"^\s*\.subckt\s+input_match\s+\S+\s+\S+\s*$", re.I | re.M)
SOURCE_PARAM = re.compile(r"^\s*\.param\b.*\bsource_ohm\s*=", re.I | re.M)


class StabilityError(RuntimeError):
    pass


# FIGURES OF MERIT

def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor on the load side."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def output_impedance(s11, s12, s21, s22, gamma_source, z0=Z0):
    s11, s12, s21, s22, gamma_source = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22, gamma_source))
    gamma_out = s22 + s12 * s21 * gamma_source / (1 - s11 * gamma_source)
    return z0 * (1 + gamma_out) / (1 - gamma_out)


def least(values, frequencies):
    """The least value and its frequency; the first one wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.size != len(frequencies):
        raise StabilityError(f"{values.size} values against {len(frequencies)} frequencies")
    if not np.all(np.isfinite(values)):
        raise StabilityError("a figure is not finite")
    index = int(np.argmin(values))
    return float(values[index]), float(frequencies[index])


def check_port_order(s21, s12, frequencies, f0):
    """A cascode passes far more forward than back at f0, so |S21| <= |S12| there means ports 1 and 2 are swapped."""
    index = int(np.argmin(np.abs(np.asarray(frequencies) - f0)))
    forward, back = abs(s21[index]), abs(s12[index])
    if not forward > back:
        raise StabilityError(f"|S21| = {forward:.4g} is not above |S12| = {back:.4g} at "
                             f"{frequencies[index] / 1e9:g} GHz, so input and output look swapped")


def stable(mu, re_zout):
    for values in (mu, re_zout):
        if len(values) == 0 or not np.all(np.isfinite(values)):
            raise StabilityError("a figure is missing or not finite")
    return bool(np.min(mu) > 1 and np.min(re_zout) > 0)


# NETLIST WITH THE CONNECTION INDUCTANCES

def rewrite(text, inductances, q1_devices, q2_devices, cell="pa_unit"):
    """Checks the cell's instances and, unless inductances is None, puts the three inductors in series."""
    lines = text.splitlines()
    start, end = netlist.cell_span(lines, cell, StabilityError)

    body = " ".join(lines[start + 1:end]).upper().split()
    for _, node in INSERTED.values():
        if node in body:
            raise StabilityError(f"node {node} is already used in {cell}, so it can't be inserted")

    expected = {"XQ1": (q1_devices, ("MID", "B1", "GND", "GND")),
                "XQ2": (q2_devices, ("RF_OUT", "VB2", "MID", "GND"))}
    mid = re.compile(r"MID\d*$")
    found = {"XQ1": [], "XQ2": [], "XCBYP": []}
    mids = {}
    for i in range(start + 1, end):
        line = lines[i].strip()
        name = line.split()[0].upper() if line else ""
        group = next((key for key in found if name == key or name.startswith(key + "_")), None)
        if group is None:
            continue
        if group == "XCBYP":
            match = BYPASS.match(line)
            if not match or (match.group(2).upper(), match.group(3).upper()) != ("BYP", "GND"):
                raise StabilityError(f"line {i + 1}: {line!r} is not the bypass MIM from BYP to GND")
            found[group].append(i)
            if inductances is not None:
                lines[i] = f"{match.group(1)} {match.group(2)} {INSERTED['bypass'][1]} cap_cmim{match.group(4)}"
            continue
        match = DEVICE.match(line)
        count, nodes = expected[group]
        pins = tuple(node.upper() for node in match.groups()[1:5]) if match else ()
        # the mid node is one net or one per row (MID0, MID1, ...)
        if not match or tuple("MID" if mid.match(node) else node for node in pins) != nodes:
            raise StabilityError(f"line {i + 1}: {line!r} is not a {group} device on {' '.join(nodes)}")
        mids.setdefault(match.group(1).upper().split("_", 1)[-1], []).append(pins[0 if group == "XQ1" else 2])
        found[group].append(i)
        if inductances is not None:
            pins = list(match.groups()[1:5])
            if group == "XQ1":
                pins[2] = INSERTED["emitter"][1]
            else:
                pins[0] = INSERTED["output"][1]
            lines[i] = f"{match.group(1)} {' '.join(pins)} npn13G2{match.group(6)}"

    for group, (count, _) in expected.items():
        names = sorted(lines[i].split()[0].upper() for i in found[group])
        wanted = sorted(f"{group}_{k}" for k in range(count))
        if names != wanted:
            raise StabilityError(f"{cell} holds {group} instances {', '.join(names) or 'none'}, "
                                 f"expected {', '.join(wanted)}")
    for row, nodes in mids.items():
        if len(set(nodes)) != 1 or (nodes[0] != "MID" and nodes[0] != f"MID{row}"):
            raise StabilityError(f"row {row}: Q1 and Q2 sit on mid nodes {', '.join(nodes)}, not on one node "
                                 f"MID or MID{row}")
    if len(found["XCBYP"]) != 1:
        raise StabilityError(f"{cell} holds {len(found['XCBYP'])} XCBYP instances, expected 1")
    if inductances is None:
        return text

    inserted = ["* CONNECTION INDUCTANCE OF THE DRAWN PATHS",
                f"{INSERTED['bypass'][0]} {INSERTED['bypass'][1]} GND {inductances['bypass']:.4f}p",
                f"{INSERTED['emitter'][0]} {INSERTED['emitter'][1]} GND {inductances['emitter']:.4f}p",
                f"{INSERTED['output'][0]} {INSERTED['output'][1]} RF_OUT {inductances['output']:.4f}p"]
    return "\n".join(lines[:end] + inserted + lines[end:]) + "\n"


# BENCH

def check_bench(path):
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"{path} is missing; make views writes it with the input match")
    text = path.read_text()
    if not MATCH_SUBCKT.search(text):
        raise StabilityError(f"{path} has no '.subckt input_match src cell'")
    if not SOURCE_PARAM.search(text):
        raise StabilityError(f"{path} has no '.param source_ohm'")
    return path.resolve()


def deck(title, corner, bench, target_ma, params):
    q = params["bench_q"]
    omega = 2 * math.pi * params["f0_hz"]
    start, stop, step = VB1_SWEEP
    tees = []
    for port, node, supply in ((1, "rf_in", "0"), (2, "rf_out", "vcc")):
        tees += [f"LFEED{port} {supply} {node} {TEE_L:g}",
                 f"RFEED{port} {supply} {node} {q * omega * TEE_L:.6e}",
                 f"CBLOCK{port} {node} block{port} {TEE_C:g}",
                 f"RBLOCK{port} block{port} port{port} {1 / (q * omega * TEE_C):.6e}",
                 f"VPORT{port} port{port} 0 dc 0 ac 1 portnum {port} z0 {Z0:g}"]
    lines = [
        title,
        spice.header(corner).rstrip(),
        ".include cell.spice",
        f".include {bench}",
        "",
        "* SUPPLY AND IDEAL BIAS",
        "* VB2 comes through a choke, so that the bypass alone grounds the cascode base at RF.",
        "VVCC vcc 0 {vcc}",
        f"VVB2 vb2_dc 0 {params['vb2_v']:g}",
        f"LVB2 vb2_dc vb2 {TEE_L:g}",
        f"RVB2 vb2_dc vb2 {q * omega * TEE_L:.6e}",
        f"VVB1 vb1 0 {start:g}",
        "",
        f"* PORTS WITH IDEAL BIAS TEES, Q = {q:g} AT F0",
        *tees,
        "",
        "* CELL",
        "XPA rf_in rf_out vb1 vb2 0 pa_unit",
        "",
        "* SOURCE THROUGH THE INPUT MATCH, SEEN FROM THE CELL SIDE",
        "RSOURCE source 0 {source_ohm}",
        "XMATCH source match input_match",
        f"VPORT3 match 0 dc 0 ac 1 portnum 3 z0 {Z0:g}",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* COLLECTOR CURRENT SET BY VB1",
        *spice.collector_search(start, stop, step, target_ma),
        "",
        "* S-PARAMETERS",
        f"sp lin {POINTS} {START_HZ:g} {STOP_HZ:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {SWEEP_FILE} {' '.join(VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def frequencies():
    return np.linspace(START_HZ, STOP_HZ, POINTS)


def read_sparameters(path):
    """Reads the wrdata table of the sweep: a frequency column, then real and imaginary columns per vector."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"{path}: no S-parameter table")
    rows = path.read_text().splitlines()
    header = rows[0].split() if rows else []
    wanted = ["frequency"] + [name for name in VECTORS for _ in range(2)]
    if [name.upper() for name in header] != [name.upper() for name in wanted]:
        raise StabilityError(f"{path}: header {' '.join(header)!r} is not {' '.join(wanted)!r}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(wanted) or not all(math.isfinite(value) for value in values):
            raise StabilityError(f"{path}: line {number} is garbled: {row!r}")
        table.append(values)
    if len(table) != POINTS:
        raise StabilityError(f"{path}: {len(table)} frequencies, expected {POINTS}")
    table = np.array(table)
    if not np.allclose(table[:, 0], frequencies(), rtol=1e-6, atol=0):
        raise StabilityError(f"{path}: the frequencies are not {POINTS} points from {START_HZ:g} to {STOP_HZ:g} Hz")
    return {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(VECTORS)}


# RUNS

def folder_name(corner, scale, current_ma):
    return f"{corner}-{scale}x-{current_ma:g}mA"


def one_run(case, params, netlist_text, inductances, bench, runs):
    corner, scale, current = case
    folder = Path(runs) / folder_name(*case)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    scaled = None if scale == 0 else {name: scale * value for name, value in inductances.items()}
    cell = rewrite(netlist_text, scaled, params["q1_devices"], params["q2_devices"], params["cell"])
    (folder / "cell.spice").write_text(cell)
    title = f"{params['cell']} stability at {corner}, {scale}x inductance, {current:g} mA"
    found = spice.run(deck(title, corner, bench, current, params), folder, "stability")
    bias, vb1 = spice.need(found, ["bias_ma", "vb1_v"], folder / "stability.out")
    if abs(bias - current) > BIAS_TOLERANCE * current:
        raise StabilityError(f"{folder}: the collector current is {bias:g} mA, not {current:g} mA")
    s = read_sparameters(folder / SWEEP_FILE)
    try:
        check_port_order(s["S_2_1"], s["S_1_2"], frequencies(), params["f0_hz"])
    except StabilityError as error:
        raise StabilityError(f"{folder / SWEEP_FILE}: {error}") from None
    mu = mu_factor(s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"])
    re_zout = output_impedance(s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"], s["S_3_3"]).real
    return {"bias_ma": bias, "vb1_v": vb1, "mu": least(mu, frequencies()),
            "re_zout": least(re_zout, frequencies()), "stable": stable(mu, re_zout)}


def describe(case, result):
    corner, scale, current = case
    if "error" in result:
        return f"{corner} {scale}x {current:g} mA: failed, {result['error']}"
    (mu, f_mu), (rz, f_rz) = result["mu"], result["re_zout"]
    return (f"{corner} {scale}x {current:g} mA: least mu {mu:.3f} at {f_mu / 1e9:g} GHz, "
            f"least Re(Zout) {rz:.2f} ohm at {f_rz / 1e9:g} GHz")


def table(cases, results):
    lines = [f"{'corner':<11}{'scale':>6}{'bias mA':>9}{'least mu':>10}{'at GHz':>8}"
             f"{'least Re(Zout) ohm':>20}{'at GHz':>8}  verdict"]
    for case in cases:
        corner, scale, current = case
        result = results[case]
        if "error" in result:
            lines.append(f"{corner:<11}{scale:>5}x{'-':>9}  failed to run at {current:g} mA")
            continue
        (mu, f_mu), (rz, f_rz) = result["mu"], result["re_zout"]
        verdict = "pass" if result["stable"] else "FAIL"
        if scale not in JUDGED:
            verdict = "(information)" if result["stable"] else "(information, unstable)"
        lines.append(f"{corner:<11}{scale:>5}x{result['bias_ma']:9.2f}{mu:10.3f}{f_mu / 1e9:8.0f}"
                     f"{rz:20.2f}{f_rz / 1e9:8.0f}  {verdict}")
    return "\n".join(lines)


def summary(cases, results):
    """Details, verdict and the number of runs that did not run. A run that did not run is never taken as
    measured, whatever its scale."""
    judged = [case for case in cases if case[1] in JUDGED]
    errors = [case for case in cases if "error" in results[case]]
    unstable = [case for case in judged if "error" not in results[case] and not results[case]["stable"]]
    if not errors and not unstable:
        return [], "stability: PASS", 0
    worst = []
    if unstable:
        by_mu = min(unstable, key=lambda case: results[case]["mu"][0])
        by_rz = min(unstable, key=lambda case: results[case]["re_zout"][0])
        worst.append("least mu {:.3f} at {} {}x {:g} mA, {:g} GHz".format(
            results[by_mu]["mu"][0], *by_mu, results[by_mu]["mu"][1] / 1e9))
        worst.append("least Re(Zout) {:.2f} ohm at {} {}x {:g} mA, {:g} GHz".format(
            results[by_rz]["re_zout"][0], *by_rz, results[by_rz]["re_zout"][1] / 1e9))
    # The worst unstable run of each corner and scale, after every run that failed to run
    groups = {}
    for case in unstable:
        key = case[:2]
        if key not in groups or results[case]["mu"][0] < results[groups[key]]["mu"][0]:
            groups[key] = case
    details = [describe(case, results[case]) for case in errors + list(groups.values())]
    counts = []
    if unstable:
        counts.append(f"{len(unstable)} of {len(judged)} runs unstable")
    if errors:
        counts.append(f"{len(errors)} of {len(cases)} runs failed to run")
    return details, f"stability: FAIL ({'; '.join(counts + worst)})", len(errors)


def pending_reason(path, key):
    """The reason of key in the open-item list, or None where no row holds it."""
    try:
        return pending.reason(path, key)
    except pending.PendingError as error:
        raise StabilityError(str(error)) from None


def verdict_with_pending(verdict, reason, key, path, failed_runs=0):
    """Exit status and last line once the open-item list is read. Only measured instability can stand as open; a
    run that did not run fails whatever the list says."""
    return pending.verdict("stability", verdict, reason, key, path, did_not_run=bool(failed_runs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.stability",
                                     description="Stability of pa_unit with the connection inductances inserted")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--paths", default=str(inductance.PATHS))
    parser.add_argument("--bench", default=str(BENCH), help="include with source_ohm and subckt input_match")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--currents", nargs="+", type=float, help="collector currents in mA "
                        "(default: the quiescent current and every drive current of the design)")
    parser.add_argument("--pending", default=str(PENDING), help="open-item list (default: signoff/pending)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        spice.kit_root()
        params = design.load(args.design)
        bench = check_bench(args.bench)
        try:
            netlist_text = Path(args.netlist).read_text()
        except OSError as error:
            raise StabilityError(f"{args.netlist}: the netlist can't be read ({error.strerror}); "
                                 "make views writes it") from None
        rewrite(netlist_text, None, params["q1_devices"], params["q2_devices"], params["cell"])
        inductances = inductance.inductances_ph(args.paths)
        reason = pending_reason(args.pending, KEY)
    except (design.DesignError, inductance.InductanceError, StabilityError, spice.SpiceError) as error:
        print(f"stability: {error}", file=sys.stderr)
        print(f"stability: FAIL ({error})")
        return 1

    currents = args.currents or [params["q1_quiescent_ma"], *params["drive_currents_ma"]]
    cases = [(corner, scale, current) for corner in args.corners for scale in SCALES for current in currents]
    print("inductance at 1x: " + ", ".join(f"{name} {value:.1f} pH" for name, value in inductances.items())
          + f" (from {args.paths})")

    results = spice.run_all(cases, lambda case: one_run(case, params, netlist_text, inductances, bench, args.runs),
                            args.jobs, describe, (spice.SpiceError, StabilityError, OSError))

    print()
    print(table(cases, results))
    print()
    details, verdict, failed_runs = summary(cases, results)
    for line in details:
        print(line)
    if verdict != "stability: PASS" and not failed_runs:
        print(verdict.replace("stability: ", "stability: measured ", 1))
    status, last = verdict_with_pending(verdict, reason, KEY, args.pending, failed_runs)
    print(last)
    return status


if __name__ == "__main__":
    sys.exit(main())
