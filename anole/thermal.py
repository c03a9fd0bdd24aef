import argparse
import ast
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, fields, replace
from pathlib import Path

from anole import benchnet, density, design, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "cells" / "pa_unit.toml"
NETLIST = ROOT / "build" / "pa_unit" / "pa_unit.spice"
LOADPULL = density.LOADPULL
RUNS = ROOT / "build" / "thermal"
CARD = Path("libs.tech") / "ngspice" / "models" / "sg13g2_hbt_mod.lib"

LIMIT = 0.5
TARGET = 0.4            # ballast sizing, a fifth under the limit
CORNERS = ("typical", "slow_hot", "fast_cold")
POINTS = ("rest", "gating")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# SIMULATION SETTINGS
STEP_K = 5.0            # between the two runs of phi, centred on the junction temperature
PROBE_STEP_K = 0.5      # between the two probes of the cell
SLOPE = 0.01            # relative collector current step of the small-signal figures
RO_STEP_V = 0.01        # collector voltage step of the output resistance
VB1_SWEEP = (0.5, 1.3, 1e-3)
VBE_SWEEP = (0.5, 1.2, 1e-4)
BIAS_TOLERANCE = 0.01   # found collector current against the target
PROBE_TOLERANCE = 0.002     # probed cell against the self-heated operating point
RTH_TOLERANCE = 0.01    # rth from the temperature rise against the card

# POLY RESISTORS OF THE KIT (resistors_mod.lib, typical sheet of cornerRES.lib)
RESISTORS = {           # ohm per square, end resistance in ohm m, width bias in um
    "rppd": (260.0, 35e-6, 0.006),
    "rsil": (7.0, 4.5e-6, 0.01),
}
WIDTHS_UM = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
SIZE_TOLERANCE = 0.02   # simulated typical value against the asked one

# CELL NETLIST AS THE TEMPLATE WRITES IT
PORTS = ("RF_IN", "RF_OUT", "VB1", "VB2", "GND")
OUTSIDE = {"RF_IN": "rf_in", "RF_OUT": "vcc", "VB1": "vb1", "VB2": "vb2", "GND": "0"}
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\b(.*)$", re.I)
NX = re.compile(r"\bNx\s*=\s*(\d+)\b", re.I)
BLOCK = re.compile(r"^(XCBLK)\s+RF_IN\s+B1\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s*$", re.I)
BALLAST = re.compile(r"^(XRBAL)\s+VB1\s+B1\s+GND\s+rppd\b.*$", re.I)
GROUPS = ("Q1", "Q2")


class ThermalError(RuntimeError):
    pass


# LOOP GAIN

def thermal_voltage(temp_k):
    return BOLTZMANN * temp_k / CHARGE


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ThermalError(f"{name} = {value!r} is not a positive number")
    return float(value)


