"""Terminated stability of pa_unit: the kick transient that gates, and the one-port view printed beside it.

The extracted cell carries the estimated connection inductances at 1x and 2x. It is terminated as the benches use
it: the source and the input match of build/pa_unit/bench.inc at RF_IN, the load network of one load point at
RF_OUT (feed, tuning element, DC block, load and harmonic traps), and at VB1 and VB2 stand-ins of the planned base
follower and cascode base buffer (an npn13G2 follower each, fed from a reference node, with its standing current).
Q1's collector current is set by the follower's reference at rest and at the DC current of the gating drive.

The gate: a short current pulse goes into the cascode mid node of the first row, RF_OUT and Q1's base node in turn.
The response of each must fall to 1/kick_decay of its peak within kick_periods periods of f0 and must not grow. A run
that does not finish, or a table that is missing or garbled, fails.

The one-port view: at RF_IN, RF_OUT, VB1 and VB2, the impedance of the cell with every other port terminated plus
that of the termination, and its real part where the imaginary part crosses zero, from 1 MHz to 100 GHz. It is
printed and never passes or fails the cell, since it holds only when the cell is stable with that port open.
"""
import argparse
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from anole import attempts, benchnet, design, inductance, pending, spice, stability, thermal, wiring

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "cells" / "pa_unit.toml"
NETLIST = ROOT / "build" / "extracted" / "pa_unit.spice"
BENCH = ROOT / "build" / "pa_unit" / "bench.inc"
RUNS = ROOT / "build" / "terminated"
KEY = "release1:loadpull:corners:terminated_stability"
CHECK = "terminated stability"

CORNERS = ("typical", "slow_hot", "fast_cold")
POINTS = ("rest", "gating")
SCALES = (1, 2)
NODES = ("mid", "RF_OUT", "b1")
PORTS = ("RF_IN", "RF_OUT", "VB1", "VB2")

# KICK
KICK_A = 1e-3           # pulse height
KICK_WIDTH_S = 2e-12    # pulse width, a sixteenth of a period at f0
KICK_EDGE_S = 1e-12
LEAD_PERIODS = 2        # before the first kick, and after each window before the next kick
STEPS_PER_PERIOD = 50   # as the load-pull's time step
VNTOL_V = 1e-6          # ngspice's default vntol: an amplitude under it is numerical noise, not growth
PEAK_LEAST_V = 1e-4     # a kick response under a hundred vntol can't show a decay of 1000

# STAND-INS OF THE BIAS FEEDS
FOLLOWER_NX = 1
VB1_SWEEP = stability.VB1_SWEEP
VBE_GUESS_V = 0.8               # a stand-in's reference sits this far above its pin
CHOKE_H = 1.0                   # holds a pin's DC, open from 1 MHz up
COUPLING_F = 1e-6               # a stand-in to its pin, a short from 1 MHz up
BIAS_TOLERANCE = 0.02

# ONE-PORT VIEW
VIEW_START_HZ = 1e6
VIEW_STOP_HZ = 100e9
VIEW_PER_DECADE = 20
VIEW_FILE = "view.txt"
FEED_HZ = (1e6, 1e9, 28e9)      # where the stand-ins' impedances are printed
KICK_FILE = "kick.txt"


class TerminatedError(RuntimeError):
    pass


# CELL

def kicked_cell(text, scale, inductances):
    """The extracted cell with the connection inductances at scale and a pulse source at each kicked node, the
    node names and the times of the kicks."""
    loaded = wiring.rewrite(text, None, {name: scale * value for name, value in inductances.items()})
    mid = attempts.mid_nodes(loaded)[0]
    lines, start, end = attempts.cell_body(loaded)
    nodes, names = attempts.nodes_and_names(lines, start, end)
    targets = {"mid": mid, "RF_OUT": "RF_OUT", "b1": attempts.Q1_BASE}
    for label, node in targets.items():
        if node.lower() not in nodes:
            raise TerminatedError(f"the kicked node {node} ({label}) is not in the extracted cell")
    return loaded, targets


