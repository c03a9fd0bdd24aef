import argparse
import math
import re
import shlex
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from anole import design, inductance, netlist, spice, stability

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "bypass_study"
PROGRAM = "python -m anole.bypass"

# GRID
MIM_PF = (1.1, 2.29, 4.6)
SERIES_OHM = (0.0, 2.0, 3.0, 5.0, 8.0, 12.0)
LEG_OHM = (3.0, 5.0, 10.0)
LEG_PF = (1.0, 2.0)
LOOP_PH = (0.0, 2.0, 4.0, 6.0, 8.0, 10.0, 15.0, 20.0, 25.0, 30.0, 40.0, 60.0)
CORNERS = stability.CORNERS
SIDE_STEP_UM = 0.1              # square MIM sides are rounded to this

# KIT RSIL ROWS
# MIM in pF against rsil length in um, about 5 ohm and today's 3 ohm at typical
RSIL_W_UM = 5.0
KIT_RSIL = ((1.1, 2.3), (2.29, 1.0))

# NETLIST EDIT
DAMPING = re.compile(r"^XRDAMP\s+VB2\s+BYP\s+GND\s+rsil\b", re.I)
BYPASS = re.compile(r"^XCBYP\s+BYP\s+(\S+)\s+cap_cmim\b", re.I)
LEG_NODE = "BYPLEG"


class BypassError(RuntimeError):
    pass


# NETWORKS

@dataclass(frozen=True)
class Mim:
    side_um: float

    @property
    def pf(self):
        return design.mim_pf(self.side_um, self.side_um)

    def instance(self, name, plus, minus):
        side = f"{self.side_um:g}e-6"
        return f"{name} {plus} {minus} cap_cmim w={side} l={side}"


@dataclass(frozen=True)
class Network:
    mim: Mim
    series_ohm: float = 0.0
    leg_ohm: float = 0.0
    leg: Mim | None = None
    rsil_l_um: float | None = None  # kit rsil of RSIL_W_UM in series instead of the ideal resistor

    @property
    def name(self):
        text = f"{self.mim.pf:.2f} pF"
        if self.leg is not None:
            return f"{text}, leg {self.leg_ohm:g} ohm + {self.leg.pf:.2f} pF"
        if self.rsil_l_um is not None:
            return f"{text}, rsil {RSIL_W_UM:g} x {self.rsil_l_um:g} um"
        if self.series_ohm:
            return f"{text}, series {self.series_ohm:g} ohm"
        return f"{text}, no resistor"

    @property
    def slug(self):
        text = f"mim{self.mim.side_um:g}um"
        if self.leg is not None:
            return f"{text}-leg{self.leg_ohm:g}ohm{self.leg.side_um:g}um"
        if self.rsil_l_um is not None:
            return f"{text}-rsil{RSIL_W_UM:g}x{self.rsil_l_um:g}um"
        return f"{text}-series{self.series_ohm:g}ohm"

    def lines(self, ground):
        """The bypass from VB2 to ground."""
        if self.rsil_l_um is not None:
            return [f"* BYPASS UNDER STUDY: {self.name}",
                    f"XRDAMP VB2 BYP GND rsil w={RSIL_W_UM:g}e-6 l={self.rsil_l_um:g}e-6",
                    self.mim.instance("XCBYP", "BYP", ground)]
        if self.leg is not None:
            return [f"* BYPASS UNDER STUDY: {self.name}, ideal resistor",
                    self.mim.instance("XCBYP", "VB2", ground),
                    f"RLEG VB2 {LEG_NODE} {self.leg_ohm:g}",
                    self.leg.instance("XCLEG", LEG_NODE, ground)]
        if self.series_ohm:
            return [f"* BYPASS UNDER STUDY: {self.name}, ideal resistor",
                    f"RDAMP VB2 BYP {self.series_ohm:g}",
                    self.mim.instance("XCBYP", "BYP", ground)]
        return [f"* BYPASS UNDER STUDY: {self.name}", self.mim.instance("XCBYP", "VB2", ground)]


def square_mim(pf):
    """The square cmim on the SIDE_STEP_UM grid whose capacitance is nearest pf."""
    a, b = design.MIM_PF_PER_UM2, 4 * design.MIM_PF_PER_UM
    exact = (-b + math.sqrt(b * b + 4 * a * pf)) / (2 * a)
    steps = round(exact / SIDE_STEP_UM)
    sides = [round(k * SIDE_STEP_UM, 6) for k in (steps - 1, steps, steps + 1)]
    side = min(sides, key=lambda s: abs(design.mim_pf(s, s) - pf))
    low, high = design.MIM_SIDE_UM
    if not low <= side <= high or design.mim_pf(side, side) > design.MIM_MAX_PF:
        raise BypassError(f"{pf} pF is outside what one cmim of the kit can hold")
    return Mim(side)


