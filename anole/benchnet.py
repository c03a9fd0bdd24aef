import json
import math
from pathlib import Path

from scipy import optimize

from anole import design, spice, trajectory
from anole import netlist as netlist_module

HARMONICS = (2, 3)
ITERATIONS = 20
BIAS_TEE_H = 1e-6
BIAS_TEE_F = 1e-9
OPEN_OHM = 1e15


class BenchError(ValueError):
    pass


# ELEMENT ADMITTANCES, VCC AS AC GROUND

def trap(f0, harmonic, ohm, q):
    omega = 2 * math.pi * harmonic * f0
    inductance = q * ohm / omega
    return {"harmonic": harmonic, "l": inductance, "c": 1 / (omega ** 2 * inductance), "r": ohm}


def network_admittance(network, frequency):
    omega = 2 * math.pi * frequency
    total = 0j
    for item in network["traps"]:
        total += 1 / (item["r"] + 1j * omega * item["l"] + 1 / (1j * omega * item["c"]))
    total += 1 / (1j * omega * network["l_feed"]) + 1 / network["r_feed"]
    total += 1j * omega * network["c_tune"] + 1 / network["r_tune"]
    total += 1 / (network["r_block"] + 1 / (1j * omega * network["c_block"]) + network["r_load"])
    return total


# LOAD NETWORK

def load_network(name, target, params):
    """Sizes the bench load so that the pin sees target (S) at f0, counting traps, feed, block and Q losses."""
    f0, q = params["f0_hz"], params["bench_q"]
    omega = 2 * math.pi * f0
    if not (target.real > 0 and math.isfinite(abs(target))):
        raise BenchError(f"load {name}: target {target * 1e3:.2f} mS has no positive real part")

    traps = [trap(f0, harmonic, params["trap_ohm"], q) for harmonic in HARMONICS]
    x_block = params["block_ohm"]
    r_block = x_block / q
    y_traps = sum(1 / (t["r"] + 1j * omega * t["l"] + 1 / (1j * omega * t["c"])) for t in traps)

    def series(r_load):
        return 1 / (r_load + r_block - 1j * x_block)

    def solve(rest):
        # Each root lies above x_block, where the series branch falls with the load resistor.
        def residual(r_load):
            branch = series(r_load)
            return branch.real + abs(rest.imag - branch.imag) / q - rest.real

        low, high = x_block, 1e7
        if residual(low) <= 0:
            raise BenchError(f"load {name}: target conductance {rest.real * 1e3:.1f} mS is above what a "
                             f"{x_block:g} ohm DC block allows (bench.block_ohm)")
        if residual(high) >= 0:
            raise BenchError(f"load {name}: target conductance {rest.real * 1e3:.2f} mS is below the loss of "
                             f"its tuning element at Q = {q:g} ({abs(rest.imag) / q * 1e3:.2f} mS)")
        r_load = optimize.brentq(residual, low, high, xtol=1e-12, rtol=1e-13, maxiter=200)
        return r_load, rest.imag - series(r_load).imag

    network = {"traps": traps, "c_block": 1 / (omega * x_block), "r_block": r_block}
    r_load, b_tune = solve(target - y_traps)
    if b_tune < 0:
        # The tuning inductor goes to VCC and carries the DC feed.
        x_tune = -1 / b_tune
        network.update(kind="L", l_feed=x_tune / omega, r_feed=q * x_tune, c_tune=0.0, r_tune=OPEN_OHM, r_load=r_load)
    else:
        x_choke = params["choke_ohm"]
        y_choke = -1j / x_choke + 1 / (q * x_choke)
        r_load, b_tune = solve(target - y_traps - y_choke)
        if b_tune <= 0:
            raise BenchError(f"load {name}: no tuning element fits the target {target * 1e3:.2f} mS")
        x_tune = 1 / b_tune
        network.update(kind="C", l_feed=x_choke / omega, r_feed=q * x_choke, c_tune=1 / (omega * x_tune),
                       r_tune=q * x_tune, r_load=r_load)

    network["target"] = target
    error = abs(network_admittance(network, f0) - target) / abs(target)
    if error > 1e-9:
        raise BenchError(f"load {name}: the sized network misses its target by {error:.1e}")
    return network


# INPUT MATCH

def _series(x, q):
    return 1j * x + abs(x) / q


def _shunt(b, q):
    return 1j * b + abs(b) / q


