"""Long form of the load-pull: the extracted cell at every trajectory point, both ports, at the RF corners.

Above x_switch the outphasing drive does not fall with the load, so every point is driven up to the gating drive of
its corner, which the short form of the last sign-off run found. Each point's transient holds a short staircase:
small signal for the gain reference, then steps up to the gating drive. The figures at the gating drive give the
collector efficiency against back-off, beside ideal class B and the idealised VCCS cell of the theory on the same
trajectory.
"""
import argparse
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from anole import benchnet, chireix, design, loadpull, spice, vccs

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "cells" / "pa_unit.toml"
NETLIST = ROOT / "build" / "extracted" / "pa_unit.spice"
BENCH = ROOT / "build" / "pa_unit" / "bench.inc"
TRAJECTORY = ROOT / "build" / "pa_unit" / "trajectory.inc"
SUMMARY = ROOT / "build" / "pa_unit" / "bench.json"
LOADPULL = ROOT / "build" / "signoff" / "pa_unit" / "spec" / "loadpull"
RUNS = ROOT / "build" / "characterise"
CORNERS = ("typical", "slow_hot", "fast_cold")
PORTS = ("y1", "y2")

# STAIRCASE, DBM OF AVAILABLE POWER BELOW THE GATING DRIVE (THE FIRST STEP IS SMALL SIGNAL)
SMALL_SIGNAL_DBM = -20.0
BELOW_GATING_DB = (6.0, 3.0, 1.0, 0.0)
VB1_SWEEP = (0.72, -0.12, -0.5e-3)      # from VB1 down, as the short form sweeps it

# THEORY
KNEE_SWING = 0.95       # the VCCS cell's fundamental swing at the peak load, a share of VCC
CLASS_B_PEAK = math.pi / 4
VCCS = vccs.Device(gm=0.1, vth=0.5, alpha=0.05)


class CharacteriseError(RuntimeError):
    pass


# INPUTS

def gating_drives(folder, corners):
    """gating_dbm of each corner's post.log in the short form's load-pull folder."""
    found = {}
    for corner in corners:
        path = Path(folder) / corner / "post.log"
        try:
            figures = spice.figures(path.read_text(), path)
        except OSError as error:
            raise CharacteriseError(f"{path}: can't be read ({error.strerror}); signoff run writes it") from None
        if "gating_dbm" not in figures:
            raise CharacteriseError(f"{path}: no figure gating_dbm")
        found[corner] = figures["gating_dbm"]
    return found


def points_of(summary_path):
    try:
        data = json.loads(Path(summary_path).read_text())
    except OSError as error:
        raise CharacteriseError(f"{summary_path}: can't be read ({error.strerror}); anole benches writes it") from None
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{summary_path}: not valid JSON ({error})") from None
    points = data.get("trajectory")
    if not isinstance(points, dict) or not points:
        raise CharacteriseError(f"{summary_path}: no trajectory points; anole benches writes them")
    return points


# DECK

def staircase(params, gating_dbm):
    """The drive levels in dBm and the PWL points of the EMF amplitude, held as the short form holds them."""
    levels = [SMALL_SIGNAL_DBM] + [gating_dbm - below for below in BELOW_GATING_DB]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise CharacteriseError(f"the gating drive of {gating_dbm:.2f} dBm lies too close to the small-signal step "
                                f"of {SMALL_SIGNAL_DBM:g} dBm")
    points, time = benchnet.staircase(params, levels)
    return levels, points, time


