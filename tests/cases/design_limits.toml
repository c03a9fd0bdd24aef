# Edits to cells/pa_unit.toml, each applied alone. A case with error must fail with a message holding it,
# and with says also holding that.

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
set = { "core.q1_devices" = 6, "core.q2_devices" = 7 }
error = "core.q2_devices"

[[case]]
name = "Q2 one device fewer than Q1"
set = { "core.q1_devices" = 7, "core.q2_devices" = 6 }
error = "core.q2_devices"
says = "must equal core.q1_devices"

[[case]]
name = "Q2 equal to Q1"
set = { "core.q1_devices" = 6, "core.q2_devices" = 6 }

[[case]]
name = "single device each"
set = { "core.q1_devices" = 1, "core.q2_devices" = 1 }

[[case]]
name = "Nx just under the model range"
set = { "core.nx" = 0 }
error = "core.nx"

[[case]]
name = "Nx just under the core's range"
set = { "core.nx" = 1 }
error = "core.nx"
says = "must be at least 2"

[[case]]
name = "Nx at the bottom of the core's range"
set = { "core.nx" = 2 }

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
name = "bypass loop limit just under zero"
set = { "bypass.loop_limit_ph" = -0.01 }
error = "bypass.loop_limit_ph"

[[case]]
name = "bypass loop limit just over the study's sweep"
set = { "bypass.loop_limit_ph" = 60.01 }
error = "bypass.loop_limit_ph"

[[case]]
name = "bypass loop limit as text"
set = { "bypass.loop_limit_ph" = "10 pH" }
error = "bypass.loop_limit_ph"

[[case]]
name = "missing bypass loop limit"
drop = "bypass.loop_limit_ph"
error = "bypass.loop_limit_ph: missing key"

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

# UPPER BOUNDS, ONE STEP PAST EACH
[[case]]
name = "target power far below its range"
set = { "design.p_peak_dbm" = -500.0 }
error = "design.p_peak_dbm"

[[case]]
name = "target power just under its range"
set = { "design.p_peak_dbm" = -30.1 }
error = "design.p_peak_dbm"

[[case]]
name = "target power just over its range"
set = { "design.p_peak_dbm" = 40.1 }
error = "design.p_peak_dbm"
says = "must be at most"

[[case]]
name = "f0 just over its range"
set = { "design.f0_hz" = 200.1e9 }
error = "design.f0_hz"
says = "must be at most"

[[case]]
name = "VCC just over its range"
set = { "design.vcc_v" = 5.01 }
error = "design.vcc_v"
says = "must be at most"

[[case]]
name = "R_L just over its range"
set = { "design.r_load_ohm" = 1000.1 }
error = "design.r_load_ohm"
says = "must be at most"

[[case]]
name = "bench Q just over its range"
set = { "design.bench_q" = 1000.1 }
error = "design.bench_q"
says = "must be at most"

[[case]]
name = "Q1 count just over its range"
set = { "core.q1_devices" = 33 }
error = "core.q1_devices"
says = "must be at most"

[[case]]
name = "Q2 count just over its range"
set = { "core.q1_devices" = 32, "core.q2_devices" = 33 }
error = "core.q2_devices"
says = "must be at most"

[[case]]
name = "both counts at the top of their range"
set = { "core.q1_devices" = 32, "core.q2_devices" = 32 }

[[case]]
name = "bypass side just over the PCell most"
set = { "bypass.mim_w_um" = 1000.1, "bypass.mim_l_um" = 1.14 }
error = "bypass.mim_w_um"
says = "must be at most"

[[case]]
name = "DC block side just over the PCell most"
set = { "dc_block.mim_w_um" = 1.14, "dc_block.mim_l_um" = 1000.1 }
error = "dc_block.mim_l_um"
says = "must be at most"

[[case]]
name = "damping length of a kilometre"
set = { "bypass.damping_l_um" = 1e9 }
error = "bypass.damping_l_um"
says = "must be at most"

[[case]]
name = "damping length just over the PCell most"
set = { "bypass.damping_l_um" = 1000.1 }
error = "bypass.damping_l_um"
says = "must be at most"

[[case]]
name = "damping width just over the PCell most"
set = { "bypass.damping_w_um" = 1000.1 }
error = "bypass.damping_w_um"
says = "must be at most"

[[case]]
name = "ballast width just over the PCell most"
set = { "ballast.rppd_w_um" = 1000.1 }
error = "ballast.rppd_w_um"
says = "must be at most"

[[case]]
name = "ballast length just over the PCell most"
set = { "ballast.rppd_l_um" = 1000.1 }
error = "ballast.rppd_l_um"
says = "must be at most"

[[case]]
name = "ballast length at the PCell most"
set = { "ballast.rppd_l_um" = 1000.0 }

[[case]]
name = "source just over its range"
set = { "bench.source_ohm" = 1000.1 }
error = "bench.source_ohm"
says = "must be at most"

[[case]]
name = "trap just over its range"
set = { "bench.trap_ohm" = 50.1 }
error = "bench.trap_ohm"
says = "must be at most"

[[case]]
name = "DC block reactance just over its range"
set = { "bench.block_ohm" = 50.1 }
error = "bench.block_ohm"
says = "must be at most"

[[case]]
name = "choke just over its range"
set = { "bench.choke_ohm" = 100001.0 }
error = "bench.choke_ohm"
says = "must be at most"

[[case]]
name = "cascode feed inductance just over its range"
set = { "bench.cascode_feed_nh" = 10000.1 }
error = "bench.cascode_feed_nh"
says = "must be at most"

[[case]]
name = "cascode feed resistance just over its range"
set = { "bench.cascode_feed_ohm" = 1000001.0 }
error = "bench.cascode_feed_ohm"
says = "must be at most"

[[case]]
name = "settling just over its range"
set = { "bench.settle_ns" = 100.1 }
error = "bench.settle_ns"
says = "must be at most"

[[case]]
name = "window just over its range"
set = { "bench.window_periods" = 101 }
error = "bench.window_periods"
says = "must be at most"

[[case]]
name = "points per period just over its range"
set = { "bench.points_per_period" = 401 }
error = "bench.points_per_period"
says = "must be at most"

[[case]]
name = "points per period just under its range"
set = { "bench.points_per_period" = 15 }
error = "bench.points_per_period"

[[case]]
name = "transient tolerance just over its range"
set = { "bench.reltol" = 0.0101 }
error = "bench.reltol"
says = "must be at most"

[[case]]
name = "transient tolerance just under its range"
set = { "bench.reltol" = 9.9e-8 }
error = "bench.reltol"

[[case]]
name = "overdrive margin just under zero"
set = { "bench.overdrive_db" = -0.01 }
error = "bench.overdrive_db"

[[case]]
name = "overdrive margin just over its range"
set = { "bench.overdrive_db" = 20.01 }
error = "bench.overdrive_db"
says = "must be at most"

[[case]]
name = "no overdrive margin"
set = { "bench.overdrive_db" = 0.0 }

[[case]]
name = "drive current just over its range"
set = { "stability.drive_currents_ma" = [20.0, 200.1] }
error = "stability.drive_currents_ma"
says = "must be at most"

# CELL NAME
[[case]]
name = "cell name with a folder"
set = { "cell" = "../pa_unit" }
error = "cell"

[[case]]
name = "cell name as a number"
set = { "cell" = 5 }
error = "cell"

[[case]]
name = "empty cell name"
set = { "cell" = "" }
error = "cell"

[[case]]
name = "missing cell name"
drop = "cell"
error = "cell: missing key"