def match_looking_in(match, z_cell, rs):
    """Impedance that the source resistance sees through the match into z_cell."""
    q = match["q"]
    if match["shunt_at"] == "source":
        return 1 / (_shunt(match["b"], q) + 1 / (_series(match["x"], q) + z_cell))
    return _series(match["x"], q) + 1 / (_shunt(match["b"], q) + 1 / z_cell)


def match_looking_back(match, rs):
    """Impedance that the cell sees through the match into the source resistance."""
    q = match["q"]
    if match["shunt_at"] == "source":
        return _series(match["x"], q) + 1 / (_shunt(match["b"], q) + 1 / rs)
    return 1 / (_shunt(match["b"], q) + 1 / (_series(match["x"], q) + rs))


def match_available_gain(match, rs):
    """Power available behind the match over the power available from the source resistance."""
    q = match["q"]
    z_shunt = 1 / _shunt(match["b"], q)
    if match["shunt_at"] == "source":
        transfer = z_shunt / (rs + z_shunt)
    else:
        transfer = z_shunt / (rs + _series(match["x"], q) + z_shunt)
    return rs * abs(transfer) ** 2 / match_looking_back(match, rs).real


def input_match(z_in, rs, q):
    """Lossy L-section that makes the source resistance see itself at f0."""
    if not (z_in.real > 0 and math.isfinite(abs(z_in))):
        raise BenchError(f"input match: cell input {z_in:.2f} ohm has no positive real part")
    shunt_at = "source" if z_in.real < rs else "cell"

    starts = []
    if shunt_at == "source":
        for sign in (1, -1):
            b = sign * math.sqrt(rs / z_in.real - 1) / rs
            starts.append((-z_in.imag + b * rs ** 2 / (1 + (b * rs) ** 2), b))
    else:
        y_in = 1 / z_in
        for sign in (1, -1):
            x = sign * math.sqrt(max(rs / y_in.real - rs ** 2, 0.0))
            starts.append((x, -y_in.imag + x / (rs ** 2 + x ** 2)))

    # Prefer a shunt capacitor (low pass), then the other solution.
    starts.sort(key=lambda start: start[1] <= 0)
    for x0, b0 in starts:
        def residual(values):
            trial = {"shunt_at": shunt_at, "x": values[0], "b": values[1], "q": q}
            error = match_looking_in(trial, z_in, rs) - rs
            return [error.real, error.imag]

        solution, info, status, _ = optimize.fsolve(residual, [x0, b0], full_output=True, xtol=1e-13)
        match = {"shunt_at": shunt_at, "x": float(solution[0]), "b": float(solution[1]), "q": q}
        if status == 1 and abs(match_looking_in(match, z_in, rs) - rs) < 1e-6 * rs:
            return match
    raise BenchError(f"input match: no L-section with Q = {q:g} matches {z_in:.2f} ohm to {rs:g} ohm")


def match_elements(match, f0):
    omega = 2 * math.pi * f0
    q = match["q"]
    x, b = match["x"], match["b"]
    series = {"kind": "L", "value": x / omega} if x > 0 else {"kind": "C", "value": 1 / (omega * -x)}
    series["r"] = abs(x) / q
    shunt = {"kind": "C", "value": b / omega} if b > 0 else {"kind": "L", "value": 1 / (omega * -b)}
    shunt["r"] = q / abs(b)
    return series, shunt


# TWO-PORT OF THE CELL

def two_port_deck(params, netlist, corner="typical", templates=netlist_module.TEMPLATES, limits=spice.LIMITS):
    omega = 2 * math.pi * params["f0_hz"]
    return netlist_module.fill(
        "two_port.sp.j2", templates, header=spice.header(corner, limits), netlist=str(Path(netlist).resolve()),
        f0=params["f0_hz"], vb2=params["vb2_v"], iq=params["q1_quiescent_ma"] * 1e-3,
        feed_l=params["cascode_feed_nh"] * 1e-9, feed_r=params["cascode_feed_ohm"], tee_l=BIAS_TEE_H,
        tee_c=BIAS_TEE_F,
        tee_rl=params["bench_q"] * omega * BIAS_TEE_H, tee_rc=1 / (params["bench_q"] * omega * BIAS_TEE_F))


