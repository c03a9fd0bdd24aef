Idealised VCCS of Eq. 4.12 on a tuned load, harmonics shorted
* The operating point, the load and the run length come from params.inc, written by anole.vccs_spice.
.include params.inc

* LOAD TANK
* numparam has no pi, so omega0 is taken from atan.
.param omega0={8 * atan(1) * f0}
.param c_tank={1 / (omega0 * tank_ratio * z_load)}
.param l_tank={1 / (omega0 * (omega0 * c_tank - b_load))}

* RUN LENGTH
.csparam tstep={1 / (f0 * points)}
.csparam tstart={(periods - window) / f0}
.csparam tstop={periods / f0}

* SUPPLY AND DRIVE
* SIN starts at phase_deg, which is 90 degrees ahead of the cell's phase, so the drive is a cosine.
VCC supply 0 {vcc}
VIN gate 0 SIN({bias} {amplitude} {f0} 0 0 {phase_deg})

* DEVICE
BDEV collector 0 I = (v(gate) > {vth} && v(collector) > 0) ? {gm} * (v(gate) - {vth}) * atan(v(collector) / {alpha}) / (pi / 2) : 0

* LOAD
LT collector supply {l_tank}
CT collector supply {c_tank}
RG collector supply {1 / g_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(collector) @bdev[i]

* The time step is also the largest step, because the tank's susceptance is many times the load's and the
* trapezoidal rule moves its resonance by about (omega0 h)^2 / 12.
tran $&tstep $&tstop $&tstart $&tstep
linearize
let vcol = v(collector)
let idev = @bdev[i]
wrdata vccs_load.txt vcol idev
.endc
.end
