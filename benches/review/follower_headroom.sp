pa_unit Q1 base follower headroom
* Run by make review from a folder holding the kit .spiceinit, a link build -> <root>/build and corner.inc,
* written by anole corner pa_unit CORNER: PDK=ihp-sg13g2 ngspice -b follower_headroom.sp

.include corner.inc
.include build/pa_unit/pa_unit.spice
.csparam supply_vdd = {vdd}
.csparam supply_vcc = {vcc}
.csparam target_iq = {iq}

* SUPPLIES AND CASCODE BASE
VCC vcc 0 {vcc}
VOUT rf_out 0 {vcc}
VCAS vb2 0 {vb2}
RSRC rf_in 0 50

* CORE
XPA rf_in rf_out vb1 vb2 0 pa_unit

* FOLLOWER
VFB fb 0 1.5
XF vcc fb fe 0 npn13G2 Nx=1
VSENSE fe vb1 0
ISTAND fe 0 2u

.control
set num_threads=1
option numdgt=6

* BIAS SWEEP
dc vfb 1.0 2.2 0.2m
let iq1 = -(i(vout) + i(vcas))
meas dc vfb_at_iq find v(fb) when iq1=target_iq

* OPERATING POINT AT THE TARGET CURRENT
alter vfb dc = $&vfb_at_iq
op
let iq1 = -(i(vout) + i(vcas)) * 1e3
let above_vdd = v(fb) - supply_vdd
let ib1 = i(vsense) * 1e6
let ib2 = -i(vcas) * 1e6
let icc = -i(vcc) * 1e6
let pcc = icc * supply_vcc

* FIGURES
echo "iq1_ma = $&iq1"
echo "q1_base_v = $&v(xpa.b1)"
echo "vb1_v = $&v(vb1)"
echo "follower_base_v = $&v(fb)"
echo "vdd_v = $&supply_vdd"
echo "follower_base_above_vdd_v = $&above_vdd"
echo "q1_base_current_ua = $&ib1"
echo "q2_base_current_ua = $&ib2"
echo "follower_collector_current_ua = $&icc"
echo "follower_collector_power_uw = $&pcc"
.endc
.end
