import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from anole import design, netlist, sizing


def targets(root, cell):
    """The views of a cell in build/: netlist, GDS, the drawn paths for the inductance estimate and the current
    paths for the density check."""
    build = Path(root) / "build"
    return {"netlist": build / cell / f"{cell}.spice", "gds": build / "gds" / f"{cell}.gds",
            "paths": build / cell / "paths.json", "currents": build / cell / "currents.json",
            "sizing": build / cell / sizing.FILE}


def derived(root, cell):
    """Views made from the built ones by signoff extract and anole benches, which a new build makes stale."""
    build = Path(root) / "build"
    return {"extracted": build / "extracted" / f"{cell}.spice", "bench include": build / cell / "bench.inc",
            "bench summary": build / cell / "bench.json", "trajectory include": build / cell / "trajectory.inc",
            "trajectory": build / cell / "trajectory.json"}


def check_current(root, cell):
    """Refuses derived views that may belong to an older cell than the design inputs describe."""
    root = Path(root)
    built, extracted = targets(root, cell), derived(root, cell)["extracted"]
    source = root / "cells" / f"{cell}.toml"
    rebuild = f"run anole build {cell}, signoff extract signoff/{cell}.toml and anole benches {cell}, or make views"
    for path in (built["netlist"], built["gds"]):
        if not path.is_file():
            raise design.DesignError(f"{path.relative_to(root)}: no built view of {cell} ({rebuild})")
    params = design.load(source)
    if netlist.render(params, source.name, templates=root / "templates") != built["netlist"].read_text():
        raise design.DesignError(f"{built['netlist'].relative_to(root)} was not rendered from the present "
                                 f"{source.relative_to(root)} ({rebuild})")
    if not extracted.is_file():
        raise design.DesignError(f"{extracted.relative_to(root)}: no extracted netlist of {cell} (run signoff extract "
                                 f"signoff/{cell}.toml, or make views)")
    newest = max((built["netlist"], built["gds"]), key=lambda path: path.stat().st_mtime_ns)
    if extracted.stat().st_mtime_ns < newest.stat().st_mtime_ns:
        raise design.DesignError(f"{extracted.relative_to(root)} is older than {newest.relative_to(root)}, so it may "
                                 f"be of an older cell (run signoff extract signoff/{cell}.toml, or make views)")


def build(root, cell, python=sys.executable):
    """Renders the netlist and draws the layout of a cell into a temporary folder, and moves both into build/ only
    when both succeed. On any failure no view of the cell is left in build/, not even an older one."""
    root = Path(root)
    final = targets(root, cell)
    stale = [path for path in derived(root, cell).values() if path.is_file()]
    for path in stale:
        path.unlink()
    try:
        source = root / "cells" / f"{cell}.toml"
        design.load(source)
        generator = root / "layout" / f"{cell}.py"
        if not generator.is_file():
            raise design.DesignError(f"{cell}: no layout generator at {generator}")
        (root / "build").mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix=f".{cell}-", dir=root / "build") as folder:
            made = {kind: Path(folder) / path.name for kind, path in final.items()}
            sizing.write(made["sizing"], cell, sizing.from_file(source), source.relative_to(root))
            # the netlist and the layout take their sizes from the sizing file alone
            sizes = sizing.read(made["sizing"])
            params = sizing.apply(source, sizes)
            text = netlist.render(params, source.name, templates=root / "templates")
            made["netlist"].write_text(text)
            draw(python, generator, source, made["gds"], made["paths"], made["currents"], made["sizing"])
            summary = summarise(params, text, made["gds"])
            summary["overrides"] = sizing.overrides(sizes)
            for kind, path in final.items():
                path.parent.mkdir(parents=True, exist_ok=True)
                os.replace(made[kind], path)
    except BaseException:
        for path in final.values():
            path.unlink(missing_ok=True)
        raise
    summary["wrote"] = [path.relative_to(root) for path in final.values()]
    summary["removed"] = [path.relative_to(root) for path in stale]
    return summary


def draw(python, generator, source, gds, paths, currents, sizes):
    result = subprocess.run([python, str(generator), "--design", str(source), "--out", str(gds), "--paths", str(paths),
                             "--currents", str(currents), "--sizing", str(sizes)], capture_output=True, text=True)
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    if result.returncode != 0:
        detail = lines[-1] if lines else "no message"
        if len(lines) == 1 and detail.startswith("layout: "):
            raise design.DesignError(detail)
        raise design.DesignError(f"the layout generator {generator} failed (exit {result.returncode}): {detail}")
    for path in (gds, paths, currents):
        if not path.is_file():
            raise design.DesignError(f"the layout generator {generator} exited 0 but wrote no {path.name}")


def summarise(params, text, gds):
    counts, emitters = netlist.devices(text)
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if [top.name for top in tops] != [params["cell"]]:
        raise design.DesignError(f"{gds.name}: top cells {[top.name for top in tops]}, not [{params['cell']!r}]")
    drawn = tops[0].dbbox()
    return {
        "cell": params["cell"], "devices": counts, "emitters": emitters,
        "mim_pf": {"bypass": design.mim_pf(params["bypass_w_um"], params["bypass_l_um"]),
                   "DC block": design.mim_pf(params["block_w_um"], params["block_l_um"])},
        "mim_um": {"bypass": (params["bypass_w_um"], params["bypass_l_um"]),
                   "DC block": (params["block_w_um"], params["block_l_um"])},
        "width_um": drawn.width(), "height_um": drawn.height(),
    }


def report(summary):
    devices = ", ".join(f"{count} {model} ({summary['emitters']} emitters)" if model == "npn13G2" else f"{count} {model}"
                        for model, count in summary["devices"].items())
    mims = ", ".join(f"{name} {summary['mim_pf'][name]:.3f} pF ({w:g} um x {l:g} um)"
                     for name, (w, l) in summary["mim_um"].items())
    width, height = summary["width_um"], summary["height_um"]
    return [
        f"built {summary['cell']}",
        f"  devices  {devices}",
        f"  MIM      {mims}, from the kit's area and edge capacitance",
        f"  layout   {width:.2f} um x {height:.2f} um, {width * height:.0f} um2 (bounding box of the GDS)",
        f"  sizes    {summary['overrides']} (override keys of the cell file, written to sizing.json until the "
        "sizing rule fills it)",
        f"  wrote    {', '.join(str(path) for path in summary['wrote'])}",
    ] + ([f"  removed  {', '.join(str(path) for path in summary['removed'])}, which a new build makes "
          f"stale (signoff extract and anole benches write them again)"] if summary.get("removed") else [])
