import argparse
import subprocess
import sys
from pathlib import Path

from anole import design, netlist


def build(args):
    root = Path(args.root).resolve()
    source = root / "cells" / f"{args.cell}.toml"
    target = netlist.write(source, root / "build" / args.cell)
    print(f"anole: wrote {target.relative_to(root)}")
    generator = root / "layout" / f"{args.cell}.py"
    if not generator.is_file():
        raise design.DesignError(f"{args.cell}: no layout generator at {generator}")
    gds = root / "build" / "gds" / f"{args.cell}.gds"
    result = subprocess.run([sys.executable, str(generator), "--design", str(source), "--out", str(gds)])
    if result.returncode != 0:
        raise design.DesignError(f"{args.cell}: the layout generator failed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anole", description="Outphasing PA unit cell sizing tool")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="render the netlist and draw the layout of a cell")
    command.add_argument("cell")
    command.add_argument("--root", default=".", help="project root (default: the current folder)")
    command.set_defaults(run=build)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except design.DesignError as error:
        print(f"anole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