def resistance(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value < 0:
        raise ThermalError(f"{name} = {value!r} is not a resistance")
    return float(value)


def current_gain(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value == 0:
        raise ThermalError(f"beta = {value!r} is not a current gain")
    return float(value)


def loop_gain(rth, vce, ic, phi, temp_k, r_emitter=0.0, r_base=0.0, beta=math.inf):
    """Electrothermal loop gain of one device among many in parallel, with gm = Ic / V_T.

    r_emitter and r_base are the device's own ballast. A resistance that all devices share is left out, because
    it does not steer current from one device to another. A negative beta (avalanche base current) with a base
    resistor can leave no stable point, which is returned as infinity."""
    rth, vce, ic = positive("rth", rth), positive("V_CE", vce), positive("Ic", ic)
    phi, temp_k = positive("phi", phi), positive("temperature", temp_k)
    r_emitter, r_base = resistance("R_E", r_emitter), resistance("R_B", r_base)
    beta = current_gain(beta)
    gm = ic / thermal_voltage(temp_k)
    degeneration = 1 + gm * (r_emitter + r_base / beta)
    if degeneration <= 0:
        return math.inf
    return rth * vce * gm * phi / degeneration


def ballast(target, rth, vce, ic, phi, temp_k, where, beta=math.inf):
    """The own emitter or base resistor of a device that brings its loop gain down to target. Zero when the bare
    device is already there, infinity when a base resistor can't get there (negative or infinite beta)."""
    target = positive("target", target)
    if where not in ("emitter", "base"):
        raise ThermalError(f"ballast goes in the emitter or the base, not {where!r}")
    bare = loop_gain(rth, vce, ic, phi, temp_k)
    if bare <= target:
        return 0.0
    gm = ic / thermal_voltage(temp_k)
    emitter = (bare / target - 1) / gm
    if where == "emitter":
        return emitter
    beta = current_gain(beta)
    if beta < 0 or math.isinf(beta):
        return math.inf
    return emitter * beta


def hottest(devices):
    """The device with the largest V_CE Ic; the first one wins a tie."""
    if not devices:
        raise ThermalError("no device to pick the hottest from")
    for device in devices:
        for name in ("vce", "ic"):
            value = getattr(device, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ThermalError(f"{device.name}: {name} = {value!r} is not a number")
    return max(devices, key=lambda device: device.vce * device.ic)


# THERMAL RESISTANCE OF THE MODEL CARD

def evaluate(expression, names):
    """A model card expression of numbers, the given names, + - * / ** and brackets."""
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise ThermalError(f"{expression!r} is not an expression") from None
    lowered = {key.lower(): value for key, value in names.items()}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in lowered:
            return float(lowered[node.id.lower()])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = walk(node.left), walk(node.right)
            try:
                if isinstance(node.op, ast.Add):
                    return left + right
                if isinstance(node.op, ast.Sub):
                    return left - right
                if isinstance(node.op, ast.Mult):
                    return left * right
                if isinstance(node.op, ast.Div):
                    return left / right
                return left ** right
            except (ZeroDivisionError, OverflowError) as error:
                raise ThermalError(f"{expression!r}: {error}") from None
        raise ThermalError(f"{expression!r}: {ast.unparse(node)!r} is not a number or a known name")

    value = walk(tree)
    if isinstance(value, complex) or not math.isfinite(value):
        raise ThermalError(f"{expression!r} is not a finite number")
    return value


def card_parameter(name, nx, path, subckt="npn13G2"):
    """A parameter of the npn13G2 card for one Nx, self-heating on."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise ThermalError(f"{path}: the model card can't be read ({error.strerror})") from None
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(subckt)}\s", line, re.I)), None)
    if start is None:
        raise ThermalError(f"{path}: no .subckt {subckt}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise ThermalError(f"{path}: .subckt {subckt} has no .ends")
    pattern = re.compile(rf"^\+\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.I)
    found = [match.group(1) for line in lines[start + 1:end] if (match := pattern.match(line.strip()))]
    if len(found) != 1:
        raise ThermalError(f"{path}: {len(found)} lines give {name} in .subckt {subckt}, expected 1")
    value = found[0].strip("'\"")
    try:
        number = evaluate(value, {"Nx": nx, "selft": 1})
    except ThermalError as error:
        raise ThermalError(f"{path}: {name} of {subckt}: {error}") from None
    if number <= 0:
        raise ThermalError(f"{path}: {name} of {subckt} is {number:g} at Nx = {nx}, not positive")
    return number


def card_rth(nx, path=None):
    return card_parameter("rth", nx, path or spice.kit_root() / CARD)


# CELL NETLIST

@dataclass(frozen=True)
class Ballast:
    q1_base_ohm: float = 0.0
    q1_emitter_ohm: float = 0.0
    q2_base_ohm: float = 0.0
    q2_emitter_ohm: float = 0.0
    split_mid: bool = False

    def __post_init__(self):
        for item in fields(self):
            if item.name != "split_mid" and not math.isfinite(resistance(item.name, getattr(self, item.name))):
                raise ThermalError(f"{item.name} = {getattr(self, item.name)!r} is not a finite resistance")

    def empty(self):
        return self == Ballast()

    def slug(self):
        parts = [f"{item.name.removesuffix('_ohm').replace('_', '')}{getattr(self, item.name):g}"
                 for item in fields(self) if item.name != "split_mid" and getattr(self, item.name)]
        if self.split_mid:
            parts.append("split")
        return "-".join(parts) or "as_built"

    def resistors(self):
        """Each own resistor of the proposal with the kit's resistor it would be drawn in."""
        return [(item.name.removesuffix("_ohm"), "rsil" if "emitter" in item.name else "rppd",
                 getattr(self, item.name)) for item in fields(self)
                if item.name != "split_mid" and getattr(self, item.name)]

    def describe(self):
        parts = [f"{item.name.removesuffix('_ohm').replace('_', ' ')} {getattr(self, item.name):g} ohm"
                 for item in fields(self) if item.name != "split_mid" and getattr(self, item.name)]
        if self.split_mid:
            parts.append("mid node split per row")
        return ", ".join(parts) or "no ballast of its own"


def cell_body(text, cell):
    lines = text.splitlines()
    start, end = netlist.cell_span(lines, cell, ThermalError)
    ports = tuple(name.upper() for name in lines[start].split()[2:])
    if ports != PORTS:
        raise ThermalError(f"subckt {cell} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    return lines, start, end


def read_devices(text, params):
    """The npn13G2 instances of the cell by group, each as (name, collector, base, emitter, line index)."""
    cell = params["cell"]
    lines, start, end = cell_body(text, cell)
    groups = {group: [] for group in GROUPS}
    for index in range(start + 1, end):
        line = lines[index].strip()
        match = DEVICE.match(line)
        if not match:
            if re.search(r"\bnpn13G2\b", line, re.I) and not line.startswith("*"):
                raise ThermalError(f"line {index + 1}: {line!r} is not an npn13G2 instance this check reads")
            continue
        name = match.group(1).upper()
        group = next((group for group in GROUPS if name.startswith(f"X{group}_")), None)
        if group is None:
            raise ThermalError(f"line {index + 1}: {name} is neither a Q1 nor a Q2 device")
        nx = NX.findall(match.group(6))
        if nx != [str(params["nx"])]:
            raise ThermalError(f"line {index + 1}: {name} has Nx {', '.join(nx) or 'missing'}, "
                               f"expected {params['nx']}")
        collector, base, emitter, substrate = (node.upper() for node in match.groups()[1:5])
        if substrate != "GND":
            raise ThermalError(f"line {index + 1}: {name} has its substrate on {substrate}, not GND")
        groups[group].append((name, collector, base, emitter, index))
    for group, key in zip(GROUPS, ("q1_devices", "q2_devices")):
        if len(groups[group]) != params[key]:
            raise ThermalError(f"{cell} holds {len(groups[group])} {group} devices, the design {params[key]}")
    return groups


def own_nodes(groups):
    """Which terminal of which group sits on a node of its own, so on a ballast of its own or a split mid node."""
    found = {}
    for group, devices in groups.items():
        for terminal, position in (("base", 2), ("emitter", 3)):
            nodes = [device[position] for device in devices]
            own = [node for node in nodes if node != "GND" and nodes.count(node) == 1]
            if own and len(own) != len(nodes):
                raise ThermalError(f"some {group} {terminal}s share a node and some do not, which this check "
                                   f"does not read")
            found[(group, terminal)] = bool(own)
    q1_collectors = [device[1] for device in groups["Q1"]]
    split = found[("Q2", "emitter")] and all(device[3] in q1_collectors for device in groups["Q2"])
    return found, split


def check_arrangement(groups, proposal):
    """Refuses a ballast of the netlist whose value the check is not given, and a proposal the netlist already
    holds in another form. Returns True when the netlist must be rewritten with the proposal."""
    found, split = own_nodes(groups)
    given = {("Q1", "base"): proposal.q1_base_ohm, ("Q1", "emitter"): proposal.q1_emitter_ohm,
             ("Q2", "base"): proposal.q2_base_ohm, ("Q2", "emitter"): proposal.q2_emitter_ohm or proposal.split_mid}
    options = {("Q1", "base"): "--q1-base-ohm", ("Q1", "emitter"): "--q1-emitter-ohm",
               ("Q2", "base"): "--q2-base-ohm", ("Q2", "emitter"): "--q2-emitter-ohm or --split-mid"}
    held = [key for key, value in found.items() if value]
    if not held:
        return not proposal.empty()
    for key in held:
        if not given[key]:
            raise ThermalError(f"every {key[0]} {key[1]} sits on a node of its own, whose ballast this check "
                               f"does not read; give its value with {options[key]}")
    if split != proposal.split_mid:
        raise ThermalError("the netlist's mid node is " + ("split" if split else "not split")
                           + " per row, the options say otherwise")
    missing = [key for key, value in given.items() if value and not found[key]]
    if missing:
        raise ThermalError(f"the netlist holds part of the ballast already, but not the {missing[0][0]} "
                           f"{missing[0][1]}; this check adds a ballast only to the template's arrangement")
    return False


def block_side_um(total_w_um, total_l_um, count):
    """Side of a square MIM with 1/count of the capacitance of a w x l one."""
    total = design.MIM_PF_PER_UM2 * total_w_um * total_l_um + design.MIM_PF_PER_UM * 2 * (total_w_um + total_l_um)
    share = total / count
    a, b = design.MIM_PF_PER_UM2, 4 * design.MIM_PF_PER_UM
    return (-b + math.sqrt(b * b + 4 * a * share)) / (2 * a)


def rewrite(text, proposal, params):
    """Puts the proposal into the template's arrangement with ideal resistors: per-device base resistors from
    VB1 with a MIM of their own from RF_IN in place of XRBAL and XCBLK, emitter and base resistors, and a mid
    node per row."""
    groups = read_devices(text, params)
    lines, start, end = cell_body(text, params["cell"])
    pairs = {}
    if proposal.split_mid:
        if params["q1_devices"] != params["q2_devices"]:
            raise ThermalError("the mid node can be split per row only with as many Q1 as Q2 devices")
        pairs = {q2[0]: f"MID_{k}" for k, q2 in enumerate(groups["Q2"])}
        pairs.update({q1[0]: f"MID_{k}" for k, q1 in enumerate(groups["Q1"])})
    added = ["* BALLAST OF THE THERMAL CHECK"]
    for group in GROUPS:
        for k, (name, collector, base, emitter, index) in enumerate(groups[group]):
            prefix = name[1:]
            if group == "Q1":
                if (collector, base, emitter) != ("MID", "B1", "GND"):
                    raise ThermalError(f"{name} is on {collector} {base} {emitter}, not MID B1 GND")
                collector = pairs.get(name, collector)
                if proposal.q1_base_ohm:
                    base = f"B1_{k}"
                    added.append(f"R{prefix}B VB1 {base} {proposal.q1_base_ohm:g}")
                if proposal.q1_emitter_ohm:
                    emitter = f"E1_{k}"
                    added.append(f"R{prefix}E {emitter} GND {proposal.q1_emitter_ohm:g}")
            else:
                if (collector, base, emitter) != ("RF_OUT", "VB2", "MID"):
                    raise ThermalError(f"{name} is on {collector} {base} {emitter}, not RF_OUT VB2 MID")
                mid = pairs.get(name, emitter)
                emitter = mid
                if proposal.q2_base_ohm:
                    base = f"B2_{k}"
                    added.append(f"R{prefix}B VB2 {base} {proposal.q2_base_ohm:g}")
                if proposal.q2_emitter_ohm:
                    emitter = f"E2_{k}"
                    added.append(f"R{prefix}E {mid} {emitter} {proposal.q2_emitter_ohm:g}")
            rest = DEVICE.match(lines[index].strip()).group(6)
            lines[index] = f"{name} {collector} {base} {emitter} GND npn13G2{rest}"

    if proposal.q1_base_ohm:
        blocks = [i for i in range(start + 1, end) if BLOCK.match(lines[i].strip())]
        ballasts = [i for i in range(start + 1, end) if BALLAST.match(lines[i].strip())]
        if len(blocks) != 1 or len(ballasts) != 1:
            raise ThermalError("the cell has no single XCBLK from RF_IN to B1 and XRBAL from VB1 to B1 to "
                               "replace with a ballast per device")
        side = block_side_um(params["block_w_um"], params["block_l_um"], params["q1_devices"])
        for k in range(params["q1_devices"]):
            added.append(f"XCBLK_{k} RF_IN B1_{k} cap_cmim w={side:.3f}e-6 l={side:.3f}e-6")
        for i in sorted(blocks + ballasts, reverse=True):
            del lines[i]
            end -= 1
    if len(added) == 1:
        added = []
    result = "\n".join(lines[:end] + added + lines[end:]) + "\n"

    # the rewritten cell must read back as the proposal
    found, split = own_nodes(read_devices(result, params))
    wanted = {("Q1", "base"): bool(proposal.q1_base_ohm), ("Q1", "emitter"): bool(proposal.q1_emitter_ohm),
              ("Q2", "base"): bool(proposal.q2_base_ohm),
              ("Q2", "emitter"): bool(proposal.q2_emitter_ohm) or proposal.split_mid}
    if found != wanted or split != (proposal.split_mid and not proposal.q2_emitter_ohm):
        raise ThermalError(f"the rewritten cell does not hold {proposal.describe()}")
    return result


# RESISTOR SIZES

def resistor_size(kind, ohm):
    """Width and length in um of a kit resistor of about ohm, the narrowest of WIDTHS_UM whose two ends take
    at most half the value."""
    if kind not in RESISTORS:
        raise ThermalError(f"{kind!r} is not one of {', '.join(RESISTORS)}")
    ohm = positive("resistance", ohm)
    sheet, end, bias = RESISTORS[kind]
    low, high = design.RES_SIDE_UM
    for width in WIDTHS_UM:
        ends = 2 * end / (width * 1e-6)
        if ends > ohm / 2:
            continue
        length = (ohm - ends) * (width + bias) / sheet
        if low <= length <= high:
            return width, length
    raise ThermalError(f"no {kind} of {WIDTHS_UM[0]:g} to {WIDTHS_UM[-1]:g} um width and {low:g} to {high:g} um "
                       f"length makes {ohm:g} ohm")


def resistor_deck(corner, kind, width_um, length_um):
    lines = [
        f"* {kind} w={width_um:g} um l={length_um:.3f} um, {corner}",
        spice.header(corner).rstrip(),
        f"XR a 0 0 {kind} w={width_um:g}e-6 l={length_um:.3f}e-6",
        "VA a 0 0.1",
        ".control",
        "set num_threads=1",
        "op",
        "let r = -0.1 / i(va)",
        'echo "r_ohm = $&r"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_resistor(folder, corner, kind, width_um, length_um):
    folder = fresh(folder)
    found = spice.run(resistor_deck(corner, kind, width_um, length_um), folder, "resistor")
    (value,) = spice.need(found, ["r_ohm"], folder / "resistor.out")
    if not value > 0:
        raise ThermalError(f"{folder / 'resistor.out'}: {kind} reads {value:g} ohm")
    return value


# DECKS

def bias_lines(params):
    return [
        "VVCC vcc 0 {vcc}",
        f"VVB2 vb2 0 {params['vb2_v']:g}",
        "RIN rf_in 0 50",
        f"XPA rf_in vcc vb1 vb2 0 {params['cell']}",
    ]


def node(name):
    name = name.upper()
    if name in OUTSIDE:
        return OUTSIDE[name]
    return f"xpa.{name.lower()}"


def voltage(name):
    return "0" if name == "0" else f"v({name})"


def device_echo(name, collector, emitter):
    key = name.lower()
    device = f"@q.xpa.{key}.qnpn13g2"
    return [
        f"let {key}_ic = {device}[ic]",
        f"let {key}_ib = {device}[ib]",
        f"let {key}_p = {device}[p]",
        f"let {key}_vce = {voltage(node(collector))} - {voltage(node(emitter))}",
        f"let {key}_rise = v(xpa.{key}.t)",
        *[f'echo "{key}_{figure} = $&{key}_{figure}"' for figure in ("ic", "ib", "p", "vce", "rise")],
    ]


def op_deck(corner, params, target_ma, groups):
    start, stop, step = VB1_SWEEP
    echoes = [line for group in GROUPS for name, collector, _, emitter, _ in groups[group]
              for line in device_echo(name, collector, emitter)]
    lines = [
        f"* {params['cell']} operating point with self-heating, {corner}, {target_ma:g} mA",
        spice.header(corner).rstrip(),
        ".include cell.spice",
        f"VVB1 vb1 0 {start:g}",
        *bias_lines(params),
        ".control",
        "set num_threads=1",
        *spice.collector_search(start, stop, step, target_ma),
        *echoes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def isothermal_cell(text, params, rises, device, offset_k):
    """The cell with every device's temperature held at its own rise, the probed one offset.

    Each device becomes the npn13G2_5t of the card with its thermal node driven by a source. Self-heating with
    dtemp in place of the driven node reads up to 4 % less current at a 70 K rise, because the model maps
    temperature differently on the two paths, so only the driven node reproduces the operating point."""
    lines, start, end = cell_body(text, params["cell"])
    sources = []
    for index in range(start + 1, end):
        match = DEVICE.match(lines[index].strip())
        if not match:
            continue
        name = match.group(1).upper()
        rise = rises[name] + (offset_k if name == device else 0.0)
        pins = " ".join(match.groups()[1:5])
        lines[index] = f"{match.group(1)} {pins} T_{name} npn13G2_5t{match.group(6)}"
        sources.append(f"VT_{name} T_{name} GND {rise:.6f}")
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def probe_deck(corner, params, vb1, device, offset_k):
    key = device.lower()
    lines = [
        f"* {params['cell']} isothermal, {device} {offset_k:+g} K off its rise, {corner}",
        spice.header(corner).rstrip(),
        ".include cell.spice",
        f"VVB1 vb1 0 {vb1:.7f}",
        *bias_lines(params),
        ".control",
        "set num_threads=1",
        "option numdgt=7",
        "op",
        f"let ic = @q.xpa.{key}.qnpn13g2[ic]",
        f"let p = @q.xpa.{key}.qnpn13g2[p]",
        'echo "ic_a = $&ic"',
        'echo "p_w = $&p"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_deck(corner, nx, ic, vce, rise, driven=False, output=False):
    """One npn13G2 at a fixed temperature rise, collector at vce, base swept to ic. The rise is a dtemp with
    self-heating off, or with driven the thermal node of npn13G2_5t held by a source."""
    start, stop, step = VBE_SWEEP
    low, high = ic * (1 - SLOPE), ic * (1 + SLOPE)
    if driven:
        device = [f"XQ c b 0 0 t npn13G2_5t Nx={nx}", f"VT t 0 {rise:.6f}"]
    else:
        device = [f"XQ c b 0 0 npn13G2 Nx={nx} selft=0 dtemp={rise:.6f}"]
    lines = [
        f"* npn13G2 Nx={nx} at {rise:+.3f} K over {corner}, {'driven thermal node' if driven else 'dtemp'}, "
        f"{ic * 1e3:.4g} mA, V_CE {vce:.4g} V",
        spice.header(corner).rstrip(),
        *device,
        f"VC c 0 {vce:.7f}",
        f"VB b 0 {start:g}",
        ".control",
        "set num_threads=1",
        "option numdgt=7",
        f"dc VB {start:g} {stop:g} {step:g}",
        "let collector = -i(vc)",
        "let base = -i(vb)",
        f"meas dc vbe find v(b) when collector={ic:.7e}",
        f"meas dc vlow find v(b) when collector={low:.7e}",
        f"meas dc vhigh find v(b) when collector={high:.7e}",
        f"meas dc iblow find base when collector={low:.7e}",
        f"meas dc ibhigh find base when collector={high:.7e}",
        "let dvbe = vhigh - vlow",
        "let dib = ibhigh - iblow",
        'echo "vbe_v = $&vbe"',
        'echo "dvbe_v = $&dvbe"',
        'echo "dib_a = $&dib"',
    ]
    if output:
        lines += [
            "set vbe = $&vbe",
            "alter VB dc = $vbe",
            f"dc VC {vce - RO_STEP_V:.7f} {vce + RO_STEP_V:.7f} {RO_STEP_V:.7f}",
            "let collector = -i(vc)",
            "let dic = collector[2] - collector[0]",
            'echo "dic_a = $&dic"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

@dataclass(frozen=True)
class Device:
    name: str
    group: str
    ic: float
    ib: float
    vce: float
    power: float
    rise: float


def fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_op(folder, corner, params, cell_text, groups, target_ma):
    folder = fresh(folder)
    (folder / "cell.spice").write_text(cell_text)
    found = spice.run(op_deck(corner, params, target_ma, groups), folder, "op")
    source = folder / "op.out"
    bias, vb1 = spice.need(found, ["bias_ma", "vb1_v"], source)
    if abs(bias - target_ma) > BIAS_TOLERANCE * target_ma:
        raise ThermalError(f"{source}: the collector current is {bias:g} mA, not {target_ma:g} mA")
    devices = {}
    for group in GROUPS:
        for name, *_ in groups[group]:
            key = name.lower()
            ic, ib, power, vce, rise = spice.need(
                found, [f"{key}_{figure}" for figure in ("ic", "ib", "p", "vce", "rise")], source)
            if ic <= 0 or vce <= 0 or power <= 0 or rise <= 0:
                raise ThermalError(f"{source}: {name} reads Ic {ic:g} A, V_CE {vce:g} V, P {power:g} W and a rise "
                                   f"of {rise:g} K, which is no forward operating point")
            devices[name] = Device(name, group, ic, ib, vce, power, rise)
    return {"bias_ma": bias, "vb1": vb1, "devices": devices}


def run_probe(folder, corner, params, cell_text, rises, vb1, device, offset_k):
    folder = fresh(folder)
    (folder / "cell.spice").write_text(isothermal_cell(cell_text, params, rises, device, offset_k))
    found = spice.run(probe_deck(corner, params, vb1, device, offset_k), folder, "probe")
    return spice.need(found, ["ic_a", "p_w"], folder / "probe.out")


def run_device(folder, corner, nx, ic, vce, rise, driven=False, output=False):
    folder = fresh(folder)
    found = spice.run(device_deck(corner, nx, ic, vce, rise, driven, output), folder, "device")
    keys = ["vbe_v", "dvbe_v", "dib_a"] + (["dic_a"] * output)
    values = dict(zip(keys, spice.need(found, keys, folder / "device.out")))
    if values["dvbe_v"] <= 0:
        raise ThermalError(f"{folder / 'device.out'}: V_BE does not rise with the collector current")
    return values


def evaluate_device(folder, corner, params, case, device, rth_card, proposal, feeder=None):
    """Every figure of one device: rth from its rise, phi, gm and beta of the lone device at its junction
    temperature, the formula, and the probe of the cell with the device's temperature stepped."""
    nx = params["nx"]
    temp_k = spice.corners()[corner]["temp"] + KELVIN + device.rise
    rth = device.rise / device.power
    if abs(rth / rth_card - 1) > RTH_TOLERANCE:
        raise ThermalError(f"{folder}: {device.name} rises {device.rise:.3f} K at {device.power * 1e3:.3f} mW, "
                           f"so rth = {rth:.1f} K/W against {rth_card:.1f} K/W of the card")

    # lone device at and beside the junction temperature
    low, high = device.rise - STEP_K / 2, device.rise + STEP_K / 2
    centre = run_device(folder / "centre", corner, nx, device.ic, device.vce, device.rise, output=True)
    phis = []
    for driven in (False, True):
        tag = "driven" if driven else "dtemp"
        cold = run_device(folder / f"cold_{tag}", corner, nx, device.ic, device.vce, low, driven)
        hot = run_device(folder / f"hot_{tag}", corner, nx, device.ic, device.vce, high, driven)
        phi = -(hot["vbe_v"] - cold["vbe_v"]) / STEP_K
        if not phi > 0:
            raise ThermalError(f"{folder}: V_BE of {device.name} rises with temperature ({tag}, "
                               f"{-phi * 1e3:.4f} mV/K)")
        phis.append(phi)
    phi, phi_driven = phis
    step = 2 * SLOPE * device.ic
    gm_model = step / centre["dvbe_v"]
    beta = step / centre["dib_a"] if centre["dib_a"] else math.inf
    ro = RO_STEP_V * 2 / centre["dic_a"] if centre["dic_a"] > 0 else math.inf

    # probe of the cell
    probes = [run_probe(folder / f"probe_{tag}", corner, params, case["cell_text"], case["rises"], case["vb1"],
                        device.name, offset)
              for tag, offset in (("cold", -PROBE_STEP_K / 2), ("hot", PROBE_STEP_K / 2))]
    (ic_cold, p_cold), (ic_hot, p_hot) = probes
    middle = (ic_cold + ic_hot) / 2
    if abs(middle / device.ic - 1) > PROBE_TOLERANCE:
        raise ThermalError(f"{folder}: the probed cell carries {middle * 1e3:.4f} mA in {device.name}, the "
                           f"self-heated one {device.ic * 1e3:.4f} mA")
    dp_dt = (p_hot - p_cold) / PROBE_STEP_K

    r_emitter, r_base = own_ballast(device.group, proposal, feeder)
    g = loop_gain(rth, device.vce, device.ic, phi, temp_k, r_emitter, r_base, beta)
    needs = {where: ballast(TARGET, rth, device.vce, device.ic, phi, temp_k, where, beta)
             for where in ("emitter", "base")}
    return {"device": device, "temp_k": temp_k, "rth": rth, "phi": phi, "phi_driven": phi_driven, "beta": beta,
            "beta_dc": device.ic / device.ib if device.ib else math.inf, "gm": device.ic / thermal_voltage(temp_k),
            "gm_model": gm_model, "ro": ro, "r_emitter": r_emitter, "r_base": r_base, "g": g,
            "dic_dt": (ic_hot - ic_cold) / PROBE_STEP_K, "g_probe": rth * dp_dt, "needs": needs}


def own_ballast(group, proposal, feeder):
    """R_E and R_B of one device under the proposal. With the mid node split, a Q2 emitter is fed by the
    output resistance of its own Q1."""
    if group == "Q1":
        return proposal.q1_emitter_ohm, proposal.q1_base_ohm
    r_emitter = proposal.q2_emitter_ohm
    if proposal.split_mid:
        if feeder is None:
            raise ThermalError("the mid node is split, but the Q1 that feeds the Q2 device was not measured")
        r_emitter += feeder
    return r_emitter, proposal.q2_base_ohm


def feeding(groups, name):
    """The Q1 whose collector is the emitter node of Q2 device name, or else the Q1 of the same row."""
    index = next(k for k, device in enumerate(groups["Q2"]) if device[0] == name)
    emitter = groups["Q2"][index][3]
    sources = [device[0] for device in groups["Q1"] if device[1] == emitter]
    if len(sources) == 1:
        return sources[0]
    if index >= len(groups["Q1"]):
        raise ThermalError(f"no Q1 device feeds {name}")
    return groups["Q1"][index][0]


def run_case(corner, point, target_ma, params, cell_text, groups, rth_card, proposal, runs):
    folder = Path(runs) / f"{corner}-{point}"
    op = run_op(folder / "op", corner, params, cell_text, groups, target_ma)
    devices = op["devices"]
    case = {"cell_text": cell_text, "rises": {name: device.rise for name, device in devices.items()},
            "vb1": op["vb1"]}
    rows = {}
    hot_q1 = hottest([devices[name] for name, *_ in groups["Q1"]])
    rows["Q1"] = evaluate_device(folder / "q1", corner, params, case, hot_q1, rth_card, proposal)
    hot_q2 = hottest([devices[name] for name, *_ in groups["Q2"]])
    feeder = None
    if proposal.split_mid:
        source = feeding(groups, hot_q2.name)
        if source == hot_q1.name:
            feeder = rows["Q1"]["ro"]
        else:
            fed = devices[source]
            values = run_device(folder / "feeder", corner, params["nx"], fed.ic, fed.vce, fed.rise,
                                output=True)
            feeder = RO_STEP_V * 2 / values["dic_a"] if values["dic_a"] > 0 else math.inf
    rows["Q2"] = evaluate_device(folder / "q2", corner, params, case, hot_q2, rth_card, proposal, feeder)
    return {"bias_ma": op["bias_ma"], "vb1": op["vb1"], "rows": rows}


# CURRENTS OF THE CASES

def gating_currents(folder, corners=CORNERS):
    folder = Path(folder)
    found = {}
    for corner in corners:
        log = folder / corner / "post.log"
        try:
            found[corner] = density.read_gating(log)
        except density.DensityError as error:
            raise ThermalError(f"{error}; a sign-off run writes it, or give --gating-ma {corner}=MA") from None
    return found


def parse_gating(items):
    found = {}
    for item in items or []:
        corner, _, value = item.partition("=")
        try:
            current = float(value)
        except ValueError:
            raise ThermalError(f"--gating-ma {item!r} is not CORNER=MA") from None
        if corner not in CORNERS or not math.isfinite(current) or current <= 0:
            raise ThermalError(f"--gating-ma {item!r} is not CORNER=MA with a corner of {', '.join(CORNERS)}")
        found[corner] = current
    return found


# TABLE AND VERDICT

def ohm(value):
    if math.isinf(value):
        return "none"
    return f"{value:.0f}" if value >= 100 else f"{value:.2f}"


HEADER = (f"{'corner':<10}{'point':<8}{'device':<8}{'Ic mA':>7}{'V_CE V':>8}{'P mW':>7}{'rise K':>8}"
          f"{'rth K/W':>9}{'phi mV/K':>9}{'beta':>8}{'gm S':>7}{'R_E':>7}{'R_B':>7}{'G':>7}{'probe':>7}")


def table_lines(cases, results):
    lines = [HEADER]
    for corner, point in cases:
        result = results[(corner, point)]
        if "error" in result:
            lines.append(f"{corner:<10}{point:<8}failed to run: {result['error']}")
            continue
        for group in GROUPS:
            row = result["rows"][group]
            device = row["device"]
            lines.append(
                f"{corner:<10}{point:<8}{device.name:<8}{device.ic * 1e3:7.3f}{device.vce:8.3f}"
                f"{device.power * 1e3:7.2f}{device.rise:8.2f}{row['rth']:9.1f}{row['phi'] * 1e3:9.4f}"
                f"{row['beta']:8.0f}{row['gm']:7.3f}{ohm(row['r_emitter']):>7}{ohm(row['r_base']):>7}"
                f"{row['g']:7.3f}{row['g_probe']:7.3f}")
    return lines


def second_lines(cases, results):
    lines = [f"second ways, and the own resistor per device that gives G = {TARGET:g} by the formula (none: a base "
             f"resistor can't get there)",
             f"{'corner':<10}{'point':<8}{'device':<8}{'phi driven':>11}{'beta dc':>9}{'gm model S':>11}"
             f"{'r_o ohm':>9}{'dIc/dT uA/K':>12}{'R_E ohm':>9}{'R_B ohm':>9}"]
    for corner, point in cases:
        result = results[(corner, point)]
        if "error" in result:
            continue
        for group in GROUPS:
            row = result["rows"][group]
            lines.append(f"{corner:<10}{point:<8}{row['device'].name:<8}{row['phi_driven'] * 1e3:11.4f}"
                         f"{row['beta_dc']:9.0f}{row['gm_model']:11.4f}{ohm(row['ro']):>9}"
                         f"{row['dic_dt'] * 1e6:12.2f}{ohm(row['needs']['emitter']):>9}"
                         f"{ohm(row['needs']['base']):>9}")
    return lines


def verdict(cases, results, proposal, other_failures=()):
    """Exit status and last line. The larger of the formula and the probe is judged, and a case or another run
    that did not run fails."""
    failed = [case for case in cases if "error" in results[case]]
    label = "the netlist as built" if proposal.empty() else f"the netlist with {proposal.describe()}"
    if failed:
        names = ", ".join(f"{corner} {point}" for corner, point in failed)
        return 1, f"thermal: FAIL, {len(failed)} of {len(cases)} cases did not run ({names}), for {label}"
    if other_failures:
        return 1, f"thermal: FAIL, {', '.join(other_failures)} did not run, for {label}"
    worst, where = -math.inf, None
    for case in cases:
        for group in GROUPS:
            row = results[case]["rows"][group]
            value = max(row["g"], row["g_probe"])
            if value > worst:
                worst, where = value, (case, row["device"].name)
    (corner, point), name = where
    figure = "inf" if math.isinf(worst) else f"{worst:.3f}"
    if worst < LIMIT:
        return 0, (f"thermal: PASS, the hottest device is under {LIMIT:g}: G = {figure} ({name}, {corner}, "
                   f"{point}) for {label}")
    return 1, (f"thermal: FAIL, the hottest device is not under {LIMIT:g}: G = {figure} ({name}, {corner}, "
               f"{point}) for {label}")


# SMALL-SIGNAL GAIN AT F0

def gain_deck(corner, params, target_ma):
    start, stop, step = VB1_SWEEP
    omega = 2 * math.pi * params["f0_hz"]
    q = params["bench_q"]
    lines = [
        f"* {params['cell']} two-port at f0 for the ballast's gain, {corner}, {target_ma:g} mA",
        spice.header(corner).rstrip(),
        ".include cell.spice",
        "VVCC vcc 0 {vcc}",
        f"VVB2 vb2_dc 0 {params['vb2_v']:g}",
        f"LVB2 vb2_dc vb2 {benchnet.BIAS_TEE_H:g}",
        f"RVB2 vb2_dc vb2 {q * omega * benchnet.BIAS_TEE_H:.6e}",
        f"VVB1 vb1 0 {start:g}",
        f"LFEED vcc rf_out {benchnet.BIAS_TEE_H:g}",
        f"RFEED vcc rf_out {q * omega * benchnet.BIAS_TEE_H:.6e}",
        f"CBLOCK rf_out block {benchnet.BIAS_TEE_F:g}",
        f"RBLOCK block port2 {1 / (q * omega * benchnet.BIAS_TEE_F):.6e}",
        "VPORT1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
        "VPORT2 port2 0 dc 0 ac 1 portnum 2 z0 50",
        f"XPA rf_in rf_out vb1 vb2 0 {params['cell']}",
        ".control",
        "set num_threads=1",
        *spice.collector_search(start, stop, step, target_ma),
        f"sp lin 1 {params['f0_hz']:g} {params['f0_hz']:g}",
    ]
    for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"):
        key = name.lower().replace("_", "")
        lines += [f"let {key}_re = real({name})", f"let {key}_im = imag({name})",
                  f'echo "{key}_re = $&{key}_re"', f'echo "{key}_im = $&{key}_im"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unilateral_gain_db(s11, s12, s21, s22, load_s, z0=50.0):
    """Transducer gain with the input matched and the output susceptance tuned out, from the two-port's Y at f0,
    feedback left out."""
    delta = (1 + s11) * (1 + s22) - s12 * s21
    y11 = ((1 - s11) * (1 + s22) + s12 * s21) / delta / z0
    y21 = -2 * s21 / delta / z0
    y22 = ((1 + s11) * (1 - s22) + s12 * s21) / delta / z0
    if y11.real <= 0 or y22.real + load_s <= 0:
        raise ThermalError(f"Re(Y11) = {y11.real * 1e3:.3f} mS and Re(Y22) = {y22.real * 1e3:.3f} mS leave no "
                           f"matched gain")
    return 10 * math.log10(abs(y21) ** 2 * load_s / (y11.real * (y22.real + load_s) ** 2))


def run_gain(folder, corner, params, cell_text, target_ma):
    folder = fresh(folder)
    (folder / "cell.spice").write_text(cell_text)
    found = spice.run(gain_deck(corner, params, target_ma), folder, "gain")
    source = folder / "gain.out"
    names = [f"s{pair}_{part}" for pair in ("11", "12", "21", "22") for part in ("re", "im")]
    bias, *values = spice.need(found, ["bias_ma", *names], source)
    if abs(bias - target_ma) > BIAS_TOLERANCE * target_ma:
        raise ThermalError(f"{source}: the collector current is {bias:g} mA, not {target_ma:g} mA")
    s = [complex(values[2 * k], values[2 * k + 1]) for k in range(4)]
    load_s = params["loads"]["peak_y1"].real
    return unilateral_gain_db(*s, load_s)


# MAIN

def proposal_of(args):
    return Ballast(args.q1_base_ohm, args.q1_emitter_ohm, args.q2_base_ohm, args.q2_emitter_ohm, args.split_mid)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.thermal",
                                     description="Electrothermal loop gain of the hottest Q1 and Q2 device")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--loadpull", default=str(LOADPULL), help="load-pull folder of the last sign-off run")
    parser.add_argument("--gating-ma", nargs="+", metavar="CORNER=MA", help="DC collector current at the gating "
                        "drive, in place of the sign-off run's")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=2, help="cases at once, one ngspice run each (default 2)")
    for name in ("q1-base", "q1-emitter", "q2-base", "q2-emitter"):
        parser.add_argument(f"--{name}-ohm", type=float, default=0.0,
                            help=f"own {name.replace('-', ' ')} resistor of every device")
    parser.add_argument("--split-mid", action="store_true", help="each Q1 collector on its own Q2 emitter")
    parser.add_argument("--gain", action="store_true", help="also the matched gain at f0 at rest, as built and "
                        "with the ballast")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        spice.kit_root()
        params = design.load(args.design)
        proposal = proposal_of(args)
        try:
            text = Path(args.netlist).read_text()
        except OSError as error:
            raise ThermalError(f"{args.netlist}: the netlist can't be read ({error.strerror}); "
                               "make views writes it") from None
        groups = read_devices(text, params)
        if own_nodes(groups)[1] and not proposal.split_mid:
            # the template draws each row on a mid node of its own
            proposal = replace(proposal, split_mid=True)
        built = text
        if check_arrangement(groups, proposal):
            text = rewrite(text, proposal, params)
            groups = read_devices(text, params)
        rth_card = card_rth(params["nx"])
        gating = parse_gating(args.gating_ma)
        missing = [corner for corner in args.corners if corner not in gating]
        gating.update(gating_currents(args.loadpull, missing))
    except (design.DesignError, spice.SpiceError, ThermalError) as error:
        print(f"thermal: {error}", file=sys.stderr)
        print(f"thermal: FAIL ({error})")
        return 1

    currents = {"rest": params["q1_quiescent_ma"]}
    cases = [(corner, point) for corner in args.corners for point in POINTS]
    runs = Path(args.runs) / proposal.slug()
    print(f"rth of npn13G2 Nx = {params['nx']} from the card: {rth_card:.1f} K/W")
    print(f"arrangement: {proposal.describe()}")
    for corner in args.corners:
        print(f"{corner}: {params['q1_quiescent_ma']:g} mA at rest, {gating[corner]:.3f} mA at the gating drive")

    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for corner, point in cases:
            target = currents["rest"] if point == "rest" else gating[corner]
            futures[pool.submit(run_case, corner, point, target, params, text, groups, rth_card, proposal,
                                runs)] = (corner, point)
        for future in as_completed(futures):
            case = futures[future]
            try:
                results[case] = future.result()
            except (spice.SpiceError, ThermalError, OSError) as error:
                results[case] = {"error": str(error)}
            print(f"{case[0]} {case[1]}: " + ("failed, " + results[case]["error"] if "error" in results[case]
                                                else "done"), flush=True)

    print()
    for line in table_lines(cases, results):
        print(line)
    print()
    for line in second_lines(cases, results):
        print(line)

    others = []
    if proposal.resistors():
        print()
        print("resistor sizes, value by ngspice at each corner")
        for role, kind, value in proposal.resistors():
            try:
                width, length = resistor_size(kind, value)
                read = {corner: run_resistor(runs / f"{role}-{corner}", corner, kind, width, length)
                        for corner in args.corners}
                if "typical" in read and abs(read["typical"] / value - 1) > SIZE_TOLERANCE:
                    raise ThermalError(f"{kind} w={width:g} um l={length:.3f} um reads {read['typical']:.1f} ohm "
                                       f"at typical, not {value:g} ohm")
                print(f"{role:<12}{value:8g} ohm  {kind} w={width:g} um l={length:.2f} um  "
                      + ", ".join(f"{corner} {ohm_read:.1f}" for corner, ohm_read in read.items()))
            except (spice.SpiceError, ThermalError, OSError) as error:
                others.append(f"the size of {role}")
                print(f"{role:<12}failed: {error}")

    if args.gain:
        print()
        print(f"matched gain at f0 at rest, unilateral estimate into "
              f"{params['loads']['peak_y1'].real * 1e3:g} mS")
        for corner in args.corners:
            try:
                before = run_gain(runs / f"{corner}-gain-built", corner, params, built, currents["rest"])
                after = run_gain(runs / f"{corner}-gain-ballast", corner, params, text, currents["rest"])
                print(f"{corner:<10} as built {before:6.2f} dB, with {proposal.describe()} {after:6.2f} dB, "
                      f"change {after - before:+.2f} dB")
            except (spice.SpiceError, ThermalError, OSError) as error:
                others.append(f"the gain at {corner}")
                print(f"{corner:<10} failed to run: {error}")

    print()
    status, last = verdict(cases, results, proposal, others)
    print(last)
    return status


if __name__ == "__main__":
    sys.exit(main())