def deck(corner, params, point_id, points, stop):
    # ten digits, so that the last step reads as the gating drive within the bench's slack of 1e-6 dB
    pwl = "\n".join(f"+ {time:.10e} {amplitude:.10e}" for time, amplitude in points)
    step = 1 / params["f0_hz"] / params["points_per_period"]
    start, end, increment = VB1_SWEEP
    network = "\n".join(benchnet.load_lines("", "pin", point_id, "feed"))
    return f"""pa_unit load-pull at trajectory point {point_id}, {corner}
{spice.header(corner).rstrip()}
.include cell.spice
.include {BENCH}
.include {TRAJECTORY}

* SUPPLIES AND BIAS, AS IN THE SHORT FORM
VCC supply 0 {{vcc}}
VDD control 0 {{vdd}}
VB2 cascode 0 {{vb2}}
LVB2 cascode base2 {{feed_l}}
RVB2 cascode base2 {{feed_r}}
VB1 control base1 {{vdd - vb1}}

* SOURCE AND MATCH
VSTAIR level 0 PWL(
{pwl}
+ )
BSRC emf 0 V = v(level) * sin(omega0 * time)
RSRC emf source {{source_ohm}}
XMATCH source rfin input_match

* CELL AND THE POINT'S LOAD NETWORK
XPA rfin rfout base1 base2 0 pa_unit
VOUT rfout pin 0
VFEED supply feed 0
{network}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vb1 {start:g} {end:g} {increment:g}
let collector = i(vfeed)
meas dc vb1_q find v(base1) when collector={params['q1_quiescent_ma'] * 1e-3:.6e}
set bias1 = $&vb1_q
alterparam vb1 = $bias1
reset
wrdata loadpull_setup.txt f0 rs periods overdrive_db
tran {step:.6e} {stop:.6e} 0 {step:.6e}
let src = v(emf)
let drive = v(level)
let vout = v(rfout)
let iout = i(vout)
let ifeed = i(vfeed)
let vcc = v(supply)
let vb1 = v(base1)
let vb2 = v(base2)
let ib1 = i(vb1)
let ib2 = -i(vb2)
let b1 = v(xpa.b1)
wrdata loadpull_{point_id}.txt src drive vout iout ifeed vcc vb1 vb2 ib1 ib2 b1
.endc
.end
"""


# RUNS

def run_point(folder, cell, corner, params, point_id, gating_dbm):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cell.spice").write_text(cell)
    levels, points, stop = staircase(params, gating_dbm)
    spice.run(deck(corner, params, point_id, points, stop), folder, "run")
    f0, rs, periods, _ = loadpull.read_setup(folder)
    curve = loadpull.sweep(point_id, folder, f0, rs, periods)
    loadpull.write_steps(folder / f"loadpull_{point_id}_steps.csv", curve)
    step, at = loadpull.at_drive(point_id, curve, gating_dbm)
    spurs = curve["spur_dbc"][:step + 1]
    if np.max(spurs) > loadpull.SPUR_LIMIT_DBC:
        worst = int(np.argmax(spurs))
        raise CharacteriseError(f"{point_id}: the output holds {spurs[worst]:.1f} dBc between the harmonics of f0 at "
                                f"step {worst}, so the cell oscillates or has not settled")
    return {"p_out_dbm": float(at["p_out_dbm"]), "eta_pct": float(at["eta_pct"]),
            "gain_db": float(at["gain_db"]), "compression_db": float(at["compression_db"]),
            "vcb_v": float(loadpull.largest(curve["vcb_peak_v"], step, at["vcb_peak_v"])),
            "idc_ma": float(at["ifeed_ma"]), "gain_ss_db": float(curve["gain_db"][0])}


def collect(runs, corner, results, drive):
    """Each corner's step tables beside a post.log of its gating drive and every point's peak V_CB, laid out as the
    short form's corner folders, so that python -m anole.vcb reads the long form with --loads."""
    folder = Path(runs) / corner
    lines = [f"gating_dbm = {drive:.6g}"]
    for (case_corner, name), found in results.items():
        if case_corner != corner or "error" in found:
            continue
        shutil.copy(folder / name / f"loadpull_{name}_steps.csv", folder / f"loadpull_{name}_steps.csv")
        lines.append(f"vcb_peak_{name}_v = {found['vcb_v']:.6g}")
    (folder / "post.log").write_text("\n".join(lines) + "\n")


