# Edits to cells/pa_unit.toml, each applied alone. A case with error must fail with a message holding it.

# COUNTS
[[case]]
name = "Q1 count just under 1"
set = { "core.q1_devices" = 0 }
error = "core.q1_devices"

[[case]]
name = "Q2 count just under 1"
set = { "core.q2_devices" = 0 }
error = "core.q2_devices"

[[case]]
name = "Q2 one device larger than Q1"
set = { "core.q2_devices" = 7 }
error = "core.q2_devices"

[[case]]
name = "Q2 equal to Q1"
set = { "core.q2_devices" = 6 }

[[case]]
name = "single device each"
set = { "core.q1_devices" = 1, "core.q2_devices" = 1 }

[[case]]
name = "Nx just under the model range"
set = { "core.nx" = 0 }
error = "core.nx"

[[case]]
name = "Nx just over the model range"
set = { "core.nx" = 11 }
error = "core.nx"

[[case]]
name = "Nx at the top of the model range"
set = { "core.nx" = 10 }

[[case]]
name = "Nx not whole"
set = { "core.nx" = 8.5 }
error = "core.nx"

# DESIGN VALUES
[[case]]
name = "b just over 1"
set = { "design.b_ch_rl" = 1.001 }
error = "design.b_ch_rl"

[[case]]
name = "b at 1"
set = { "design.b_ch_rl" = 1.0 }

[[case]]
name = "b at 0"
set = { "design.b_ch_rl" = 0.0 }
error = "design.b_ch_rl"

[[case]]
name = "R_L at 0"
set = { "design.r_load_ohm" = 0.0 }
error = "design.r_load_ohm"

[[case]]
name = "f0 negative"
set = { "design.f0_hz" = -28e9 }
error = "design.f0_hz"

[[case]]
name = "VCC at 0"
set = { "design.vcc_v" = 0.0 }
error = "design.vcc_v"

[[case]]
name = "bench Q at 0"
set = { "design.bench_q" = 0.0 }
error = "design.bench_q"

[[case]]
name = "VCC not a number"
set = { "design.vcc_v" = nan }
error = "design.vcc_v"

[[case]]
name = "f0 as text"
set = { "design.f0_hz" = "28G" }
error = "design.f0_hz"

[[case]]
name = "count as true"
set = { "core.q1_devices" = true }
error = "core.q1_devices"

# PASSIVES
[[case]]
name = "bypass just under 2.2 pF"
set = { "bypass.mim_w_um" = 38.2, "bypass.mim_l_um" = 38.2 }
error = "bypass.mim_w_um"

[[case]]
name = "DC block side just under the PCell least"
set = { "dc_block.mim_w_um" = 1.13 }
error = "dc_block.mim_w_um"

[[case]]
name = "DC block just over one cmim"
set = { "dc_block.mim_w_um" = 73.0, "dc_block.mim_l_um" = 73.0 }
error = "dc_block.mim_w_um"

[[case]]
name = "damping width just under the PCell least"
set = { "bypass.damping_w_um" = 0.49 }
error = "bypass.damping_w_um"

[[case]]
name = "ballast length just under the PCell least"
set = { "ballast.rppd_l_um" = 0.49 }
error = "ballast.rppd_l_um"

# MISSING AND WRONG
[[case]]
name = "made-up kit"
set = { "kit" = "nokit" }
error = "kit"

[[case]]
name = "missing Nx"
drop = "core.nx"
error = "core.nx: missing key"

[[case]]
name = "missing ballast section"
drop = "ballast"
error = "ballast: missing section"

[[case]]
name = "missing kit"
drop = "kit"
error = "kit: missing key"
