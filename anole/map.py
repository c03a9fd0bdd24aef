"""Map of gain, efficiency, bias power and V_CB of the extracted pa_unit over emitter count, Q1 current and cascode
base voltage.

Each point is a project tree of its own under build/map/, drawn, extracted and given its bench networks as make
views does, and run through the sign-off benches outside signoff: the smallsignal bench at the three RF corners and
its ten mismatch samples at slow_hot, the load-pull at slow_hot and fast_cold, and the base currents at rest at all
four corners, with Q2's also from a copy of the HBT model without avalanche.
"""
import argparse
import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from anole import design, loadpull, sizing, smallsignal, spice, stability

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "cells" / "pa_unit.toml"
RUNS = ROOT / "build" / "map"
BIN = Path(sys.executable).parent

# GRID
EMITTERS = (56, 64, 72, 80)
CURRENTS_MA = (9.0, 11.0, 13.0)
CASCODE_V = (1.4, 1.5)
NX = 8
RF_CORNERS = ("typical", "slow_hot", "fast_cold")
BIAS_CORNERS = ("typical", "slow_hot", "fast_cold", "leaky_hot")
SAMPLES = 10
SAMPLE_CORNER = "slow_hot"

# BIAS POWER, AS IN "ANOLE-DRIVE ARCHITECTURE", SECTION FEASIBILITY ON THE SCHEMATIC
WORST_SAMPLE = 1.072        # Q1 current of the worst mismatch sample of the reference, follower and Q1
STANDING_UW = 7.0           # follower and buffer standing currents

# MODEL WITHOUT AVALANCHE
MODELS = Path("libs.tech") / "ngspice" / "models"
AVALANCHE = re.compile(r"^(\+\s*avc1\s*=\s*)\S+", re.M)


class MapError(RuntimeError):
    pass


# POINTS

def point_name(emitters, current_ma, cascode_v):
    return f"e{emitters}-i{current_ma:g}-v{cascode_v:g}"


