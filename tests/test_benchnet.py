import json
import math

import pytest

from anole import benchnet, design, spice
from conftest import BENCH_INC, BENCH_JSON, DESIGN, EXTRACTED, ROOT, SCHEMATIC, built

# A cascode-like two-port at f0, in S, for the tests that need no simulator
CELL = {"y11": complex(0.022, 0.044), "y12": complex(0.00025, -0.00016), "y21": complex(0.11, -0.105),
        "y22": complex(-0.0006, 0.026)}


@pytest.fixture(scope="module")
def params():
    return design.load(DESIGN)


# LOAD NETWORK

def test_every_load_meets_its_target_and_shorts_the_harmonics(params):
    result = benchnet.design_benches(params, CELL)
    for name, network in result["networks"].items():
        y_pin = benchnet.network_admittance(network, params["f0_hz"])
        assert abs(y_pin - network["target"]) < 1e-6 * abs(network["target"]), name
        for harmonic in (2, 3):
            z_pin = 1 / benchnet.network_admittance(network, harmonic * params["f0_hz"])
            assert abs(z_pin) < 1.1 * params["trap_ohm"], (name, harmonic)


@pytest.mark.parametrize("load", design.LOAD_NAMES)
def test_network_and_cell_output_add_up_to_the_load(params, load):
    # The cell's output admittance sits in parallel with the network at the pin, so the two must sum to the load at
    # the intrinsic collector. A network sized for load + y_out would miss it by twice |y_out|.
    result = benchnet.design_benches(params, CELL)
    network = benchnet.network_admittance(result["networks"][load], params["f0_hz"])
    assert abs(network + result["y_out"] - params["loads"][load]) < 1e-6 * abs(params["loads"][load])
    assert abs(result["y_out"]) > 0.1 * abs(params["loads"][load])


def test_capacitive_target_is_tuned_by_a_capacitor_beside_the_choke(params):
    network = benchnet.load_network("test", complex(0.02, 0.03), params)
    assert network["kind"] == "C" and network["c_tune"] > 0
    assert math.isclose(2 * math.pi * params["f0_hz"] * network["l_feed"], params["choke_ohm"])
    assert abs(benchnet.network_admittance(network, params["f0_hz"]) - complex(0.02, 0.03)) < 1e-8


def test_inductive_target_feeds_through_the_tuning_inductor(params):
    network = benchnet.load_network("test", complex(0.02, -0.03), params)
    assert network["kind"] == "L" and network["c_tune"] == 0
    assert abs(benchnet.network_admittance(network, params["f0_hz"]) - complex(0.02, -0.03)) < 1e-8


@pytest.mark.parametrize("target, message", [
    (complex(0.0, -0.02), "no positive real part"),
    (complex(-0.001, 0.01), "no positive real part"),
    (complex(0.0005, -0.06), "below the loss"),
    (complex(0.3, 0.0), "above what"),
])
def test_unreachable_targets_fail(params, target, message):
    with pytest.raises(benchnet.BenchError, match=message):
        benchnet.load_network("test", target, params)


def test_conductance_just_past_the_tuning_loss(params):
    # The tuning element also cancels the traps, and alone it loses |B|/Q of what it cancels.
    omega = 2 * math.pi * params["f0_hz"]
    traps = [benchnet.trap(params["f0_hz"], n, params["trap_ohm"], params["bench_q"]) for n in (2, 3)]
    y_traps = sum(1 / (t["r"] + 1j * omega * t["l"] + 1 / (1j * omega * t["c"])) for t in traps)
    rest = complex(0, -0.06)
    loss = abs(rest.imag) / params["bench_q"]
    with pytest.raises(benchnet.BenchError, match="below the loss"):
        benchnet.load_network("test", y_traps + complex(0.99 * loss, rest.imag), params)
    target = y_traps + complex(1.2 * loss, rest.imag)
    network = benchnet.load_network("test", target, params)
    assert abs(benchnet.network_admittance(network, params["f0_hz"]) - target) < 1e-8


# INPUT MATCH

@pytest.mark.parametrize("z_in", [complex(8.7, -17.9), complex(3.3, -19.1), complex(120, 40), complex(20, 15)])
def test_match_shows_the_source_its_own_resistance(z_in):
    match = benchnet.input_match(z_in, 50.0, 30.0)
    assert match["shunt_at"] == ("source" if z_in.real < 50 else "cell")
    assert abs(benchnet.match_looking_in(match, z_in, 50.0) - 50.0) < 1e-6


def test_match_of_an_input_with_no_real_part_fails():
    with pytest.raises(benchnet.BenchError, match="no positive real part"):
        benchnet.input_match(complex(-1.0, -10.0), 50.0, 30.0)


def test_match_loss_grows_as_q_falls():
    z_in = complex(8.7, -17.9)
    gains = [benchnet.match_available_gain(benchnet.input_match(z_in, 50.0, q), 50.0) for q in (1e6, 30, 10)]
    assert gains[0] == pytest.approx(1.0, abs=1e-4)
    assert 1 > gains[0] > gains[1] > gains[2] > 0