def measure_two_port(params, netlist, folder, corner="typical", templates=netlist_module.TEMPLATES,
                     limits=spice.LIMITS):
    found = spice.run(two_port_deck(params, netlist, corner, templates, limits), folder, "two_port")
    names = [f"y{i}{j}_{part}" for i in (1, 2) for j in (1, 2) for part in ("re", "im")]
    spice.need(found, names + ["iq_ma", "vb1_v"], folder)
    y = {f"y{i}{j}": complex(found[f"y{i}{j}_re"], found[f"y{i}{j}_im"]) for i in (1, 2) for j in (1, 2)}
    if abs(found["iq_ma"] - params["q1_quiescent_ma"]) > 0.01 * params["q1_quiescent_ma"]:
        raise BenchError(f"two-port run: quiescent current {found['iq_ma']:.3f} mA, "
                         f"not the {params['q1_quiescent_ma']} mA of bias.q1_quiescent_ma")
    return y, found["vb1_v"]


def output_admittance(y, y_source):
    return y["y22"] - y["y12"] * y["y21"] / (y["y11"] + y_source)


def input_admittance(y, y_load):
    return y["y11"] - y["y12"] * y["y21"] / (y["y22"] + y_load)


def transducer_gain(y, y_source, y_load):
    denominator = (y["y11"] + y_source) * (y["y22"] + y_load) - y["y12"] * y["y21"]
    return 4 * y_source.real * y_load.real * abs(y["y21"]) ** 2 / abs(denominator) ** 2


# DESIGN

def design_benches(params, y):
    """Iterates the output admittance, the load networks and the match to a consistent set."""
    rs = params["source_ohm"]
    y_source = 1 / rs
    for iteration in range(1, ITERATIONS + 1):
        y_out = output_admittance(y, y_source)
        networks = {name: load_network(name, load - y_out, params) for name, load in params["loads"].items()}
        y_load = network_admittance(networks[design.PEAK_LOADS[0]], params["f0_hz"])
        z_in = 1 / input_admittance(y, y_load)
        match = input_match(z_in, rs, params["bench_q"])
        y_next = 1 / match_looking_back(match, rs)
        if abs(y_next - y_source) < 1e-9 * abs(y_source):
            break
        y_source = y_next
    else:
        raise BenchError(f"the bench networks did not settle in {ITERATIONS} iterations")

    gains = {}
    match_gain = match_available_gain(match, rs)
    for name in design.PEAK_LOADS:
        y_load = network_admittance(networks[name], params["f0_hz"])
        gains[name] = 10 * math.log10(match_gain * transducer_gain(y, y_source, y_load))
    return {"iterations": iteration, "y_out": y_out, "z_in": z_in, "y_source": y_source, "networks": networks,
            "match": match, "match_loss_db": -10 * math.log10(match_gain), "gain_db": gains}


def staircase(params, powers_dbm):
    """PWL points of the source EMF amplitude for each available power in turn, each held for the settling time
    and the window, with a period's ramp between steps, and the time the last step ends."""
    period = 1 / params["f0_hz"]
    hold = params["settle_ns"] * 1e-9 + (params["window_periods"] + 2) * period
    points, time = [], 0.0
    for index, dbm in enumerate(powers_dbm):
        amplitude = math.sqrt(8 * params["source_ohm"] * 10 ** (dbm / 10) * 1e-3)
        if index:
            time += period
        points.append((time, amplitude))
        time += hold
        points.append((time, amplitude))
    return points, time


def render(params, result, source, netlist, templates=netlist_module.TEMPLATES):
    f0 = params["f0_hz"]
    period = 1 / f0
    staircases = {"peak": staircase(params, params["staircase_dbm"]),
                  "backoff": staircase(params, params["backoff_staircase_dbm"])}

    series, shunt = match_elements(result["match"], f0)
    return netlist_module.fill(
        "bench.inc.j2", templates, source=source, netlist=netlist, params=params, result=result, series=series,
        shunt=shunt, shunt_at=result["match"]["shunt_at"], networks=result["networks"], staircases=staircases,
        tmax=period / params["points_per_period"], pi=math.pi, tee_l=BIAS_TEE_H, tee_c=BIAS_TEE_F, traps=result["networks"]["peak_y1"]["traps"],
        first=result["networks"]["peak_y1"])