def networks():
    found = []
    for pf in MIM_PF:
        mim = square_mim(pf)
        found += [Network(mim, series_ohm=ohm) for ohm in SERIES_OHM]
        found += [Network(mim, leg_ohm=ohm, leg=square_mim(leg_pf)) for ohm in LEG_OHM for leg_pf in LEG_PF]
    found += [Network(square_mim(pf), rsil_l_um=length) for pf, length in KIT_RSIL]
    return found


def rsil_ohm(corner, runs):
    """DC resistance of each rsil of KIT_RSIL at one corner, from its own run folder."""
    lengths = [length for _, length in KIT_RSIL]
    lines = [f"rsil of the bypass study at {corner}", spice.header(corner).rstrip(), ""]
    for k, length in enumerate(lengths):
        lines += [f"VR{k} top{k} 0 1", f"XR{k} top{k} 0 0 rsil w={RSIL_W_UM:g}e-6 l={length:g}e-6"]
    lines += [".control", "set num_threads=1", "op"]
    for k in range(len(lengths)):
        lines += [f"let ohm{k} = -1 / i(vr{k})", f'echo "ohm{k} = $&ohm{k}"']
    lines += [".endc", ".end"]
    folder = Path(runs) / f"rsil-{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    found = spice.run("\n".join(lines) + "\n", folder, "rsil")
    values = spice.need(found, [f"ohm{k}" for k in range(len(lengths))], folder / "rsil.out")
    return dict(zip(lengths, values))


# NETLIST EDIT

def place(text, network, cell="pa_unit"):
    """Puts network in place of XRDAMP and XCBYP of the cell. The network's ground is XCBYP's lower node, which
    is BYPG once stability.rewrite has put the loop inductor under it."""
    lines = text.splitlines()
    start, end = netlist.cell_span(lines, cell, BypassError)

    body = range(start + 1, end)
    if any(LEG_NODE in lines[i].upper().split() for i in body):
        raise BypassError(f"node {LEG_NODE} is already used in {cell}")
    found = {}
    for name, pattern in (("XRDAMP", DAMPING), ("XCBYP", BYPASS)):
        rows = [i for i in body if lines[i].split()[:1] and lines[i].split()[0].upper() == name]
        if len(rows) != 1:
            raise BypassError(f"{cell} holds {len(rows)} {name} instances, expected 1")
        match = pattern.match(lines[rows[0]].strip())
        if not match:
            raise BypassError(f"line {rows[0] + 1}: {lines[rows[0]].strip()!r} is not the {name} of the bypass")
        found[name] = (rows[0], match)

    ground = found["XCBYP"][1].group(1)
    skipped = {found["XRDAMP"][0], found["XCBYP"][0]}
    first = min(skipped)
    edited = []
    for i, line in enumerate(lines):
        if i == first:
            edited += network.lines(ground)
        if i not in skipped:
            edited.append(line)
    return "\n".join(edited) + "\n"


# VERDICTS

def holds(least_re_zout):
    """Terminated stability of one run: the least Re(Zout) over the sweep is above 0 ohm."""
    if isinstance(least_re_zout, bool) or not isinstance(least_re_zout, (int, float)) \
            or not math.isfinite(least_re_zout):
        raise BypassError(f"least Re(Zout) {least_re_zout!r} is not a finite number")
    return least_re_zout > 0


def loop_verdicts(results, network, loops=LOOP_PH, corners=CORNERS):
    """Loop inductance against whether every corner holds. A run that did not run does not hold."""
    verdicts = {}
    for loop in loops:
        missing = [corner for corner in corners if (network, loop, corner) not in results]
        if missing:
            raise BypassError(f"no run of {network.name} at {loop:g} pH, {', '.join(missing)}")
        runs = [results[(network, loop, corner)] for corner in corners]
        verdicts[loop] = all(["error" not in run and holds(run["re_zout"][0]) for run in runs])
    return verdicts


def tolerated(verdicts):
    """The largest loop inductance that holds with every smaller one of the sweep, or None where the least fails."""
    if not verdicts:
        raise BypassError("no loop inductance to judge")
    largest = None
    for loop in sorted(verdicts):
        if not verdicts[loop]:
            break
        largest = loop
    return largest


def held_above(verdicts):
    """Loops above the tolerated one that hold all the same, which the picker does not credit."""
    limit = tolerated(verdicts)
    return [loop for loop in sorted(verdicts) if verdicts[loop] and (limit is None or loop > limit)]


# RUNS

def folder_name(network, loop, corner):
    return f"{network.slug}-{loop:g}pH-{corner}"


