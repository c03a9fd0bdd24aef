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

# BENCH AND BIAS INPUTS
[[case]]
name = "quiescent current of zero"
set = { "bias.q1_quiescent_ma" = 0.0 }
error = "bias.q1_quiescent_ma"

[[case]]
name = "quiescent current just over its range"
set = { "bias.q1_quiescent_ma" = 200.1 }
error = "bias.q1_quiescent_ma"

[[case]]
name = "cascode base just over VCC"
set = { "bias.vb2_v" = 2.51 }
error = "bias.vb2_v"

[[case]]
name = "load with no real part"
set = { "loads.backoff_ms" = [0.0, 5.0] }
error = "loads.backoff_ms"

[[case]]
name = "load with three numbers"
set = { "loads.peak_y1_ms" = [40.0, 17.3, 1.0] }
error = "loads.peak_y1_ms"

[[case]]
name = "load just over its range"
set = { "loads.peak_y2_ms" = [1000.1, -17.3] }
error = "loads.peak_y2_ms"

[[case]]
name = "staircase that falls"
set = { "bench.staircase_dbm" = [-20.0, -12.0, -13.0] }
error = "bench.staircase_dbm"

[[case]]
name = "staircase of two steps"
set = { "bench.backoff_staircase_dbm" = [-20.0, -12.0] }
error = "bench.backoff_staircase_dbm"

[[case]]
name = "staircase step just over its range"
set = { "bench.staircase_dbm" = [-20.0, 0.0, 40.1] }
error = "bench.staircase_dbm"

[[case]]
name = "drive currents that fall"
set = { "stability.drive_currents_ma" = [20.0, 10.0] }
error = "stability.drive_currents_ma"

[[case]]
name = "bench Q just under 1"
set = { "design.bench_q" = 0.99 }
error = "design.bench_q"

[[case]]
name = "f0 just under its range"
set = { "design.f0_hz" = 0.99e9 }
error = "design.f0_hz"

[[case]]
name = "window of one period"
set = { "bench.window_periods" = 1 }
error = "bench.window_periods"

[[case]]
name = "choke just under its range"
set = { "bench.choke_ohm" = 49.9 }
error = "bench.choke_ohm"

[[case]]
name = "missing stability section"
drop = "stability"
error = "stability: missing section"