def load_lines(suffix, pin, load, supply):
    """SPICE lines of the load network of the load point or trajectory point named load at pin, its feed from
    supply, with the parameters that bench.inc and trajectory.inc hold for it."""
    return [
        f"XTRAP{suffix} {pin} traps",
        f"LFEED{suffix} {supply} {pin} {{l_feed_{load}}}",
        f"RFEED{suffix} {supply} {pin} {{r_feed_{load}}}",
        f"CTUNE{suffix} {pin} 0 {{c_tune_{load}}}",
        f"RTUNE{suffix} {pin} 0 {{r_tune_{load}}}",
        f"CBLOCK{suffix} {pin} blk{suffix} {{c_block}}",
        f"RBLOCK{suffix} blk{suffix} lrs{suffix} {{r_block}}",
        f"RLOAD{suffix} lrs{suffix} 0 {{r_load_{load}}}",
    ]


def trajectory_points(params, path, y_out):
    """The load network of every trajectory point at each port, sized so the pin presents Y'(x) less y_out. Each
    gets an id that SPICE takes as a parameter suffix (t00_y1, t00_y2, ...)."""
    points = []
    for index, entry in enumerate(path):
        for port in ("y1", "y2"):
            name = f"t{index:02d}_{port}"
            points.append({"id": name, "name": entry["name"], "x": entry["x"], "backoff_db": entry["backoff_db"],
                           "port": port, "y": entry[port],
                           "network": load_network(f"{name} ({entry['name']})", entry[port] - y_out, params)})
    return points


def render_trajectory(params, result, points, source, netlist, templates=netlist_module.TEMPLATES):
    return netlist_module.fill("trajectory.inc.j2", templates, params=params, y_out=result["y_out"], points=points,
                               source=source, netlist=netlist)


def summary(params, result):
    def pair(value, scale=1e3):
        return [round(value.real * scale, 4), round(value.imag * scale, 4)]

    series, shunt = match_elements(result["match"], params["f0_hz"])
    return {
        "iterations": result["iterations"],
        "y_out_ms": pair(result["y_out"]),
        "z_in_ohm": pair(result["z_in"], 1),
        "match": {"shunt_at": result["match"]["shunt_at"], "series": series, "shunt": shunt},
        "match_loss_db": round(result["match_loss_db"], 3),
        "gain_db": {name: round(value, 3) for name, value in result["gain_db"].items()},
        "loads": {name: {"target_ms": pair(network["target"]), "kind": network["kind"], "r_load_ohm": network["r_load"],
                         "l_feed_h": network["l_feed"], "c_tune_f": network["c_tune"]}
                  for name, network in result["networks"].items()},
    }


def write(design_path, netlist, out_dir, corner="typical", root=spice.ROOT):
    # templates and corners come from the project tree root
    params = design.load(design_path)
    netlist = Path(netlist)
    out_dir = Path(out_dir)
    # a failed run leaves no include of an earlier run in place
    for name in ("bench.inc", "bench.json", "trajectory.inc", "trajectory.json", trajectory.SMITH_NAME):
        (out_dir / name).unlink(missing_ok=True)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no netlist to characterise")
    out_dir.mkdir(parents=True, exist_ok=True)
    templates, limits = Path(root) / "templates", Path(root) / "signoff" / f"{params['cell']}.limits.toml"
    y, vb1 = measure_two_port(params, netlist, out_dir / "two_port", corner, templates, limits)
    result = design_benches(params, y)
    result["vb1_v"] = vb1
    (out_dir / "bench.inc").write_text(render(params, result, Path(design_path).name, netlist.name, templates))
    path = trajectory.compute(params)
    points = trajectory_points(params, path, result["y_out"])
    (out_dir / "trajectory.inc").write_text(render_trajectory(params, result, points, Path(design_path).name,
                                                              netlist.name, templates))
    trajectory.write(out_dir / "trajectory.json", params, path, result["y_out"])
    trajectory.smith(out_dir / trajectory.SMITH_NAME, path, params["r_load_ohm"], result["y_out"])
    report = summary(params, result)
    report["vb1_v"] = vb1
    report["netlist"] = str(netlist)
    report["y_cell_ms"] = {key: [value.real * 1e3, value.imag * 1e3] for key, value in y.items()}
    report["trajectory"] = {entry["id"]: {"x": entry["x"], "port": entry["port"], "name": entry["name"],
                                          "target_ms": [entry["network"]["target"].real * 1e3,
                                                        entry["network"]["target"].imag * 1e3],
                                          "kind": entry["network"]["kind"]} for entry in points}
    (out_dir / "bench.json").write_text(json.dumps(report, indent=1) + "\n")
    return report
