"""Check of the drawn cascode base bypass loop against the limit that the design inputs state.

The drawn loop is the project's estimate of the bypass path (the worst row of build/pa_unit/paths.json, as
`python -m anole.inductance` gives it) plus the plate inductance that the kit's RF MIM model books for a plate of
the bypass MIM's size. cap_cmim, which the cell holds, models no inductance, and the study that sets the limit
inserts its loop in series with the whole bypass, plate included (doc/bypass_study.md). The loop passes while it
stays under bypass.loop_limit_ph. Where it does not, the check stands as OPEN only while signoff/pending lists
KEY; a missing estimate, limit or model line fails whatever the list says.
"""
import argparse
import re
import sys
from pathlib import Path

from anole import design, inductance, pending

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "cells" / "pa_unit.toml"
MODELS = Path("libs.tech") / "ngspice" / "models" / "capacitors_mod.lib"
KEY = "release1:loadpull:corners:bypass_loop"
CHECK = "bypass loop"

# .param lplate_val = {(A * (l/sf) + B*l/w) * 1e-12} in the cap_rfcmim subcircuit
PLATE = re.compile(r"^\s*\.param\s+lplate_val\s*=\s*\{\s*\(\s*([0-9.eE+-]+)\s*\*\s*\(\s*l\s*/\s*sf\s*\)\s*\+\s*"
                   r"([0-9.eE+-]+)\s*\*\s*l\s*/\s*w\s*\)\s*\*\s*1e-12\s*\}\s*$", re.I)


class LoopError(RuntimeError):
    pass


def models_file():
    return design.kit_file(MODELS, LoopError)


def plate_coefficients(path):
    """The pH per um of plate length and the pH per l/w of the kit's RF MIM plate inductance."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: the MIM models can't be read ({error.strerror})") from None
    found = [PLATE.match(line) for line in lines if re.match(r"^\s*\.param\s+lplate_val\b", line, re.I)]
    if not found:
        raise LoopError(f"{path}: no lplate_val line of the RF MIM model")
    if len(found) > 1:
        raise LoopError(f"{path}: {len(found)} lplate_val lines, expected one")
    if found[0] is None:
        raise LoopError(f"{path}: the lplate_val line does not read (A * (l/sf) + B*l/w) * 1e-12")
    per_um, per_ratio = float(found[0].group(1)), float(found[0].group(2))
    if not (per_um > 0 and per_ratio >= 0):
        raise LoopError(f"{path}: lplate_val coefficients {per_um:g} and {per_ratio:g} are not positive")
    return per_um, per_ratio


def plate_ph(width_um, length_um, coefficients):
    per_um, per_ratio = coefficients
    return per_um * length_um + per_ratio * length_um / width_um


def judge(paths_ph, plate, limit_ph):
    """Drawn loop in pH and the check's own verdict line. The loop must stay under the limit."""
    loop = paths_ph + plate
    if loop < limit_ph:
        return loop, f"{CHECK}: PASS"
    return loop, f"{CHECK}: FAIL (drawn loop {loop:.1f} pH is not under the limit of {limit_ph:g} pH)"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.loopcheck",
                                     description="The drawn bypass loop against the limit of the design inputs")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--paths", default=str(inductance.PATHS), help="path segments written by the layout "
                        "generator")
    parser.add_argument("--stack", help="KLayout 2.5D layer stack, .lyd25 (default: the kit's BEOL stack)")
    parser.add_argument("--models", help="the kit's capacitors_mod.lib (default: the kit's)")
    parser.add_argument("--pending", default=str(pending.PENDING), help="open-item list (default: signoff/pending)")
    args = parser.parse_args(argv)
    try:
        params = design.load(args.design)
        stack_path = Path(args.stack) if args.stack else inductance.stack_file()
        found = inductance.estimate(inductance.read_paths(args.paths), inductance.read_stack(stack_path))
        coefficients = plate_coefficients(args.models or models_file())
        listed = pending.reason(args.pending, KEY)
    except (design.DesignError, inductance.InductanceError, LoopError, pending.PendingError) as error:
        print(f"{CHECK}: {error}", file=sys.stderr)
        print(f"{CHECK}: FAIL ({error})")
        return 1

    bypass = found["bypass"]
    width, length = params["bypass_w_um"], params["bypass_l_um"]
    plate = plate_ph(width, length, coefficients)
    loop, line = judge(bypass["ph"], plate, params["loop_limit_ph"])
    print(f"bypass path, worst {bypass['row']}: {bypass['ph']:.1f} pH (from {args.paths})")
    print(f"MIM plate {width:g} x {length:g} um: {plate:.1f} pH ({coefficients[0]:g} pH per um of length "
          f"+ {coefficients[1]:g} pH times l/w, the kit's RF MIM model)")
    print(f"drawn loop {loop:.1f} pH against the limit of {params['loop_limit_ph']:g} pH (bypass.loop_limit_ph "
          f"of {args.design})")
    if line != f"{CHECK}: PASS":
        print(line.replace(f"{CHECK}: ", f"{CHECK}: measured ", 1))
    status, last = pending.verdict(CHECK, line, listed, KEY, args.pending)
    print(last)
    return status


if __name__ == "__main__":
    sys.exit(main())
