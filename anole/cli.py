import argparse
import sys
from pathlib import Path

from anole import benchnet, design, spice, theory, vccs, views


def project(args):
    root = Path(args.root).resolve()
    if not root.is_dir():
        raise design.DesignError(f"--root {args.root}: no such folder")
    cell = getattr(args, "cell", None)
    if cell is not None and not design.CELL_NAME.fullmatch(cell):
        raise design.DesignError(f"cell {cell!r} is not a cell name (a letter, then letters, digits or _)")
    return root


def build(args):
    root = project(args)
    for line in views.report(views.build(root, args.cell)):
        print(f"anole: {line}")


def benches(args):
    root = project(args)
    source = root / "cells" / f"{args.cell}.toml"
    extracted = root / "build" / "extracted" / f"{args.cell}.spice"
    netlist_path = Path(args.netlist).resolve() if args.netlist else extracted
    out_dir = root / "build" / args.cell
    report = benchnet.write(source, netlist_path, out_dir, root=root)
    print(f"anole: {args.cell} at typical from {netlist_path.relative_to(root) if netlist_path.is_relative_to(root) else netlist_path}: "
          f"output {report['y_out_ms'][0]:.2f} {report['y_out_ms'][1]:+.2f}j mS, "
          f"input {report['z_in_ohm'][0]:.2f} {report['z_in_ohm'][1]:+.2f}j ohm, VB1 {report['vb1_v']:.4f} V")
    for name, load in report["loads"].items():
        print(f"anole:   {name:8s} pin target {load['target_ms'][0]:7.2f} {load['target_ms'][1]:+7.2f}j mS, "
              f"R {load['r_load_ohm']:6.2f} ohm, tuned by {load['kind']}")
    match = report["match"]
    print(f"anole:   match {match['series']['kind']} in series, {match['shunt']['kind']} in shunt at the "
          f"{match['shunt_at']} side, loss {report['match_loss_db']:.2f} dB, "
          f"gain {min(report['gain_db'].values()):.2f} dB into the peak-power loads")
    print(f"anole: wrote {(out_dir / 'bench.inc').relative_to(root)}")


def theory_command(args):
    root = project(args)
    if args.b is None or args.rl is None:
        values = design.load(root / "cells" / "pa_unit.toml")
        b = values["b_ch_rl"] if args.b is None else args.b
        r_load = values["r_load_ohm"] if args.rl is None else args.rl
    else:
        b, r_load = args.b, args.rl
    data = theory.report(b, r_load, pair=not args.no_pair)
    print(theory.as_json(data) if args.json else theory.text(data))
    if args.plots != "none":
        folder = Path(args.plots) if Path(args.plots).is_absolute() else root / args.plots
        for path in theory.plots(folder):
            print(f"anole: wrote {path}", file=sys.stderr if args.json else sys.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anole", description="Outphasing PA unit cell sizing tool")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="render the netlist and draw the layout of a cell")
    command.add_argument("cell")
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.set_defaults(run=build)
    command = commands.add_parser("benches", help="size the bench networks and the input match of a cell")
    command.add_argument("cell")
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.add_argument("--netlist", help="netlist to characterise (default: build/extracted/CELL.spice)")
    command.set_defaults(run=benches)
    command = commands.add_parser("theory", help="print the Chireix and SILC figures of a combiner and plot them")
    command.add_argument("--b", type=float, help="B_CH R_L in (0, 1] (default: the design's)")
    command.add_argument("--rl", type=float, help="R_L in ohm (default: the design's)")
    command.add_argument("--json", action="store_true", help="print the figures as JSON")
    command.add_argument("--no-pair", action="store_true", help="leave out the VCCS pair simulation")
    command.add_argument("--plots", default="build/theory", help="folder for the plots, drawn at the dissertation's b of 0.6 and 0.8, or none "
                         "(default: build/theory)")
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.set_defaults(run=theory_command)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, benchnet.BenchError, spice.SpiceError, vccs.SolverError, ValueError) as error:
        print(f"anole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