# THEORY ON THE SAME TRAJECTORY

def theory_curve(params, loads):
    """Efficiency and output power of the idealised VCCS cell at a fixed drive into each load (ohm), the drive set
    so that the swing at the first load is KNEE_SWING of VCC."""
    vcc = params["vcc_v"]

    def swing(amplitude):
        cell = vccs.Cell(VCCS, vcc, VCCS.vth, amplitude)
        return abs(vccs.solve(cell, loads[0]).voltage)

    low, high = 1e-3, 50.0
    if swing(high) < KNEE_SWING * vcc:
        raise CharacteriseError(f"the VCCS cell does not swing {KNEE_SWING:g} of VCC into {loads[0]:.2f} ohm")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if swing(middle) < KNEE_SWING * vcc else (low, middle)
    cell = vccs.Cell(VCCS, vcc, VCCS.vth, high)
    found = [vccs.solve(cell, load) for load in loads]
    return [point.efficiency * 100 for point in found], [10 * math.log10(point.p_out / 1e-3) for point in found]


def class_b(backoff_db):
    return 100 * CLASS_B_PEAK * 10 ** (-np.asarray(backoff_db) / 20)


# REPORT

def rows(params, points, results, corners):
    """One row per corner, port and point: the theory's back-off, the measured one against the peak point, the
    efficiency at the gating drive and the peak V_CB."""
    table = []
    for corner in corners:
        for port in PORTS:
            ids = sorted((name for name, point in points.items() if point["port"] == port),
                         key=lambda name: -points[name]["x"])
            peak = results.get((corner, ids[0]), {})
            for name in ids:
                found = results.get((corner, name), {})
                entry = {"corner": corner, "port": port, "id": name, "point": points[name]["name"],
                         "x": points[name]["x"], "backoff_db": -10 * math.log10(points[name]["x"])}
                if "error" in found or "error" in peak or not found or not peak:
                    entry["error"] = found.get("error") or peak.get("error") or "did not run"
                else:
                    entry.update(found)
                    entry["measured_backoff_db"] = peak["p_out_dbm"] - found["p_out_dbm"]
                table.append(entry)
    return table


def text_report(params, table, theory, command):
    lines = [f"Generated by {command}. Do not edit.", "",
             "Collector efficiency of the extracted pa_unit at the gating drive of each corner, at every trajectory "
             "point and both ports,",
             "beside ideal class B at the same measured back-off and the idealised VCCS cell of the theory at the "
             "theory's back-off.", "",
             f"{'corner':<10}{'port':<5}{'point':<15}{'x':>7}{'BO th dB':>10}{'BO dB':>8}{'Pout dBm':>10}"
             f"{'eta %':>8}{'class B %':>11}{'VCCS %':>8}{'V_CB V':>8}{'IDC mA':>8}"]
    for entry in table:
        head = (f"{entry['corner']:<10}{entry['port']:<5}{entry['point']:<15}{entry['x']:>7.4f}"
                f"{entry['backoff_db']:>10.2f}")
        if "error" in entry:
            lines.append(f"{head}  did not run ({entry['error']})")
            continue
        lines.append(f"{head}{entry['measured_backoff_db']:>8.2f}{entry['p_out_dbm']:>10.2f}{entry['eta_pct']:>8.2f}"
                     f"{float(class_b(entry['measured_backoff_db'])):>11.2f}{theory[entry['id']][0]:>8.2f}"
                     f"{entry['vcb_v']:>8.3f}{entry['idc_ma']:>8.1f}")
    return "\n".join(lines) + "\n"


