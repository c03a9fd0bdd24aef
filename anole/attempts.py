import argparse
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from anole import inductance, netlist, smallsignal, spice, wiring
from anole.stability import least, mu_factor
from anole.tables import TableError, read_table

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "pa_unit.spice"
BENCH = ROOT / "build" / "pa_unit" / "bench.inc"
DECK = ROOT / "benches" / "smallsignal.sp"
RUNS = ROOT / "build" / "attempts"
CELL = "pa_unit"

CORNERS = ("typical", "slow_hot", "fast_cold")
SCALES = (0, 1)
GAIN_CORNERS = ("typical", "slow_hot")
LOADPULL_CORNER = "slow_hot"
LOADPULL_FIGURES = ("eta_peak_pct", "op1db_dbm", "gain_ss_peak_y1_db")

# NODES OF THE EXTRACTED CELL
OUTPUT = "RF_OUT"
GROUND = "GND"
Q1_BASE = "b1"
Q2_BASE = "VB2"
BYPASS_TOP = "byp"      # the MIM's plate on the rsil side


class AttemptError(ValueError):
    pass


# NETLIST EDITS

@dataclass(frozen=True)
class Shunt:
    """An ideal resistor in series with an ideal capacitor, and optionally a lossless loop, from node to ground."""
    name: str
    node: str
    ohm: float
    farad: float
    ground: str = GROUND
    henry: float = 0.0


@dataclass(frozen=True)
class Series:
    """An ideal resistor put in series with one pin of every instance of model whose pin sits on node."""
    name: str
    model: str
    pin: int            # from 1, in the instance's node list
    node: str
    ohm: float


def instance_nodes(words):
    """Node list and model of an X line: every word before the first key=value, less the last one."""
    end = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise AttemptError(f"instance {words[0]} has no nodes and model")
    return words[1:end - 1], words[end - 1]


def cell_body(text, cell=CELL):
    lines = wiring.joined(text.splitlines())
    start, end = netlist.cell_span([line for _, line in lines], cell, AttemptError)
    return lines, start, end


def nodes_and_names(lines, start, end):
    nodes = {word.lower() for word in lines[start][1].split()[2:] if "=" not in word}
    names = set()
    for _, line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        names.add(words[0].lower())
        kind = words[0][0].lower()
        if kind == "x":
            nodes.update(word.lower() for word in instance_nodes(words)[0])
        elif kind in "rcl" and len(words) >= 3:
            nodes.update(word.lower() for word in words[1:3])
    return nodes, names