def gain_db(s21, frequencies, f0):
    index = int(np.argmin(np.abs(frequencies - f0)))
    if abs(frequencies[index] - f0) > 1e-6 * f0:
        raise BypassError(f"f0 = {f0 / 1e9:g} GHz is not a point of the sweep")
    return 20 * math.log10(abs(s21[index]))


def one_run(case, params, netlist_text, inductances, bench, runs):
    network, loop, corner = case
    current = params["q1_quiescent_ma"]
    folder = Path(runs) / folder_name(*case)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    values = {**inductances, "bypass": loop}
    cell = stability.rewrite(netlist_text, values, params["q1_devices"], params["q2_devices"], params["cell"])
    (folder / "cell.spice").write_text(place(cell, network, params["cell"]))
    title = f"{params['cell']} bypass study: {network.name}, loop {loop:g} pH, {corner}, {current:g} mA"
    found = spice.run(stability.deck(title, corner, bench, current, params), folder, "stability")
    bias, vb1 = spice.need(found, ["bias_ma", "vb1_v"], folder / "stability.out")
    if abs(bias - current) > stability.BIAS_TOLERANCE * current:
        raise BypassError(f"{folder}: the collector current is {bias:g} mA, not {current:g} mA")

    s = stability.read_sparameters(folder / stability.SWEEP_FILE)
    frequencies = stability.frequencies()
    try:
        stability.check_port_order(s["S_2_1"], s["S_1_2"], frequencies, params["f0_hz"])
    except stability.StabilityError as error:
        raise BypassError(f"{folder / stability.SWEEP_FILE}: {error}") from None
    mu = stability.mu_factor(s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"])
    re_zout = stability.output_impedance(s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"], s["S_3_3"]).real
    return {"bias_ma": bias, "mu": stability.least(mu, frequencies), "re_zout": stability.least(re_zout, frequencies),
            "gain_db": gain_db(s["S_2_1"], frequencies, params["f0_hz"]), "folder": folder.name}


def describe(case, result):
    network, loop, corner = case
    if "error" in result:
        return f"{network.name}, {loop:g} pH, {corner}: failed, {result['error']}"
    (mu, f_mu), (rz, f_rz) = result["mu"], result["re_zout"]
    return (f"{network.name}, {loop:g} pH, {corner}: least Re(Zout) {rz:.2f} ohm at {f_rz / 1e9:g} GHz, "
            f"least mu {mu:.3f} at {f_mu / 1e9:g} GHz, |S21| {result['gain_db']:.2f} dB")


# TABLE

def summary_rows(all_networks, results, loops=LOOP_PH, corners=CORNERS):
    rows = []
    for network in all_networks:
        verdicts = loop_verdicts(results, network, loops, corners)
        limit = tolerated(verdicts)
        row = {"network": network, "limit": limit, "above": held_above(verdicts)}
        if limit is not None:
            at_limit = [results[(network, limit, corner)] for corner in corners]
            row["gain_db"] = results[(network, limit, "typical")]["gain_db"]
            row["re_zout"] = min(result["re_zout"][0] for result in at_limit)
            row["mu"] = min(result["mu"][0] for result in at_limit)
        rows.append(row)
    return rows


def table(all_networks, results, inductances, current, command, rsil, loops=LOOP_PH, corners=CORNERS):
    lines = [
        f"Generated by {command}. Do not edit.",
        "",
        f"pa_unit schematic core at {current:g} mA in the stability deck of anole.stability, VB2 through its choke, "
        "1 to 100 GHz in 1 GHz steps.",
        f"Emitter return {inductances['emitter']:.1f} pH and output {inductances['output']:.1f} pH are held at the "
        "estimate of the drawn paths. The bypass loop is swept in series with the whole bypass.",
        "The MIMs are kit cmim instances. Every damping resistor is an ideal resistor of the bench, except in the "
        "rsil rows, which hold the kit's rsil.",
        "Gain is |S21| at f0 between the 50 ohm ports at RF_IN and RF_OUT of the deck, unmatched at either port.",
        "Every run folder is under build/bypass_study/.",
        "",
        "KIT RSIL, DC RESISTANCE IN OHM (run folders rsil-<corner>)",
        "",
        f"{'rsil':<16}" + "".join(f"{corner:>11}" for corner in corners),
    ]
    for length in sorted({length for values in rsil.values() for length in values}):
        size = f"{RSIL_W_UM:g} x {length:g} um"
        lines.append(f"{size:<16}" + "".join(f"{rsil[corner][length]:11.2f}" for corner in corners))

    lines += ["",
              "LARGEST LOOP INDUCTANCE WITH Re(Zout) > 0 AT EVERY CORNER",
              "It and every smaller loop of the sweep hold. Gain at typical, least figures over the corners.",
              "",
              f"{'network':<38}{'loop pH':>9}{'gain dB':>9}{'least Re(Zout)':>16}{'least mu':>10}  note"]
    for row in summary_rows(all_networks, results, loops, corners):
        note = ""
        if row["above"]:
            note = "also holds at " + ", ".join(f"{loop:g}" for loop in row["above"]) + " pH"
        if row["limit"] is None:
            lines.append(f"{row['network'].name:<38}{'none':>9}{'-':>9}{'-':>16}{'-':>10}  {note}".rstrip())
        else:
            lines.append(f"{row['network'].name:<38}{row['limit']:>9g}{row['gain_db']:9.2f}{row['re_zout']:16.2f}"
                         f"{row['mu']:10.3f}  {note}".rstrip())

    lines += ["",
              "EVERY RUN",
              "",
              f"{'network':<38}{'loop pH':>9}  {'corner':<10}{'least Re(Zout)':>16}{'at GHz':>8}"
              f"{'least mu':>10}{'at GHz':>8}{'gain dB':>9}  run folder"]
    for network in all_networks:
        for loop in loops:
            for corner in corners:
                case = (network, loop, corner)
                result = results[case]
                start = f"{network.name:<38}{loop:>9g}  {corner:<10}"
                if "error" in result:
                    lines.append(f"{start}{'failed to run':>16}  {folder_name(*case)}")
                    continue
                (mu, f_mu), (rz, f_rz) = result["mu"], result["re_zout"]
                lines.append(f"{start}{rz:16.2f}{f_rz / 1e9:8.0f}{mu:10.3f}{f_mu / 1e9:8.0f}"
                             f"{result['gain_db']:9.2f}  {result['folder']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Bypass networks of pa_unit against the loop "
                                     "inductance of the cascode base")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (default 4)")
    parser.add_argument("--design", default=str(stability.DESIGN))
    parser.add_argument("--netlist", default=str(stability.NETLIST))
    parser.add_argument("--paths", default=str(inductance.PATHS))
    parser.add_argument("--bench", default=str(stability.BENCH), help="include with source_ohm and subckt input_match")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--out", help="writes the table to this file")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        spice.kit_root()
        params = design.load(args.design)
        bench = stability.check_bench(args.bench)
        try:
            netlist_text = Path(args.netlist).read_text()
        except OSError as error:
            raise BypassError(f"{args.netlist}: the netlist can't be read ({error.strerror}); "
                              "make views writes it") from None
        stability.rewrite(netlist_text, None, params["q1_devices"], params["q2_devices"], params["cell"])
        place(netlist_text, networks()[0], params["cell"])
        inductances = inductance.inductances_ph(args.paths)
        rsil = {corner: rsil_ohm(corner, args.runs) for corner in CORNERS}
    except (design.DesignError, inductance.InductanceError, stability.StabilityError, spice.SpiceError,
            BypassError) as error:
        print(f"bypass: {error}", file=sys.stderr)
        print(f"bypass: FAIL ({error})")
        return 1

    all_networks = networks()
    cases = [(network, loop, corner) for network in all_networks for loop in LOOP_PH for corner in CORNERS]
    print(f"bypass: {len(all_networks)} networks, {len(LOOP_PH)} loops, {len(CORNERS)} corners, {len(cases)} runs "
          f"on {args.jobs} jobs; emitter {inductances['emitter']:.1f} pH and output {inductances['output']:.1f} pH "
          f"from {args.paths}, drawn bypass loop {inductances['bypass']:.1f} pH", flush=True)

    start = time.monotonic()
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(one_run, case, params, netlist_text, inductances, bench, args.runs): case
                   for case in cases}
        for done, future in enumerate(as_completed(futures), start=1):
            case = futures[future]
            try:
                results[case] = future.result()
            except (spice.SpiceError, stability.StabilityError, BypassError, OSError) as error:
                results[case] = {"error": str(error)}
            print(f"[{done}/{len(cases)}, {time.monotonic() - start:.0f} s] {describe(case, results[case])}",
                  flush=True)

    command = " ".join([PROGRAM, *map(shlex.quote, argv)])
    text = table(all_networks, results, inductances, params["q1_quiescent_ma"], command, rsil)
    print()
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)

    failed = [case for case in cases if "error" in results[case]]
    print(f"bypass: {len(cases)} runs in {time.monotonic() - start:.0f} s")
    if failed:
        print(f"bypass: FAIL ({len(failed)} of {len(cases)} runs failed to run; "
              f"first: {describe(failed[0], results[failed[0]])})")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
