import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from anole import design, loadpull, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "cells" / "pa_unit.toml"
DECK = ROOT / "benches" / "loadpull.sp"
BENCH = ROOT / "build" / "pa_unit" / "bench.inc"
NETLIST = ROOT / "build" / "extracted" / "pa_unit.spice"
RUNS = ROOT / "build" / "convergence"

# Figures judged, with the largest change allowed at the next finer setting
JUDGED = {"op1db_dbm": 0.05, "psat_dbm": 0.05, "eta_peak_pct": 0.1, "eta_backoff_pct": 0.1}
SHOWN = ("am_pm_deg", "vcb_peak_v", "gating_dbm")


class ConvergenceError(RuntimeError):
    pass


def replace_once(text, pattern, line, source):
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise ConvergenceError(f"{source}: {len(found)} lines match {pattern!r}, expected 1")
    return re.sub(pattern, line, text, flags=re.M)


def bench_with(text, points, reltol, f0, source=BENCH):
    text = replace_once(text, r"^\.csparam tmax=.*$", f".csparam tmax={1 / (f0 * points):.6e}", source)
    return replace_once(text, r"^\.options reltol=.*$", f".options reltol={reltol:g}", source)


def folder_name(corner, points, reltol):
    return f"{corner}-T{points}-reltol{reltol:g}"


def one_run(corner, points, reltol, f0, bench_text, netlist, runs, simulate=True):
    # The run folder stands in for the project's root, so the deck includes its own copy of bench.inc.
    folder = Path(runs) / folder_name(corner, points, reltol)
    if not simulate:
        log = folder / "loadpull.out"
        if not log.is_file():
            raise ConvergenceError(f"{log}: no ngspice log")
        errors = spice.problems(log.read_text())
        if errors:
            raise ConvergenceError(f"ngspice failed in {folder / 'loadpull.sp'}: {errors[0].strip()}")
        return loadpull.figures(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "build" / "pa_unit").mkdir(parents=True)
    (folder / "build" / "pa_unit" / "bench.inc").write_text(bench_with(bench_text, points, reltol, f0))
    spice.run(spice.bench(DECK, corner, netlist, root=folder), folder, "loadpull")
    return loadpull.figures(folder)


def changes(settings, results, points_list, reltols):
    """Each figure's change to the next finer time step and to the next tighter tolerance."""
    rows = []
    for points, reltol in settings:
        for kind, finer in (("step", _next(points_list, points)), ("reltol", _next(reltols, reltol))):
            if finer is None:
                continue
            other = (finer, reltol) if kind == "step" else (points, finer)
            if other not in results or (points, reltol) not in results:
                continue
            delta = {name: results[other][name] - results[(points, reltol)][name] for name in (*JUDGED, *SHOWN)}
            settled = all(abs(delta[name]) < limit for name, limit in JUDGED.items())
            rows.append(((points, reltol), other, delta, settled))
    return rows


def _next(values, value):
    index = values.index(value)
    return values[index + 1] if index + 1 < len(values) else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.convergence",
                                     description="Load-pull figures of one corner against time step and tolerance")
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--points", nargs="+", type=int, default=[50, 100, 200, 400],
                        help="largest time steps as points per period, coarse to fine")
    parser.add_argument("--reltol", nargs="+", type=float, default=[1e-3, 1e-4, 1e-5],
                        help="transient tolerances, loose to tight")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--tables-only", action="store_true", help="read the tables of an earlier study again")
    parser.add_argument("--out", help="also write the table to this file")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.points != sorted(set(args.points)) or min(args.points) < 1:
        parser.error("--points must rise, each at least 1")
    if args.reltol != sorted(set(args.reltol), reverse=True) or min(args.reltol) <= 0:
        parser.error("--reltol must fall, each above 0")

    try:
        params = design.load(DESIGN)
        bench_text = Path(args.bench).read_text()
        bench_with(bench_text, args.points[0], args.reltol[0], params["f0_hz"], args.bench)
    except (OSError, design.DesignError, ConvergenceError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1

    settings = [(points, reltol) for points in args.points for reltol in args.reltol]
    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(one_run, args.corner, points, reltol, params["f0_hz"], bench_text, args.netlist,
                               args.runs, not args.tables_only): (points, reltol) for points, reltol in settings}
        for done, future in enumerate(as_completed(futures), start=1):
            setting = futures[future]
            try:
                results[setting] = future.result()
                state = ", ".join(f"{name} {results[setting][name]:.3f}" for name in JUDGED)
            except (spice.SpiceError, loadpull.LoadpullError, ConvergenceError, OSError) as error:
                failures[setting] = str(error)
                state = f"failed, {error}"
            print(f"[{done}/{len(settings)}] T/{setting[0]} reltol {setting[1]:g}: {state}", flush=True)

    netlist = Path(args.netlist).resolve()
    shown = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    lines = report(args.corner, shown, settings, results, failures, args.points, args.reltol)
    print()
    print("\n".join(lines))
    if args.out:
        command = " ".join(["python -m anole.convergence", *(argv if argv is not None else sys.argv[1:])])
        Path(args.out).write_text(f"# Generated by {command}. Do not edit.\n" + "\n".join(lines) + "\n")
    return 1 if failures else 0


def report(corner, netlist, settings, results, failures, points_list, reltols):
    names = list(JUDGED) + list(SHOWN)
    lines = [f"load-pull of {corner} on {netlist}",
             f"{'step':>7}{'reltol':>8}" + "".join(f"{name:>17}" for name in names)]
    for setting in settings:
        points, reltol = setting
        if setting in failures:
            lines.append(f"{'T/' + str(points):>7}{reltol:>8g}  failed: {failures[setting]}")
            continue
        lines.append(f"{'T/' + str(points):>7}{reltol:>8g}"
                     + "".join(f"{results[setting][name]:17.3f}" for name in names))
    lines += ["", "change at the next finer setting (limits "
              + ", ".join(f"{name} {limit:g}" for name, limit in JUDGED.items()) + ")"]
    for (points, reltol), (finer_points, finer_reltol), delta, settled in changes(settings, results, points_list,
                                                                                   reltols):
        lines.append(f"T/{points} {reltol:g} to T/{finer_points} {finer_reltol:g}: "
                     + ", ".join(f"{name} {delta[name]:+.3f}" for name in names)
                     + ("  settled" if settled else "  NOT SETTLED"))
    return lines


if __name__ == "__main__":
    sys.exit(main())