def plot(path, table, theory, points, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(corners), figsize=(4.2 * len(corners), 3.8), sharey=True, squeeze=False)
    ids = sorted((name for name, point in points.items() if point["port"] == "y1"), key=lambda name: -points[name]["x"])
    theory_bo = [-10 * math.log10(points[name]["x"]) for name in ids]
    span = np.linspace(0, max(theory_bo) + 0.5, 50)
    for axis, corner in zip(axes[0], corners):
        for port, marker in zip(PORTS, ("o", "s")):
            ran = [entry for entry in table if entry["corner"] == corner and entry["port"] == port
                   and "error" not in entry]
            axis.plot([entry["measured_backoff_db"] for entry in ran], [entry["eta_pct"] for entry in ran],
                      marker=marker, markersize=3, label=f"extracted cell, port {port[1]}")
        axis.plot(span, class_b(span), "k--", linewidth=1, label="ideal class B")
        axis.plot(theory_bo, [theory[name][0] for name in ids], "g:", linewidth=1.5, label="VCCS cell, theory")
        axis.set_title(corner)
        axis.set_xlabel("back-off from the peak point (dB)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("collector efficiency at the gating drive (%)")
    axes[0][-1].legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=150, metadata={"Software": "anole characterise",
                                            "Description": "generated by python -m anole.characterise, do not edit"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.characterise",
                                     description="Load-pull of the extracted pa_unit along the whole trajectory")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--loadpull", default=str(LOADPULL), help="the short form's load-pull folder, for the "
                        "gating drive of each corner")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--out", help="writes the table to this file and the plot beside it (.png)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        spice.kit_root()
        params = design.load(args.design)
        for path in (BENCH, TRAJECTORY):
            if not path.is_file():
                raise CharacteriseError(f"{path} is missing; make views writes it")
        try:
            cell = Path(args.netlist).read_text()
        except OSError as error:
            raise CharacteriseError(f"{args.netlist}: can't be read ({error.strerror}); make views writes it") from None
        points = points_of(SUMMARY)
        drives = gating_drives(args.loadpull, args.corners)
        loads = [1 / chireix.admittances(points[name]["x"], params["b_ch_rl"], params["r_load_ohm"])[0]
                 for name in sorted(points, key=lambda name: -points[name]["x"]) if points[name]["port"] == "y1"]
        efficiency, _ = theory_curve(params, loads)
    except (design.DesignError, spice.SpiceError, vccs.SolverError, ValueError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    ordered = sorted(points, key=lambda name: (points[name]["port"], -points[name]["x"]))
    by_x = sorted({points[name]["x"] for name in points}, reverse=True)
    theory = {name: (efficiency[by_x.index(points[name]["x"])],) for name in points}
    cases = [(corner, name) for corner in args.corners for name in ordered]
    print(f"characterise: {len(cases)} load-pull transients ({len(ordered)} points at {len(args.corners)} corners), "
          f"gating drive {', '.join(f'{corner} {drives[corner]:.2f} dBm' for corner in args.corners)}", flush=True)
    runs = Path(args.runs)

    def describe(case, found):
        if "error" in found:
            return f"{case[0]} {case[1]}: did not run ({found['error']})"
        return (f"{case[0]} {case[1]} ({points[case[1]]['name']}): {found['p_out_dbm']:.2f} dBm, "
                f"{found['eta_pct']:.1f} %, V_CB {found['vcb_v']:.3f} V")

    results = spice.run_all(cases, lambda case: run_point(runs / case[0] / case[1], cell, case[0], params, case[1],
                                                          drives[case[0]]),
                            args.jobs, describe, (spice.SpiceError, loadpull.LoadpullError, CharacteriseError,
                                                  OSError))
    for corner in args.corners:
        collect(runs, corner, results, drives[corner])
    table = rows(params, points, results, args.corners)
    command = "python -m anole.characterise" + (f" --out {args.out}" if args.out else "")
    report = text_report(params, table, theory, command)
    print()
    print(report)
    failed = [entry for entry in table if "error" in entry]
    if args.out:
        out = Path(args.out)
        out.write_text(report)
        plot(out.with_suffix(".png"), table, theory, points, args.corners)
        print(f"characterise: wrote {out} and {out.with_suffix('.png')}")
    if failed:
        print(f"characterise: {len(failed)} of {len(table)} points did not run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