def check_value(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise AttemptError(f"{label}: {value!r} is not a positive value")


def place(text, edits, cell=CELL):
    """The cell with every edit added. Each node an edit names must already be in the cell."""
    lines, start, end = cell_body(text, cell)
    nodes, names = nodes_and_names(lines, start, end)
    added = []

    def fresh(word):
        if word.lower() in names or word.lower() in nodes:
            raise AttemptError(f"{word} is already used in {cell}")
        names.add(word.lower())
        return word

    def known(node, edit):
        if node.lower() not in nodes:
            raise AttemptError(f"{edit.name}: node {node} is not in {cell}")
        return node

    for edit in edits:
        if isinstance(edit, Shunt):
            known(edit.node, edit)
            known(edit.ground, edit)
            check_value(f"{edit.name} resistance", edit.ohm)
            check_value(f"{edit.name} capacitance", edit.farad)
            inner = fresh(f"{edit.name}_rc")
            nodes.add(inner.lower())
            added += [f"{fresh('R' + edit.name)} {edit.node} {inner} {edit.ohm:.6g}"]
            if edit.henry:
                check_value(f"{edit.name} inductance", edit.henry)
                loop = fresh(f"{edit.name}_cl")
                nodes.add(loop.lower())
                added += [f"{fresh('C' + edit.name)} {inner} {loop} {edit.farad:.6g}",
                          f"{fresh('L' + edit.name)} {loop} {edit.ground} {edit.henry:.6g}"]
            else:
                added += [f"{fresh('C' + edit.name)} {inner} {edit.ground} {edit.farad:.6g}"]
        elif isinstance(edit, Series):
            known(edit.node, edit)
            check_value(f"{edit.name} resistance", edit.ohm)
            count = 0
            for i in range(start + 1, end):
                number, line = lines[i]
                words = line.split()
                if not words or words[0][0].lower() != "x":
                    continue
                pins, model = instance_nodes(words)
                if model.lower() != edit.model.lower() or len(pins) < edit.pin:
                    continue
                if pins[edit.pin - 1].lower() != edit.node.lower():
                    continue
                inner = fresh(f"{edit.name}_{count}")
                nodes.add(inner.lower())
                words[edit.pin] = inner
                lines[i] = (number, " ".join(words))
                added.append(f"{fresh(f'R{edit.name}_{count}')} {inner} {edit.node} {edit.ohm:.6g}")
                count += 1
            if not count:
                raise AttemptError(f"{edit.name}: no {edit.model} in {cell} has pin {edit.pin} on {edit.node}")
        else:
            raise AttemptError(f"{edit!r} is not an edit")

    body = [line for _, line in lines]
    inserted = ["* IDEAL ELEMENTS OF THE ATTEMPT, CAPACITORS AND LOOPS LOSSLESS", *added] if added else []
    return "\n".join(body[:end] + inserted + body[end:]) + "\n"


def mid_nodes(text, cell=CELL):
    """The collector net of every Q1 (npn13G2 with its base on b1), each shared with the emitter of one Q2."""
    lines, start, end = cell_body(text, cell)
    collectors, emitters = [], []
    for _, line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        pins, model = instance_nodes(words)
        if model.lower() != "npn13g2" or len(pins) < 3:
            continue
        if pins[1].lower() == Q1_BASE.lower():
            collectors.append(pins[0])
        elif pins[1].lower() == Q2_BASE.lower():
            emitters.append(pins[2])
    if not collectors or sorted(n.lower() for n in collectors) != sorted(n.lower() for n in emitters):
        raise AttemptError(f"{cell}: Q1 collectors {', '.join(collectors) or 'none'} do not pair with Q2 emitters "
                           f"{', '.join(emitters) or 'none'}")
    return collectors


# ATTEMPTS

def attempts(text):
    """Every attempt as a name, a short description and its edits; 'as drawn' first."""
    rows = mid_nodes(text)
    study = [Shunt("ATT_OUT", OUTPUT, 202, 1e-12), Shunt("ATT_B1", Q1_BASE, 797, 2e-12)]
    leg = [Shunt("ATT_LEG", Q2_BASE, 5, 2e-12)]
    return [
        ("as-drawn", "the extracted cell as it is", []),
        ("study", "202 ohm + 1 pF from RF_OUT, 797 ohm + 2 pF from b1", study),
        ("study-byp5", "the same, and 1.8 ohm more before the bypass MIM (5.0 ohm at typical)",
         study + [Series("ATT_BYP", "cap_cmim", 1, BYPASS_TOP, 1.8)]),
        ("leg", "5 ohm + 2 pF from VB2 to ground, with no loop of its own", leg),
        ("leg-20pH", "the same leg with a lossless 20 pH loop of its own",
         [Shunt("ATT_LEG", Q2_BASE, 5, 2e-12, henry=20e-12)]),
        ("leg-out", "the leg without loop, and 100 ohm + 1 pF from RF_OUT",
         leg + [Shunt("ATT_OUT", OUTPUT, 100, 1e-12)]),
        ("q2-base-r", "16 ohm in series with every Q2 base (2 ohm for the eight)",
         [Series("ATT_Q2B", "npn13g2", 2, Q2_BASE, 16)]),
        ("mid-shunt", f"60 ohm + 1 pF from each of the {len(rows)} mid nodes",
         [Shunt(f"ATT_MID{k}", node, 60, 1e-12) for k, node in enumerate(rows)]),
    ]


# MEASURES

def least_mu(results):
    """The least mu and its key over results (key -> mu); the first one wins a tie."""
    if not results:
        raise AttemptError("no mu to compare")
    for key, value in results.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AttemptError(f"{key}: mu {value!r} is not a finite number")
    key = min(results, key=lambda name: results[name])
    return results[key], key


def unconditional(mu):
    if isinstance(mu, bool) or not isinstance(mu, (int, float)) or not math.isfinite(mu):
        raise AttemptError(f"mu {mu!r} is not a finite number")
    return mu > 1


# RUNS

def cell_text(plain, edits, scale, inductances):
    loaded = plain if scale == 0 else wiring.rewrite(plain, None, {k: scale * v for k, v in inductances.items()})
    return place(loaded, edits)


def small_signal(text, folder, corner):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cell = folder / "cell.spice"
    cell.write_text(text)
    spice.run(spice.bench(DECK, corner, cell, ROOT), folder, "smallsignal")
    found = smallsignal.figures(folder)
    found.update(output_side(folder / "smallsignal_sp.txt"))
    return found


def output_side(path):
    """Source-side mu and the largest |S22|. Load-side mu can stay well above 0 while the output port itself
    reflects more than it receives, so both are kept."""
    _, table = read_table(path, smallsignal.SPARAMETERS)
    s = {name: table[f"{name}r"] + 1j * table[f"{name}i"] for name in ("s11", "s12", "s21", "s22")}
    hz = table["hz"]
    mu_source, at = least(mu_factor(s["s22"], s["s21"], s["s12"], s["s11"]), hz)
    reflection = np.abs(s["s22"])
    index = int(np.argmax(reflection))
    return {"mu_source_min": mu_source, "mu_source_min_ghz": at / 1e9,
            "s22_max": float(reflection[index]), "s22_max_ghz": float(hz[index] / 1e9)}


def load_pull(text, folder, corner):
    found = wiring.loadpull(text, folder, corner)
    return {key: found[key] for key in LOADPULL_FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.attempts",
                                     description="Attempts at unconditional stability of the extracted pa_unit")
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted cell netlist")
    parser.add_argument("--paths", default=str(inductance.PATHS), help="path segments of the inductance estimate")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=4, choices=(1, 2, 3, 4), help="ngspice runs at once")
    parser.add_argument("--only", nargs="+", help="attempt names to run (default: every attempt)")
    parser.add_argument("--loadpull", action="store_true",
                        help=f"also one load-pull per attempt at {LOADPULL_CORNER}, without inductance")
    parser.add_argument("--out", help="write the table to this file as well")
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        spice.kit_root()
        if not BENCH.is_file():
            raise AttemptError(f"{BENCH} is missing; make views writes it")
        try:
            plain = Path(args.netlist).read_text()
        except OSError as error:
            raise AttemptError(f"{args.netlist}: the netlist can't be read ({error.strerror})") from None
        inductances = inductance.inductances_ph(args.paths)
        chosen = attempts(plain)
        if args.only:
            unknown = set(args.only) - {name for name, _, _ in chosen}
            if unknown:
                raise AttemptError(f"no attempt {', '.join(sorted(unknown))}")
            chosen = [row for row in chosen if row[0] in args.only]
        cells = {(name, scale): cell_text(plain, edits, scale, inductances)
                 for name, _, edits in chosen for scale in SCALES}
    except (AttemptError, wiring.WiringError, inductance.InductanceError, spice.SpiceError) as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1

    print("inductance at 1x: " + ", ".join(f"{name} {value:.1f} pH" for name, value in inductances.items())
          + " (anole.wiring rewrite, inductance only, on the extracted netlist)", flush=True)
    runs = Path(args.runs)
    jobs = [("ss", name, corner, scale) for name, _, _ in chosen for scale in SCALES for corner in CORNERS]
    if args.loadpull:
        jobs += [("lp", name, LOADPULL_CORNER, 0) for name, _, _ in chosen]

    def folder(job):
        kind, name, corner, scale = job
        return runs / (f"{name}-{corner}-{scale}x" if kind == "ss" else f"{name}-{corner}-loadpull")

    def work(job):
        kind, name, corner, scale = job
        text = cells[name, scale]
        return small_signal(text, folder(job), corner) if kind == "ss" else load_pull(text, folder(job), corner)

    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(work, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            job = futures[future]
            try:
                results[job] = future.result()
                found = results[job]
                if job[0] == "ss":
                    line = (f"least mu {found['mu_min']:.3f} at {found['mu_min_ghz']:.0f} GHz, "
                            f"gain into peak_y1 {found['gain_peak_y1_db']:.2f} dB")
                else:
                    line = ", ".join(f"{key} {value:.2f}" for key, value in found.items())
            except (spice.SpiceError, TableError, wiring.WiringError, AttemptError,
                    OSError) as error:
                results[job] = {"error": str(error)}
                line = f"FAILED, {error}"
            print(f"[{done}/{len(jobs)}] {folder(job).name}: {line} ({time.monotonic() - began:.0f} s)", flush=True)

    text = table(chosen, results, args.loadpull)
    print()
    print(text)
    if args.out:
        Path(args.out).write_text(text + "\n")
    failed = [job for job in jobs if "error" in results[job]]
    print(f"\nattempts: {len(jobs)} runs, {len(failed)} failed, {time.monotonic() - began:.0f} s")
    return 1 if failed else 0


def table(chosen, results, loadpull):
    def mu(name, corner, scale):
        found = results.get(("ss", name, corner, scale), {"error": ""})
        return "failed" if "error" in found else f"{found['mu_min']:.3f} @ {found['mu_min_ghz']:.0f}"

    def gain(name, corner):
        found = results.get(("ss", name, corner, 0), {"error": ""})
        return "failed" if "error" in found else f"{found['gain_peak_y1_db']:.2f}"

    lines = ["least mu, 1 to 100 GHz, at GHz; gain into peak_y1 in dB, without inductance",
             f"{'attempt':<12}" + "".join(f"{c + ' ' + str(s) + 'x':>17}" for s in SCALES for c in CORNERS)
             + "".join(f"{'gain ' + c:>15}" for c in GAIN_CORNERS) + f"{'mu > 1':>8}"]
    for name, _, _ in chosen:
        values = {}
        for scale in SCALES:
            for corner in CORNERS:
                found = results.get(("ss", name, corner, scale), {"error": ""})
                if "error" not in found:
                    values[corner, scale] = found["mu_min"]
        complete = len(values) == len(CORNERS) * len(SCALES)
        verdict = ("yes" if unconditional(least_mu(values)[0]) else "no") if complete else "unknown"
        lines.append(f"{name:<12}" + "".join(f"{mu(name, c, s):>17}" for s in SCALES for c in CORNERS)
                     + "".join(f"{gain(name, c):>15}" for c in GAIN_CORNERS) + f"{verdict:>8}")
    lines += ["", "source-side mu, least at GHz; largest |S22| at GHz",
              f"{'attempt':<12}" + "".join(f"{c + ' ' + str(s) + 'x':>17}" for s in SCALES for c in CORNERS)
              + f"{'|S22| 1x':>16}"]
    for name, _, _ in chosen:
        cells, worst = [], None
        for scale in SCALES:
            for corner in CORNERS:
                found = results.get(("ss", name, corner, scale), {"error": ""})
                if "error" in found:
                    cells.append("failed")
                    continue
                cells.append(f"{found['mu_source_min']:.3f} @ {found['mu_source_min_ghz']:.0f}")
                if scale == 1 and (worst is None or found["s22_max"] > worst[0]):
                    worst = (found["s22_max"], found["s22_max_ghz"])
        reflection = "failed" if worst is None else f"{worst[0]:.3f} @ {worst[1]:.0f}"
        lines.append(f"{name:<12}" + "".join(f"{cell:>17}" for cell in cells) + f"{reflection:>16}")
    if loadpull:
        lines += ["", f"load-pull at {LOADPULL_CORNER} without inductance",
                  f"{'attempt':<12}{'peak eff. %':>13}{'OP1dB dBm':>11}{'gain ss dB':>12}"]
        for name, _, _ in chosen:
            found = results.get(("lp", name, LOADPULL_CORNER, 0), {"error": ""})
            if "error" in found:
                lines.append(f"{name:<12}{'failed':>13}")
            else:
                lines.append(f"{name:<12}{found['eta_peak_pct']:13.2f}{found['op1db_dbm']:11.2f}"
                             f"{found['gain_ss_peak_y1_db']:12.2f}")
    lines += ["", "attempts:"] + [f"  {name}: {description}" for name, description, _ in chosen]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
