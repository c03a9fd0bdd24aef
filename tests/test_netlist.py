import re
import tomllib

import pytest

from anole import cli, design, netlist
from conftest import DESIGN, PARAMS, edited, instances


def test_default_netlist():
    params = design.load(DESIGN)
    text = netlist.render(params, "pa_unit.toml")
    assert re.search(r"^\.subckt pa_unit RF_IN RF_OUT VB1 VB2 GND$", text, re.M)
    devices = PARAMS["q1_devices"] + PARAMS["q2_devices"]
    assert instances(text) == {"npn13G2": devices, "cap_cmim": 2, "rsil": 1, "rppd": 1}
    assert text.count(f"Nx={PARAMS['nx']}") == devices
    assert f"w={PARAMS['bypass_w_um']:g}e-6 l={PARAMS['bypass_l_um']:g}e-6" in text


def test_counts_follow_the_design():
    params = design.check(edited({"set": {"core.q1_devices": 3, "core.q2_devices": 3, "core.nx": 4}}))
    text = netlist.render(params, "test")
    counts, emitters = netlist.devices(text)
    assert counts["npn13G2"] == 6
    assert emitters == 6 * 4
    # each row has a mid node of its own
    assert "XQ1_2 MID2 B1 GND GND" in text and "XQ2_2 RF_OUT VB2 MID2 GND" in text


def write_design(root, data):
    lines = []
    for key, value in data.items():
        if not isinstance(value, dict):
            lines.append(f"{key} = {value!r}".replace("'", '"'))
    for section, table in data.items():
        if isinstance(table, dict):
            lines.append(f"[{section}]")
            lines += [f"{key} = {value!r}".replace("'", '"') for key, value in table.items()]
    (root / "cells").mkdir(parents=True, exist_ok=True)
    (root / "cells" / "pa_unit.toml").write_text("\n".join(lines) + "\n")


def test_writer_round_trip(tmp_path):
    write_design(tmp_path, tomllib.loads(DESIGN.read_text()))
    assert design.load(tmp_path / "cells" / "pa_unit.toml") == design.load(DESIGN)


@pytest.mark.parametrize("case, key", [
    ({"set": {"kit": "nokit"}}, "kit"),
    ({"drop": "core.q2_devices"}, "core.q2_devices"),
    ({"set": {"core.nx": "eight"}}, "core.nx"),
])
def test_build_stops_with_the_key(tmp_path, capsys, case, key):
    write_design(tmp_path, edited(case))
    assert cli.main(["build", "pa_unit", "--root", str(tmp_path)]) == 1
    message = capsys.readouterr().err
    assert key in message
    assert not (tmp_path / "build" / "gds").exists()


def test_device_and_emitter_counts_of_a_netlist():
    text = "XQ1_0 MID B1 GND GND npn13G2 Nx=3\nXQ1_1 MID B1 GND GND npn13G2 Nx=5\nXCB A B cap_cmim w=1e-6 l=1e-6\n"
    assert netlist.devices(text) == ({"npn13G2": 2, "cap_cmim": 1}, 8)


@pytest.mark.parametrize("line", ["XQ1_0 MID B1 GND GND npn13G2\n", "XQ1_0 MID B1 GND GND npn13G2 Nx=2.5\n",
                                  "XQ1_0 MID B1 GND GND npn13G2 Nx=2 Nx=3\n"], ids=["no Nx", "Nx not whole", "two Nx"])
def test_an_npn13g2_without_one_whole_nx_fails(line):
    with pytest.raises(design.DesignError, match="no whole Nx"):
        netlist.devices(line)