def biased_cell(netlist):
    # VB2 comes through the load-pull's feed, as in the tool's two-port run.
    return spice.header("typical") + f""".include {netlist}
.include {built(BENCH_INC)}
VCC supply 0 {{vcc}}
VB2 cascode 0 {{vb2}}
LVB2 cascode base2 {{feed_l}}
RVB2 cascode base2 {{feed_r}}
VB1 base1 0 {{vb1}}
"""


def source_and_cell_deck(params, netlist, load="peak_y1"):
    return biased_cell(netlist) + f"""VSRC emf 0 dc 0 ac 1
RSRC emf source {{source_ohm}}
XMATCH source rfin input_match
XPA rfin rfout base1 base2 0 pa_unit
VOUT rfout pin 0
XTRAP pin traps
VFEED supply feed 0
LFEED feed pin {{l_feed_{load}}}
RFEED feed pin {{r_feed_{load}}}
CTUNE pin 0 {{c_tune_{load}}}
RTUNE pin 0 {{r_tune_{load}}}
CBLOCK pin block {{c_block}}
RBLOCK block load {{r_block}}
RLOAD load 0 {{r_load_{load}}}
.control
ac lin 1 {params['f0_hz']} {params['f0_hz']}
let zs = v(source) / (-i(vsrc))
let gamma = (zs - {params['source_ohm']}) / (zs + {params['source_ohm']})
let return_loss = -20 * log10(mag(gamma))
let pout = 0.5 * (real(v(pin)) * real(i(vout)) + imag(v(pin)) * imag(i(vout)))
let gain = 10 * log10(pout * 8 * {params['source_ohm']})
echo "return_loss_db = $&return_loss"
echo "gain_db = $&gain"
.endc
.end
"""


def run_source_and_cell(params, netlist, folder):
    return spice.run("match into the core\n" + source_and_cell_deck(params, netlist), folder)


@pytest.mark.kit
def test_match_return_loss_into_the_extracted_core(params, tmp_path):
    found = run_source_and_cell(params, built(EXTRACTED), tmp_path)
    assert found["return_loss_db"] > 20


@pytest.mark.kit
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: miss:benchnet:match_into_schematic in signoff/pending")
def test_match_return_loss_into_the_schematic_core(params, tmp_path):
    # The match is designed on the extracted core, whose input wiring the schematic lacks.
    found = run_source_and_cell(params, built(SCHEMATIC), tmp_path)
    assert found["return_loss_db"] > 20, f"{found['return_loss_db']:.1f} dB"


@pytest.mark.kit
def test_gain_prediction_against_a_direct_ac_run(params, tmp_path):
    report = json.loads(built(BENCH_JSON).read_text())
    found = run_source_and_cell(params, built(EXTRACTED), tmp_path)
    assert found["gain_db"] == pytest.approx(report["gain_db"]["peak_y1"], abs=0.05)


@pytest.mark.kit
def test_networks_alone_present_their_targets_in_ngspice(params, tmp_path):
    # One run reads each load network alone at its pin, and the cell's output admittance at RF_OUT with the source
    # and match at its input and the load-pull's cascode base feed. The two must sum to the load.
    report = json.loads(built(BENCH_JSON).read_text())
    deck = biased_cell(built(EXTRACTED)) + f"""RSRC source 0 {{source_ohm}}
XMATCH source rfin input_match
XPA rfin rfout base1 base2 0 pa_unit
LTEE supply rfout {{tee_l}}
IOUT 0 rfout dc 0 ac 1
"""
    for name in design.LOAD_NAMES:
        deck += (f"I{name} 0 pin_{name} dc 0 ac 1\nXT{name} pin_{name} traps\n"
                 f"LF{name} 0 pin_{name} {{l_feed_{name}}}\nRF{name} 0 pin_{name} {{r_feed_{name}}}\n"
                 f"CT{name} pin_{name} 0 {{c_tune_{name}}}\nRT{name} pin_{name} 0 {{r_tune_{name}}}\n"
                 f"CB{name} pin_{name} b_{name} {{c_block}}\nRB{name} b_{name} l_{name} {{r_block}}\n"
                 f"RL{name} l_{name} 0 {{r_load_{name}}}\n")
    deck += f".control\nac lin 1 {params['f0_hz']} {params['f0_hz']}\n"
    for node, name in [("rfout", "cell")] + [(f"pin_{name}", name) for name in design.LOAD_NAMES]:
        deck += (f"let g = real(1 / v({node})) * 1e3\nlet b = imag(1 / v({node})) * 1e3\n"
                 f'echo "g_{name} = $&g"\necho "b_{name} = $&b"\n')
    found = spice.run("load networks and output admittance\n" + deck + ".endc\n.end\n", tmp_path)

    # The bias tee's inductor (1 uH) is 5.7 uS at f0, far below the 1 % allowed.
    cell = complex(*spice.need(found, ["g_cell", "b_cell"]))
    assert abs(cell - complex(*report["y_out_ms"])) < 0.01 * abs(cell), (cell, report["y_out_ms"])
    for name in design.LOAD_NAMES:
        target = complex(*report["loads"][name]["target_ms"])
        network = complex(*spice.need(found, [f"g_{name}", f"b_{name}"]))
        load = params["loads"][name] * 1e3
        assert abs(network - target) < 0.01 * abs(target), (name, network, target)
        assert abs(cell + network - load) < 0.01 * abs(load), (name, cell, network, load)