def add_kicks(text, targets, times, cell="pa_unit"):
    lines, start, end = attempts.cell_body(text, cell)
    _, names = attempts.nodes_and_names(lines, start, end)
    added = []
    for (label, node), time in zip(targets.items(), times):
        name = f"IKICK_{label.upper()}"
        if name.lower() in names:
            raise TerminatedError(f"{name} is already used in {cell}")
        added.append(f"{name} GND {node} PULSE(0 {KICK_A:g} {time:.6e} {KICK_EDGE_S:g} {KICK_EDGE_S:g} "
                     f"{KICK_WIDTH_S:g} 1)")
    body = [line for _, line in lines]
    return "\n".join(body[:end] + ["* KICKS OF THE TERMINATED STABILITY CHECK"] + added + body[end:]) + "\n"


def kick_times(params):
    period = 1 / params["f0_hz"]
    span = params["kick_periods"] + LEAD_PERIODS
    return [period * (LEAD_PERIODS + k * span) for k in range(len(NODES))], period * (LEAD_PERIODS + 3 * span)


# DECKS
# Each pin's DC comes from an ideal source through a choke, VB1 set so that Q1 carries the case's current and VB2 at
# the design's cascode base voltage, so that the operating point is the benches' and is unique. The stand-ins of
# the follower and the buffer reach the pins through coupling capacitors and present their RF impedance, each biased
# on its own at the planned current: the standing current plus the pin's DC current. With the follower's own DC in
# the loop, the fast_cold cell at rest held two operating points (11.0 and 15.5 mA at one reference voltage), and
# the run took the one it reached first.

def reference_ohm(corner, params):
    """Small-signal resistance of the planned reference node, two base-emitter junctions at reference_ua."""
    temp = spice.corners()[corner]["temp"]
    return 2 * thermal.BOLTZMANN * (temp + thermal.KELVIN) / thermal.CHARGE / (params["reference_ua"] * 1e-6)


def stand_in(name, collector, node, corner, params):
    """An npn13G2 follower into node through a coupling capacitor, fed from the reference ref_NAME through the
    reference node's resistance, with its emitter current set by the ideal sink ISINK_NAME."""
    return [
        f"RREF_{name} ref_{name} fb_{name} {reference_ohm(corner, params):.6g}",
        f"XF_{name} {collector} fb_{name} fe_{name} 0 npn13G2 Nx={FOLLOWER_NX}",
        f"ISINK_{name} fe_{name} 0 {params['follower_standing_ua'] * 1e-6:.6g}",
        f"CC_{name} fe_{name} {node} {COUPLING_F:g}",
    ]


def feeds(suffix, vb1_node, vb2_node, corner, params):
    """The follower on VDD at VB1 and the buffer stand-in on VCC at VB2, and the chokes that hold the pins' DC."""
    return [
        *stand_in(f"b1{suffix}", "vdd", vb1_node, corner, params),
        *stand_in(f"b2{suffix}", "supply0", vb2_node, corner, params),
        f"LDC1{suffix} vb1src {vb1_node} {CHOKE_H:g}",
        f"LDC2{suffix} vb2src {vb2_node} {CHOKE_H:g}",
    ]


def load_network(suffix, pin, load, supply="supply0"):
    """The load point's network at pin, fed from supply: only the main cell's feed runs through the sense VFEED."""
    return benchnet.load_lines(suffix, pin, load, supply)


def source(suffix, rf_in):
    return [f"RSRC{suffix} src{suffix} 0 {{source_ohm}}", f"XMATCH{suffix} src{suffix} {rf_in} input_match"]