def cell_text(emitters, current_ma, cascode_v):
    """The design inputs with the point's device count, Q1 current and cascode base voltage."""
    if emitters % NX:
        raise MapError(f"{emitters} emitters is not a whole number of Nx = {NX} devices")
    text = DESIGN.read_text()
    for key, value in (("q1_devices", emitters // NX), ("q2_devices", emitters // NX), ("nx", NX),
                       ("q1_quiescent_ma", current_ma), ("vb2_v", cascode_v)):
        pattern = re.compile(rf"^{key}\s*=\s*[^#\n]*", re.M)
        if len(pattern.findall(text)) != 1:
            raise MapError(f"{DESIGN}: {key} is not given exactly once")
        text = pattern.sub(f"{key} = {value!r} ", text)
    design.check(tomllib.loads(text))
    return text


def tree(folder, text):
    """A project tree for one point: its design inputs, and links to the project's templates, layout generator,
    benches and sign-off files."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "cells").mkdir(parents=True)
    (folder / "cells" / "pa_unit.toml").write_text(text)
    for name in ("templates", "layout", "benches"):
        (folder / name).symlink_to(ROOT / name)
    (folder / "signoff").mkdir()
    for name in ("pa_unit.toml", "pa_unit.limits.toml"):
        (folder / "signoff" / name).symlink_to(ROOT / "signoff" / name)
    return folder


def views(folder):
    """make views in the point's tree: build, extraction and bench networks."""
    for command in ([str(BIN / "anole"), "build", "pa_unit", "--root", str(folder)],
                    ["signoff", "extract", "signoff/pa_unit.toml"],
                    [str(BIN / "anole"), "benches", "pa_unit", "--root", str(folder)]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            lines = [line for line in (result.stderr + result.stdout).splitlines() if line.strip()]
            raise MapError(f"{folder.name}: {' '.join(command[:3])} failed: {lines[-1] if lines else 'no message'}")


# HEADERS

def sample_header(corner, seed):
    """The corner's header with every mismatch library and a seed, as signoff runs a sample."""
    text = spice.header(corner)
    text = re.sub(r"^(\.lib \S+ (?:mos|res|cap|hbt)_\w+?)$", r"\1_mismatch", text, flags=re.M)
    return text.replace(".temp", f".option seed={seed}\n.temp", 1)


def quiet_header(corner, folder):
    """The corner's header with the HBT models taken from a copy whose avalanche coefficient avc1 is 0."""
    models = spice.kit_root() / MODELS
    local = Path(folder) / "models"
    local.mkdir(parents=True, exist_ok=True)
    # ngspice looks for an include beside the run rather than beside the library, so the copy names its cards in
    # full
    corner_lib = (models / "cornerHBT.lib").read_text(encoding="latin-1")
    for name in ("sg13g2_hbt_mod.lib", "sg13g2_hbt_mod_mismatch.lib", "sg13g2_hbt_stat.lib"):
        target = (local / name).resolve() if name != "sg13g2_hbt_stat.lib" else models / name
        corner_lib = re.sub(rf"^\.include\s+{re.escape(name)}\s*$", f".include {target}", corner_lib, flags=re.M)
    (local / "cornerHBT.lib").write_text(corner_lib, encoding="latin-1")
    for name in ("sg13g2_hbt_mod.lib", "sg13g2_hbt_mod_mismatch.lib"):
        # the kit's cards hold latin-1 text (a micro sign), which passes through unchanged
        card = (models / name).read_text(encoding="latin-1")
        found = AVALANCHE.findall(card)
        if not found:
            raise MapError(f"{models / name}: no avc1 line, so the avalanche can't be taken out")
        (local / name).write_text(AVALANCHE.sub(r"\g<1>0", card), encoding="latin-1")
    text = spice.header(corner)
    lines = [line.replace(str(models / "cornerHBT.lib"), str((local / "cornerHBT.lib").resolve())) for line in
             text.splitlines()]
    if not any(str(local) in line for line in lines):
        raise MapError(f"the {corner} header holds no cornerHBT.lib line")
    return "\n".join(lines) + "\n"


def bench(deck, header, netlist, root):
    lines = Path(deck).read_text().splitlines()
    body = [line.replace("$ROOT", str(Path(root).resolve())) for line in lines[1:]]
    return "\n".join([lines[0], header.rstrip(), f".include {Path(netlist).resolve()}", *body]) + "\n"


def bias_deck(header, root, netlist, target_ma):
    start, stop, step = stability.VB1_SWEEP
    return "\n".join([
        "pa_unit base currents at rest",
        header.rstrip(),
        f".include {Path(netlist).resolve()}",
        f".include {(Path(root) / 'build' / 'pa_unit' / 'bench.inc').resolve()}",
        "VVCC supply 0 {vcc}",
        f"VVB1 vb1 0 {start:g}",
        "VVB2 vb2 0 {vb2}",
        "RSRC source 0 {source_ohm}",
        "XMATCH source rfin input_match",
        "XPA rfin rfout vb1 vb2 0 pa_unit",
        "LFEED supply rfout 1u",
        ".control",
        "set num_threads=1",
        *spice.collector_search(start, stop, step, target_ma),
        "let ib1 = -i(vvb1) * 1e6",
        "let ib2 = -i(vvb2) * 1e6",
        'echo "ib1_ua = $&ib1"',
        'echo "ib2_ua = $&ib2"',
        ".endc",
        ".end",
    ]) + "\n"


# RUNS OF ONE POINT

def jobs(folder, current_ma):
    """Every ngspice run of one point as (name, deck, post) with post reading the run's figures."""
    folder = Path(folder)
    netlist = folder / "build" / "extracted" / "pa_unit.spice"
    small, pull = ROOT / "benches" / "smallsignal.sp", ROOT / "benches" / "loadpull.sp"
    found = []
    for corner in RF_CORNERS:
        found.append((f"smallsignal-{corner}", bench(small, spice.header(corner), netlist, folder),
                      smallsignal.figures))
    for seed in range(1, SAMPLES + 1):
        found.append((f"smallsignal-{SAMPLE_CORNER}-sample-{seed}",
                      bench(small, sample_header(SAMPLE_CORNER, seed), netlist, folder), smallsignal.figures))
    for corner in ("slow_hot", "fast_cold"):
        found.append((f"loadpull-{corner}", bench(pull, spice.header(corner), netlist, folder), loadpull.figures))
    for corner in BIAS_CORNERS:
        found.append((f"bias-{corner}", bias_deck(spice.header(corner), folder, netlist, current_ma), None))
        found.append((f"bias-{corner}-quiet", None, None))
    return found


def run_job(folder, name, deck, post, current_ma):
    run = Path(folder) / "runs" / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    if deck is None:
        # the header needs the run folder for its model copy
        corner = name.split("-")[1]
        deck = bias_deck(quiet_header(corner, run), folder, Path(folder) / "build" / "extracted" / "pa_unit.spice",
                         current_ma)
    figures = spice.run(deck, run, "run")
    if post is not None:
        figures = post(run)
    elif abs(figures.get("bias_ma", 0) - current_ma) > 0.02 * current_ma:
        raise MapError(f"{run}: VB1 set {figures.get('bias_ma')} mA, not {current_ma:g} mA")
    return figures


# FIGURES OF A POINT

def bias_power_uw(corner, ib1_ua, ib2_ua, params):
    """The feasibility formula of "anole-drive architecture" (section Feasibility on the schematic): Q1's base
    current on VDD and Q2's, when it flows in, on VCC, both at the worst sample's current, the reference on VCC and
    the standing currents."""
    values = spice.corners()[corner]
    vdd, vcc = values["vdd"], values["params"]["vcc"]
    return (WORST_SAMPLE * (ib1_ua * vdd + max(ib2_ua, 0.0) * vcc) + params["reference_ua"] * vcc + STANDING_UW)


def summary(results, params):
    """The map's figures of one point from its runs (name -> figures)."""
    samples = [results[f"smallsignal-{SAMPLE_CORNER}-sample-{seed}"]["gain_db"] for seed in range(1, SAMPLES + 1)]
    slow, fast = results["loadpull-slow_hot"], results["loadpull-fast_cold"]
    power = {corner: bias_power_uw(corner, results[f"bias-{corner}"]["ib1_ua"], results[f"bias-{corner}"]["ib2_ua"],
                                   params) for corner in BIAS_CORNERS}
    quiet = {corner: bias_power_uw(corner, results[f"bias-{corner}-quiet"]["ib1_ua"],
                                   results[f"bias-{corner}-quiet"]["ib2_ua"], params) for corner in BIAS_CORNERS}
    return {
        "gain_db": {corner: results[f"smallsignal-{corner}"]["gain_db"] for corner in RF_CORNERS},
        "gain_worst_sample_db": min(samples),
        "eta_peak_slow_hot_pct": slow["eta_peak_pct"],
        "op1db_slow_hot_dbm": slow["op1db_dbm"],
        "eta_backoff_slow_hot_pct": slow["eta_backoff_pct"],
        "vcb_fast_cold_v": fast["vcb_peak_v"],
        "base_ua": {corner: [results[f"bias-{corner}"]["ib1_ua"], results[f"bias-{corner}"]["ib2_ua"],
                             results[f"bias-{corner}-quiet"]["ib2_ua"]] for corner in BIAS_CORNERS},
        "bias_power_uw": max(power.values()),
        "bias_power_corner": max(power, key=power.get),
        "bias_power_quiet_uw": max(quiet.values()),
    }


def plot(path, table, limits):
    """Four panels against emitter count, a line per Q1 current and cascode base voltage: worst-sample gain at
    slow_hot, peak efficiency at slow_hot, V_CB at fast_cold and bias power with and without avalanche."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ran = [entry for entry in table.values() if "error" not in entry]
    panels = (("gain_worst_sample_db", "gain", "worst of 10 samples, slow_hot (dB)"),
              ("eta_peak_slow_hot_pct", "peak_efficiency", "peak efficiency, slow_hot (%)"),
              ("vcb_fast_cold_v", "collector_base_breakdown", "peak V_CB, fast_cold (V)"),
              ("bias_power_uw", "bias_power", "bias power, worst corner (uW)"))
    figure, axes = plt.subplots(1, len(panels), figsize=(4.0 * len(panels), 4.2), squeeze=False)
    lines = sorted({(entry["current_ma"], entry["cascode_v"]) for entry in ran})
    for axis, (key, row, label) in zip(axes[0], panels):
        for current, cascode in lines:
            chosen = sorted((entry for entry in ran if (entry["current_ma"], entry["cascode_v"]) == (current, cascode)),
                            key=lambda entry: entry["emitters"])
            style = "-" if cascode == min(line[1] for line in lines) else "--"
            drawn = axis.plot([entry["emitters"] for entry in chosen], [entry[key] for entry in chosen], style,
                              marker="o", markersize=3, label=f"{current:g} mA, {cascode:g} V")
            if key == "bias_power_uw":
                axis.plot([entry["emitters"] for entry in chosen], [entry["bias_power_quiet_uw"] for entry in chosen],
                          ":", color=drawn[0].get_color(), marker="x", markersize=3)
        axis.axhline(limits[row], color="k", linewidth=1)
        axis.set_xlabel("emitters per device")
        axis.set_title(label, fontsize=9)
        axis.grid(True, alpha=0.3)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=8,
                  title="Q1 current, cascode base (dotted in the last panel: Q2 without avalanche)", title_fontsize=8)
    figure.tight_layout(rect=(0, 0.14, 1, 1))
    figure.savefig(path, dpi=150, metadata={"Software": "anole map",
                                            "Description": "generated by python -m anole.map, do not edit"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.map", description="Map of the extracted pa_unit")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--emitters", nargs="+", type=int, default=list(EMITTERS))
    parser.add_argument("--currents", nargs="+", type=float, default=list(CURRENTS_MA))
    parser.add_argument("--cascode", nargs="+", type=float, default=list(CASCODE_V))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", help="writes the points' figures to this JSON file")
    args = parser.parse_args(argv)
    try:
        spice.kit_root()
        params = design.load(DESIGN)
        points = [(emitters, current, cascode) for emitters in args.emitters for current in args.currents
                  for cascode in args.cascode]
        texts = {point: cell_text(*point) for point in points}
    except (design.DesignError, spice.SpiceError, MapError, OSError) as error:
        print(f"map: {error}", file=sys.stderr)
        return 1

    runs = Path(args.runs)
    folders = {point: runs / point_name(*point) for point in points}
    print(f"map: {len(points)} points, views first", flush=True)

    def make(point):
        views(tree(folders[point], texts[point]))
        return {}

    built = spice.run_all(points, make, args.jobs, lambda point, found: f"views of {point_name(*point)}: "
                          + (f"failed ({found['error']})" if "error" in found else "done"), (MapError, OSError))
    work = [(point, name, deck, post) for point in points if "error" not in built[point]
            for name, deck, post in jobs(folders[point], point[1])]
    print(f"map: {len(work)} runs", flush=True)
    results = spice.run_all(work, lambda job: run_job(folders[job[0]], job[1], job[2], job[3], job[0][1]), args.jobs,
                            lambda job, found: f"{point_name(*job[0])} {job[1]}: "
                            + (f"did not run ({found['error']})" if "error" in found else "done"),
                            (spice.SpiceError, loadpull.LoadpullError, MapError, OSError, ValueError))
    table = {}
    for point in points:
        mine = {job[1]: found for job, found in results.items() if job[0] == point}
        failed = [name for name, found in mine.items() if "error" in found]
        if "error" in built[point] or failed:
            table[point_name(*point)] = {"error": built[point].get("error") or f"runs {', '.join(failed)} failed"}
            continue
        table[point_name(*point)] = {"emitters": point[0], "current_ma": point[1], "cascode_v": point[2],
                                     **summary(mine, params)}
    command = "python -m anole.map" + (f" --out {args.out}" if args.out else "")
    text = json.dumps({"generated_by": command, "points": table}, indent=1) + "\n"
    if args.out:
        Path(args.out).write_text(text)
        plot(Path(args.out).with_suffix(".png"), table, sizing.limits_of(ROOT / "signoff" / "pa_unit.limits.toml"))
    print(text)
    return 1 if any("error" in entry for entry in table.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