# TWO-PORT RUN

@pytest.mark.kit
def test_two_port_with_a_missing_figure_fails(params, monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: {"y11_re": 0.02, "iq_ma": params["q1_quiescent_ma"],
                                                                  "vb1_v": 0.8})
    with pytest.raises(spice.SpiceError, match="no figure"):
        benchnet.measure_two_port(params, EXTRACTED, tmp_path)


@pytest.mark.kit
@pytest.mark.parametrize("ratio, fails", [(0.989, True), (0.991, False), (1.009, False), (1.011, True)],
                         ids=["just under 1 % low", "just inside low", "just inside high", "just over 1 % high"])
def test_two_port_current_within_one_percent(params, monkeypatch, tmp_path, ratio, fails):
    figures = {f"y{i}{j}_{part}": 0.01 for i in (1, 2) for j in (1, 2) for part in ("re", "im")}
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: {**figures, "iq_ma": ratio * params["q1_quiescent_ma"],
                                                                  "vb1_v": 0.8})
    if fails:
        with pytest.raises(benchnet.BenchError, match="quiescent current"):
            benchnet.measure_two_port(params, EXTRACTED, tmp_path)
    else:
        y, vb1 = benchnet.measure_two_port(params, EXTRACTED, tmp_path)
        assert vb1 == 0.8 and y["y21"] == complex(0.01, 0.01)


def test_garbled_simulator_line_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figures("y11_re = 1.2.3\n")


def test_bench_include_carries_the_bias_tee_of_the_sizing():
    text = built(BENCH_INC).read_text()
    assert f".param tee_l={benchnet.BIAS_TEE_H} tee_c={benchnet.BIAS_TEE_F}" in text.splitlines()
    deck = (ROOT / "benches" / "smallsignal.sp").read_text()
    tee = [line for line in deck.splitlines() if line.split()[:1] and line.split()[0] in
           ("LVB2", "LVB2P", "LTEE", "CTEE", "RVB2", "RVB2P", "RTEE", "RTEEC")]
    assert len(tee) == 8 and all("tee_" in line for line in tee)


@pytest.mark.kit
def test_every_trajectory_network_presents_its_target_in_ngspice(params, tmp_path):
    # each load network of the trajectory include alone at its pin, against the target of bench.json, within 1 %
    report = json.loads(built(BENCH_JSON).read_text())
    include = ROOT / "build" / "pa_unit" / "trajectory.inc"
    points = report["trajectory"]
    assert len(points) >= 2 * 16
    deck = spice.header("typical") + f".include {built(BENCH_INC)}\n.include {built(include)}\n"
    for name in points:
        deck += (f"I{name} 0 pin_{name} dc 0 ac 1\nXT{name} pin_{name} traps\n"
                 f"LF{name} 0 pin_{name} {{l_feed_{name}}}\nRF{name} 0 pin_{name} {{r_feed_{name}}}\n"
                 f"CT{name} pin_{name} 0 {{c_tune_{name}}}\nRT{name} pin_{name} 0 {{r_tune_{name}}}\n"
                 f"CB{name} pin_{name} b_{name} {{c_block}}\nRB{name} b_{name} l_{name} {{r_block}}\n"
                 f"RL{name} l_{name} 0 {{r_load_{name}}}\n")
    deck += f".control\nac lin 1 {params['f0_hz']} {params['f0_hz']}\n"
    for name in points:
        deck += (f"let g = real(1 / v(pin_{name})) * 1e3\nlet b = imag(1 / v(pin_{name})) * 1e3\n"
                 f'echo "g_{name} = $&g"\necho "b_{name} = $&b"\n')
    found = spice.run("trajectory load networks\n" + deck + ".endc\n.end\n", tmp_path)
    y_out = complex(*report["y_out_ms"])
    for name, point in points.items():
        network = complex(*spice.need(found, [f"g_{name}", f"b_{name}"]))
        target = complex(*point["target_ms"])
        assert abs(network - target) < 0.01 * abs(target), (name, network, target)
        # the pin's target plus the cell's output admittance (rounded to 0.1 uS in bench.json) is the load at the
        # collector
        y = trajectory_load(params, point)
        assert abs(target + y_out - y) < 1e-4 * abs(y), (name, target, y)


def trajectory_load(params, point):
    from anole import chireix
    y1, y2 = chireix.admittances(point["x"], params["b_ch_rl"], params["r_load_ohm"])
    return complex(y1 if point["port"] == "y1" else y2) * 1e3