def supplies(title, corner, bench, vb1, vb2, refs=None):
    refs = refs or (vb1 + VBE_GUESS_V, vb2 + VBE_GUESS_V)
    return [
        title,
        spice.header(corner).rstrip(),
        ".include cell.spice",
        f".include {bench}",
        "",
        "* SUPPLIES, PIN SOURCES AND THE REFERENCES OF THE STAND-INS",
        "VVCC supply0 0 {vcc}",
        "VFEED supply0 supply 0",
        "VVDD vdd 0 {vdd}",
        f"VVB1 vb1src 0 {vb1:.7g}",
        f"VVB2 vb2src 0 {vb2:.7g}",
        f"VREF_b1 ref_b1 0 {refs[0]:.7g}",
        f"VREF_b2 ref_b2 0 {refs[1]:.7g}",
    ]


def settle_feeds(params, suffixes=("",)):
    """Control lines: after the collector search, each stand-in's sink and reference follow the pins' DC, so that
    it runs at its planned current with its emitter near the pin; the figures of the operating point are echoed."""
    standing = params["follower_standing_ua"], params["buffer_standing_ua"]
    lines = [
        "let ib1 = -i(vvb1) * 1e6",
        "let ib2 = -i(vvb2) * 1e6",
        f"let sink1 = ({standing[0]:g} + abs(ib1)) * 1e-6",
        f"let sink2 = ({standing[1]:g} + abs(ib2)) * 1e-6",
        f"let ref1 = v(vb1src) + {VBE_GUESS_V:g}",
        f"let ref2 = v(vb2src) + {VBE_GUESS_V:g}",
        "let pin1 = v(vb1src)",
        "* values that outlive the next analysis are kept as variables",
        *[f"set {name}_val = $&{name}" for name in ("ib1", "ib2", "sink1", "sink2", "ref1", "ref2", "pin1")],
        "alter VREF_b1 dc = $ref1_val",
        "alter VREF_b2 dc = $ref2_val",
    ]
    for suffix in suffixes:
        lines += [f"alter ISINK_b1{suffix} dc = $sink1_val", f"alter ISINK_b2{suffix} dc = $sink2_val"]
    return lines + [
        "op",
        "let bias = i(vfeed) * 1e3",
        'echo "bias_ma = $&bias"',
        'echo "vb1_v = $pin1_val"',
        'echo "ib1_ua = $ib1_val"',
        'echo "ib2_ua = $ib2_val"',
        'echo "sink1_a = $sink1_val"',
        'echo "sink2_a = $sink2_val"',
        'echo "ref1_v = $ref1_val"',
        'echo "ref2_v = $ref2_val"',
    ]


def search(target_ma):
    """The collector search on VVB1, the collector current being that of the main cell's sensed feed."""
    return spice.collector_search(*VB1_SWEEP, target_ma, current="i(vfeed)", node="v(vb1src)")


