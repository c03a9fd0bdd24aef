import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from anole import design

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pa_unit.limits.toml"
KIT = design.KIT
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class SpiceError(RuntimeError):
    pass


def kit_root():
    path = design.kit_path()
    if not (path / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SpiceError(design.KIT_MISSING.format(kit=KIT, folder=path.parent))
    return path


def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{limits}: the corners can't be read ({error})") from None
    if data.get("kit") != KIT:
        raise SpiceError(f"{limits}: kit {data.get('kit')!r} is not {KIT!r}")
    table = {}
    for corner in data.get("corner", []):
        try:
            table[corner["name"]] = {
                "process": corner["process"], "hbt": corner.get("hbt", "typ"), "res": corner.get("res", "typ"),
                "cap": corner.get("cap", "typ"), "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                "params": {key: float(value) for key, value in corner.get("params", {}).items()},
            }
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{limits}: corner {corner.get('name', '?')} is incomplete ({error})") from None
    if not table:
        raise SpiceError(f"{limits}: no [[corner]]")
    return table


def header(corner, limits=LIMITS):
    table = corners(limits)
    if corner not in table:
        raise SpiceError(f"corner {corner!r} is not in {limits} ({', '.join(table)})")
    c = table[corner]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerMOShv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{c['process']}",
        f".temp {c['temp']:g}",
        f".param vdd={c['vdd']:g}",
    ]
    lines += [f".param {key}={value:g}" for key, value in c["params"].items()]
    return "\n".join(lines) + "\n"


def bench(deck, corner, netlist, root=ROOT, limits=LIMITS):
    """A bench deck as signoff runs it, for a run outside signoff: the corner's models and the cell netlist go
    after the title line, and $ROOT becomes the project's root."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{deck}: the deck can't be read ({error.strerror})") from None
    if not lines:
        raise SpiceError(f"{deck}: the deck is empty")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{netlist}: no such netlist")
    body = [line.replace("$ROOT", str(Path(root).resolve())) for line in lines[1:]]
    return "\n".join([lines[0], header(corner, limits).rstrip(), f".include {netlist.resolve()}", *body]) + "\n"


def run(deck, folder, name="run"):
    """Runs one ngspice deck in its own folder and returns its figures and output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    environment = {**os.environ, "PDK": KIT, "PDK_ROOT": str(kit_root().parent), "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    errors = problems(result.stdout + result.stderr)
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder / (name + '.sp')}: {detail}")
    return figures(result.stdout, folder / f"{name}.out")


def problems(text):
    """The lines of an ngspice log that void its run."""
    return [line for line in text.splitlines()
            if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line]


def figures(text, source="ngspice output"):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"{source}: {key} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise SpiceError(f"{source}: {key} = {value} is not finite")
        found[key] = number
    return found


def need(found, keys, source="ngspice output"):
    missing = [key for key in keys if key not in found]
    if missing:
        raise SpiceError(f"{source}: no figure {', '.join(missing)}")
    return [found[key] for key in keys]


def collector_search(start, stop, step, target_ma, current="-i(vvcc)", node="v(vb1)"):
    """Control lines that sweep VVB1 until the collector current (by default the current into VVCC) meets target_ma,
    then hold it there and echo it."""
    return [
        "option numdgt=7",
        f"dc VVB1 {start:g} {stop:g} {step:g}",
        f"let collector = {current}",
        f"meas dc vb1_set find {node} when collector={target_ma * 1e-3:.6e}",
        "set vb1 = $&vb1_set",
        "alter VVB1 dc = $vb1",
        "op",
        f"let bias = {current} * 1e3",
        'echo "bias_ma = $&bias"',
        'echo "vb1_v = $vb1"',
    ]


def run_all(cases, work, jobs, describe, errors):
    """work(case) for every case, jobs at a time, with a progress line per case as it ends. A case whose work raises
    one of errors gets {"error": message} in place of its result."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(work, case): case for case in cases}
        for done, future in enumerate(as_completed(futures), start=1):
            case = futures[future]
            try:
                results[case] = future.result()
            except errors as error:
                results[case] = {"error": str(error)}
            print(f"[{done}/{len(cases)}] {describe(case, results[case])}", flush=True)
    return results