def kick_deck(corner, bench, params, load, target_ma, targets, stop):
    period = 1 / params["f0_hz"]
    step = period / STEPS_PER_PERIOD
    probes = [f"v(xpa.{targets['mid'].lower()})", "v(rfout)", f"v(xpa.{targets['b1'].lower()})"]
    lines = supplies(f"pa_unit kick transient, {load}", corner, bench, VB1_SWEEP[0], params["vb2_v"]) + [
        "",
        "* SOURCE, MATCH, CELL, LOAD NETWORK AND BIAS FEEDS",
        *source("", "rfin"),
        "XPA rfin rfout vb1 vb2 0 pa_unit",
        *load_network("", "rfout", load, "supply"),
        *feeds("", "vb1", "vb2", corner, params),
        "",
        ".control",
        "set num_threads=1",
        *search(target_ma),
        *settle_feeds(params),
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {KICK_FILE} {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def view_deck(corner, bench, params, load, found):
    """Four copies of the cell, each with one port driven by an AC current and every other port terminated, and the
    four terminations alone, each driven the same way, all at the kick run's operating point (found)."""
    sinks = (found["sink1_a"], found["sink2_a"])
    copies = ("", "_O", "_B", "_C", "_T")
    lines = supplies(f"pa_unit one-port view, {load}", corner, bench, found["vb1_v"], params["vb2_v"],
                     (found["ref1_v"], found["ref2_v"])) + [
        "",
        "* RF_IN DRIVEN (it sits behind the cell's DC block and takes a path at DC)",
        "XPA rfin rfout vb1 vb2 0 pa_unit",
        *load_network("", "rfout", load, "supply"),
        *feeds("", "vb1", "vb2", corner, params),
        "IAC_RF_IN 0 rfin dc 0 ac 1",
        "RDC_IN rfin 0 1e12",
        "",
        "* RF_OUT DRIVEN, ITS DC THROUGH A CHOKE",
        "XPA_O rfin_o rfout_o vb1_o vb2_o 0 pa_unit",
        *source("_O", "rfin_o"),
        *feeds("_O", "vb1_o", "vb2_o", corner, params),
        f"LCHK_O supply0 rfout_o {CHOKE_H:g}",
        "IAC_RF_OUT 0 rfout_o dc 0 ac 1",
        "",
        "* VB1 DRIVEN, WITHOUT ITS STAND-IN",
        "XPA_B rfin_b rfout_b vb1_b vb2_b 0 pa_unit",
        *source("_B", "rfin_b"),
        *load_network("_B", "rfout_b", load),
        *feeds("_B", "vb1_bx", "vb2_b", corner, params),
        f"LDC_B vb1src vb1_b {CHOKE_H:g}",
        "IAC_VB1 0 vb1_b dc 0 ac 1",
        "",
        "* VB2 DRIVEN, WITHOUT ITS STAND-IN",
        "XPA_C rfin_c rfout_c vb1_c vb2_c 0 pa_unit",
        *source("_C", "rfin_c"),
        *load_network("_C", "rfout_c", load),
        *feeds("_C", "vb1_c", "vb2_cx", corner, params),
        f"LDC_C vb2src vb2_c {CHOKE_H:g}",
        "IAC_VB2 0 vb2_c dc 0 ac 1",
        "",
        "* THE TERMINATIONS ALONE",
        *source("_TI", "t_in"),
        "IAC_T_IN 0 t_in dc 0 ac 1",
        *load_network("_TO", "t_out", load),
        "IAC_T_OUT 0 t_out dc 0 ac 1",
        *feeds("_T", "t_vb1", "t_vb2", corner, params),
        "IAC_T_VB1 0 t_vb1 dc 0 ac 1",
        "IAC_T_VB2 0 t_vb2 dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        *[f"alter ISINK_b1{suffix} dc = {sinks[0]:.7g}" for suffix in copies],
        *[f"alter ISINK_b2{suffix} dc = {sinks[1]:.7g}" for suffix in copies],
        "op",
        "let bias = i(vfeed) * 1e3",
        'echo "bias_ma = $&bias"',
        f"ac dec {VIEW_PER_DECADE} {VIEW_START_HZ:g} {VIEW_STOP_HZ:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {VIEW_FILE} v(rfin) v(t_in) v(rfout_o) v(t_out) v(vb1_b) v(t_vb1) v(vb2_c) v(t_vb2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASURES

def numbers(path, rows, width):
    """The rows after the header as an array of width finite numbers each."""
    table = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(field) for field in row.split()]
        except ValueError:
            values = []
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise TerminatedError(f"{path}: line {number} is garbled: {row!r}")
        table.append(values)
    return np.array(table)


def read_kick(path, count=len(NODES)):
    """Time and the kicked nodes' voltages from the wrdata table of a kick run."""
    path = Path(path)
    if not path.is_file():
        raise TerminatedError(f"{path}: no kick table")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise TerminatedError(f"{path}: the kick table holds no rows")
    header = rows[0].split()
    if len(header) != count + 1 or header[0].lower() != "time":
        raise TerminatedError(f"{path}: header {' '.join(header)!r} is not time and {count} voltages")
    table = numbers(path, rows, count + 1)
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise TerminatedError(f"{path}: the times run backwards")
    # At the short steps of a ringing run wrdata's digits repeat a time; the last sample of each time is kept.
    table = table[np.append(steps > 0, True)]
    return table[:, 0], [table[:, k + 1] for k in range(count)]


def amplitude(time, values, start, stop):
    """Half the peak-to-peak of the response between start and stop with its straight-line drift removed."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise TerminatedError(f"fewer than four points between {start:.4g} s and {stop:.4g} s")
    t, v = time[inside], values[inside]
    slope, offset = np.polyfit(t - start, v, 1)
    rest = v - (offset + slope * (t - start))
    return float(rest.max() - rest.min()) / 2


def decay(time, values, kick, period, periods, factor):
    """Peak of the response after the kick, its amplitude over the last two of periods periods and over the two
    before, and the verdict: a response must fall to 1/factor of its peak and must not grow."""
    if time[0] > kick - period or time[-1] < kick + periods * period:
        raise TerminatedError(f"the table spans {time[0]:.4g} s to {time[-1]:.4g} s, not the period before the kick "
                              f"at {kick:.4g} s and the {periods} after it")
    before = (time >= kick - period) & (time < kick)
    rest = float(np.mean(values[before]))
    after = (time >= kick) & (time <= kick + periods * period)
    peak = float(np.max(np.abs(values[after] - rest)))
    last = amplitude(time, values, kick + (periods - 2) * period, kick + periods * period)
    earlier = amplitude(time, values, kick + (periods - 4) * period, kick + (periods - 2) * period)
    found = {"peak_v": peak, "last_v": last, "earlier_v": earlier,
             "decay": peak / last if last > 0 else math.inf}
    if peak < PEAK_LEAST_V:
        found["verdict"] = f"the response peaks at {peak:.3g} V, too small to judge"
    elif last > VNTOL_V and last > earlier:
        found["verdict"] = f"grows ({earlier:.3g} V, then {last:.3g} V over the last periods)"
    elif last * factor > peak:
        found["verdict"] = f"rings on (falls by {found['decay']:.4g}, {factor:g} needed)"
    else:
        found["verdict"] = "decays"
    found["passed"] = found["verdict"] == "decays"
    return found


def read_view(path):
    """Frequencies and the complex impedance of each port's cell and termination from the view's wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise TerminatedError(f"{path}: no one-port view table")
    rows = path.read_text().splitlines()
    count = 2 * len(PORTS)
    wanted = 1 + 2 * count
    if not rows or len(rows[0].split()) != wanted:
        raise TerminatedError(f"{path}: header {rows[0] if rows else ''!r} is not frequency and {count} complex "
                              "voltages")
    table = numbers(path, rows, wanted)
    if len(table) < 2:
        raise TerminatedError(f"{path}: fewer than two frequencies")
    hz = table[:, 0]
    columns = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(count)]
    return hz, {port: (columns[2 * k], columns[2 * k + 1]) for k, port in enumerate(PORTS)}


def crossings(hz, loop):
    """Frequency and real part of the loop impedance wherever its imaginary part changes sign, interpolated in
    log frequency."""
    found = []
    imag = loop.imag
    for k in range(len(hz) - 1):
        a, b = imag[k], imag[k + 1]
        if a == 0 or (a < 0) != (b < 0) and b != 0:
            share = 0.0 if a == 0 else a / (a - b)
            log_f = math.log(hz[k]) + share * (math.log(hz[k + 1]) - math.log(hz[k]))
            real = loop.real[k] + share * (loop.real[k + 1] - loop.real[k])
            found.append((math.exp(log_f), float(real)))
    return found


def ringing(time, values, kick, period, first, last):
    """Frequency and decay rate (1/s) of the ringing between first and last periods after the kick: the frequency
    from the zero crossings of the response with its drift removed, the rate from the slope of the log of the
    two-period amplitudes."""
    inside = (time >= kick + first * period) & (time <= kick + last * period)
    t, v = time[inside], values[inside]
    if len(t) < 8:
        raise TerminatedError(f"fewer than eight points between periods {first} and {last} after the kick")
    rest = v - np.polyval(np.polyfit(t, v, 1), t)
    zeros = t[:-1][np.sign(rest[:-1]) != np.sign(rest[1:])]
    if len(zeros) < 3:
        raise TerminatedError("the response does not ring: fewer than three zero crossings")
    frequency = (len(zeros) - 1) / 2 / (zeros[-1] - zeros[0])
    starts = np.arange(first, last - 1, 2)
    amplitudes = [amplitude(time, values, kick + j * period, kick + (j + 2) * period) for j in starts]
    if min(amplitudes) <= 0:
        raise TerminatedError("an amplitude of the ringing is zero")
    rate = -np.polyfit(starts * period, np.log(amplitudes), 1)[0]
    return float(frequency), float(rate)


def loop_rate(hz, loop, at_hz):
    """Decay rate (1/s) that a series loop of impedance loop predicts at its crossing at_hz: the real part over the
    slope of the imaginary part with angular frequency, R / (dX/domega), as R / 2L for a series R-L-C."""
    k = int(np.searchsorted(hz, at_hz))
    if not 0 < k < len(hz):
        raise TerminatedError(f"{at_hz:.4g} Hz is outside the view's frequencies")
    slope = (loop.imag[k] - loop.imag[k - 1]) / (2 * math.pi * (hz[k] - hz[k - 1]))
    share = (at_hz - hz[k - 1]) / (hz[k] - hz[k - 1])
    real = loop.real[k - 1] + share * (loop.real[k] - loop.real[k - 1])
    if slope <= 0:
        raise TerminatedError(f"the loop's reactance falls with frequency at {at_hz:.4g} Hz")
    return float(real / slope)


def worst(results):
    """The result with the least decay; the first wins a tie. results maps a name to a dict with 'decay'."""
    if not results:
        raise TerminatedError("no result to compare")
    name = min(results, key=lambda item: results[item]["decay"])
    return name, results[name]


# RUNS

def case_name(corner, point, scale, load):
    return f"{corner}-{point}-{scale}x-{load}"


def run_case(folder, cell, corner, bench, params, load, target_ma, targets, times, stop):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cell.spice").write_text(cell)
    found = spice.run(kick_deck(corner, bench, params, load, target_ma, targets, stop), folder, "kick")
    keys = ("bias_ma", "vb1_v", "ib1_ua", "ib2_ua", "sink1_a", "sink2_a", "ref1_v", "ref2_v")
    bias = spice.need(found, keys, folder / "kick.out")[0]
    if abs(bias - target_ma) > BIAS_TOLERANCE * target_ma:
        raise TerminatedError(f"{folder}: VB1 set {bias:.3f} mA, not {target_ma:.3f} mA")
    time, columns = read_kick(folder / KICK_FILE)
    period = 1 / params["f0_hz"]
    nodes = {label: decay(time, values, kick, period, params["kick_periods"], params["kick_decay"])
             for label, values, kick in zip(NODES, columns, times)}
    view = spice.run(view_deck(corner, bench, params, load, found), folder, "view")
    view_bias = spice.need(view, ("bias_ma",), folder / "view.out")[0]
    if abs(view_bias - bias) > BIAS_TOLERANCE * target_ma:
        raise TerminatedError(f"{folder}: the one-port view sits at {view_bias:.3f} mA, not the kick's {bias:.3f} mA")
    hz, ports = read_view(folder / VIEW_FILE)
    crossing = {port: crossings(hz, cell_z + term_z) for port, (cell_z, term_z) in ports.items()}
    feeds_at = {port: [complex(np.interp(math.log(f), np.log(hz), ports[port][1].real)
                               + 1j * np.interp(math.log(f), np.log(hz), ports[port][1].imag)) for f in FEED_HZ]
                for port in ("VB1", "VB2")}
    return {**{key: found[key] for key in keys}, "nodes": nodes, "crossings": crossing, "feeds": feeds_at}


# REPORT

def describe_view(found):
    parts = []
    for port in PORTS:
        points = found["crossings"][port]
        if not points:
            parts.append(f"{port} no crossing")
            continue
        least = min(points, key=lambda point: point[1])
        parts.append(f"{port} {len(points)} crossing{'s' if len(points) > 1 else ''}, least Re {least[1]:.2f} ohm "
                     f"at {least[0] / 1e9:.4g} GHz")
    return "; ".join(parts)


def describe(case, found):
    name = case_name(*case)
    if "error" in found:
        return f"{name}: did not run ({found['error']})"
    nodes = ", ".join(f"{label} {entry['verdict']}" + (f" by {entry['decay']:.3g}" if entry["passed"] else "")
                      for label, entry in found["nodes"].items())
    return f"{name}: {found['bias_ma']:.1f} mA; {nodes}"


def table(cases, results):
    lines = [f"{'case':<30}{'mA':>7}" + "".join(f"{label + ' decay':>14}" for label in NODES)]
    for case in cases:
        found = results[case]
        if "error" in found:
            lines.append(f"{case_name(*case):<30}{'did not run':>7}")
            continue
        cells = "".join(f"{found['nodes'][label]['decay']:>14.4g}" for label in NODES)
        lines.append(f"{case_name(*case):<30}{found['bias_ma']:>7.1f}{cells}")
    return "\n".join(lines)


def worst_lines(cases, results):
    """The least decay of each corner and node over the points, scales and loads that ran."""
    lines = []
    for corner in dict.fromkeys(case[0] for case in cases):
        for label in NODES:
            ran = {case_name(*case): results[case]["nodes"][label] for case in cases
                   if case[0] == corner and "nodes" in results[case]}
            if ran:
                name, entry = worst(ran)
                lines.append(f"worst at {corner}, {label}: decay {entry['decay']:.4g} in {name} ({entry['verdict']})")
    return lines


def summary(cases, results, factor):
    errors = [case for case in cases if "error" in results[case]]
    failed = [(case, label) for case in cases if "nodes" in results[case]
              for label, entry in results[case]["nodes"].items() if not entry["passed"]]
    if not errors and not failed:
        return f"{CHECK}: PASS"
    counts = []
    if failed:
        counts.append(f"{len(failed)} of {3 * (len(cases) - len(errors))} kicks do not decay by {factor:g}")
    if errors:
        counts.append(f"{len(errors)} of {len(cases)} runs did not run")
    return f"{CHECK}: FAIL ({'; '.join(counts)})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anole.terminated",
                                     description="Terminated stability of pa_unit: kick transients and the one-port "
                                                 "view")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted netlist of the cell")
    parser.add_argument("--paths", default=str(inductance.PATHS))
    parser.add_argument("--bench", default=str(BENCH), help="bench include with the input match and load points")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--loadpull", default=str(thermal.LOADPULL), help="load-pull folder of the last sign-off run")
    parser.add_argument("--gating-ma", nargs="+", metavar="CORNER=MA", help="DC collector current at the gating "
                        "drive, in place of the sign-off run's")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--points", nargs="+", default=list(POINTS), choices=POINTS)
    parser.add_argument("--scales", nargs="+", type=int, default=list(SCALES), choices=SCALES)
    parser.add_argument("--loads", nargs="+", default=list(design.LOAD_NAMES), choices=design.LOAD_NAMES)
    parser.add_argument("--pending", default=str(pending.PENDING), help="open-item list (default: signoff/pending)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        spice.kit_root()
        params = design.load(args.design)
        bench = stability.check_bench(args.bench)
        try:
            plain = Path(args.netlist).read_text()
        except OSError as error:
            raise TerminatedError(f"{args.netlist}: the extracted netlist can't be read ({error.strerror}); "
                                  "make views writes it") from None
        inductances = inductance.inductances_ph(args.paths)
        currents = {}
        if "gating" in args.points:
            gating = thermal.parse_gating(args.gating_ma)
            missing = [corner for corner in args.corners if corner not in gating]
            if missing:
                gating.update({corner: current for corner, current
                               in thermal.gating_currents(args.loadpull, missing).items()})
            currents.update({(corner, "gating"): gating[corner] for corner in args.corners})
        currents.update({(corner, "rest"): params["q1_quiescent_ma"] for corner in args.corners})
        times, stop = kick_times(params)
        cells, targets = {}, {}
        for scale in args.scales:
            loaded, targets = kicked_cell(plain, scale, inductances)
            cells[scale] = add_kicks(loaded, targets, times)
        listed = pending.reason(args.pending, KEY)
    except (design.DesignError, inductance.InductanceError, wiring.WiringError, attempts.AttemptError,
            thermal.ThermalError, stability.StabilityError, TerminatedError, spice.SpiceError,
            pending.PendingError) as error:
        print(f"{CHECK}: {error}", file=sys.stderr)
        print(f"{CHECK}: FAIL ({error})")
        return 1

    runs = Path(args.runs)
    print("inductance at 1x: " + ", ".join(f"{name} {value:.1f} pH" for name, value in inductances.items())
          + f" (from {args.paths})")
    print(f"kick: {KICK_A * 1e3:g} mA for {KICK_WIDTH_S * 1e12:g} ps into {', '.join(NODES)} in turn; each response "
          f"must fall by {params['kick_decay']:g} within {params['kick_periods']} periods of f0 and not grow")
    points = [(corner, point) for corner in args.corners for point in args.points]
    cases = [(corner, point, scale, load) for corner, point in points for scale in args.scales for load in args.loads]
    results = spice.run_all(cases, lambda case: run_case(runs / case_name(*case), cells[case[2]], case[0], bench,
                                                         params, case[3], currents[case[:2]], targets, times, stop),
                            args.jobs, describe, (spice.SpiceError, TerminatedError, OSError))

    print()
    print(table(cases, results))
    print()
    for line in worst_lines(cases, results):
        print(line)
    print()
    print("one-port view (printed only): real part of cell plus termination where the imaginary part crosses zero")
    for case in cases:
        if "crossings" in results[case]:
            print(f"{case_name(*case)}: {describe_view(results[case])}")
    print()
    print("impedance of the bias stand-ins at their pins, with the chokes that hold the pins' DC, in ohm")
    shown = set()
    for case in cases:
        found = results[case]
        if "feeds" not in found or case[:2] in shown:
            continue
        shown.add(case[:2])
        for port, label in (("VB1", "follower"), ("VB2", "buffer")):
            values = ", ".join(f"{z.real:.4g} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.4g} at {f / 1e9:g} GHz"
                               for z, f in zip(found["feeds"][port], FEED_HZ))
            sink = found["sink1_a" if port == "VB1" else "sink2_a"] * 1e6
            print(f"{case[0]} {case[1]}, {label} at {sink:.1f} uA: {values}")
    print()
    line = summary(cases, results, params["kick_decay"])
    did_not_run = any("error" in results[case] for case in cases)
    if line != f"{CHECK}: PASS" and not did_not_run:
        print(line.replace(f"{CHECK}: ", f"{CHECK}: measured ", 1))
    status, last = pending.verdict(CHECK, line, listed, KEY, args.pending, did_not_run=did_not_run)
    print(last)
    return status


if __name__ == "__main__":
    sys.exit(main())
