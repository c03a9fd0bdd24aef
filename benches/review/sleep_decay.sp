pa_unit sleep decay with Q1 base floating
* Run by make review from a folder holding the kit .spiceinit, a link build -> <root>/build and corner.inc,
* written by anole corner pa_unit CORNER: PDK=ihp-sg13g2 ngspice -b sleep_decay.sp

.include corner.inc
.include build/pa_unit/pa_unit.spice
.csparam target_iq = {iq}

* SUPPLIES AND CASCODE BASE
VOUT rf_out 0 {vcc}
VCAS vb2 0 {vb2}
RSRC rf_in 0 50

* CORE
XPA rf_in rf_out vb1 vb2 0 pa_unit

* Q1 BIAS
* The follower is represented by this switch. It opens at t = 0, as sleep pulls
* the follower input low and cuts its standing current, and the follower cannot sink.
VBIAS bias 0 0.8
SFOLLOW bias vb1 awake 0 follower
VAWAKE awake 0 dc 1 pwl(0 1 1n 0)
.model follower sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1
option numdgt=6 abstol=1e-14 reltol=1e-4
* Keep gmin far below the default, because 1e-12 S across the base junctions
* of a floating Q1 doubles its leakage at leaky_hot.
option gmin=1e-15

* AWAKE BIAS
dc vbias 0.35 1.0 0.1m
set awake_plot = $curplot
let iq1 = -(i(vout) + i(vcas))
let ib1 = -i(vbias)
meas dc vbias_at_iq find v(bias) when iq1=target_iq
alter vbias dc = $&vbias_at_iq

* DECAY
tran 10n 5m 0 0.1u
let iout = -i(vout)
let slope = deriv(v(xpa.b1))
meas tran iout_0 find iout at=0
meas tran iout_1us find iout at=1u
meas tran iout_10us find iout at=10u
meas tran iout_100us find iout at=100u
meas tran iout_1ms find iout at=1m
meas tran t_below_10na when iout=10n fall=1
meas tran vbase_1us find v(xpa.b1) at=1u
meas tran vbase_100us find v(xpa.b1) at=100u
meas tran slope_1us find slope at=1u
meas tran slope_100us find slope at=100u
let steps = length(time)
let product_1us = iout_1us * 1u * 1e12
let product_100us = iout_100us * 100u * 1e12
let iout_0_ma = iout_0 * 1e3
let iout_1us_ua = iout_1us * 1e6
let iout_10us_ua = iout_10us * 1e6
let iout_100us_ua = iout_100us * 1e6
let iout_1ms_na = iout_1ms * 1e9
let t_below_10na_us = t_below_10na * 1e6
echo "iout_0_ma = $&iout_0_ma"
echo "iout_1us_ua = $&iout_1us_ua"
echo "iout_10us_ua = $&iout_10us_ua"
echo "iout_100us_ua = $&iout_100us_ua"
echo "iout_1ms_na = $&iout_1ms_na"
echo "t_below_10na_us = $&t_below_10na_us"
echo "iout_times_t_1us_pc = $&product_1us"
echo "iout_times_t_100us_pc = $&product_100us"
echo "tran_points = $&steps"
set vbase_1us = $&vbase_1us
set vbase_100us = $&vbase_100us
set slope_1us = $&slope_1us
set slope_100us = $&slope_100us

* GAIN AND NODE CAPACITANCE
* Base current is taken from the awake sweep at the same base voltage, because the
* model's ib output turns negative below a few nanoamps while the node still discharges.
setplot $awake_plot
meas dc ib_1us find ib1 when v(xpa.b1)=$vbase_1us
meas dc ic_1us find iq1 when v(xpa.b1)=$vbase_1us
meas dc ib_100us find ib1 when v(xpa.b1)=$vbase_100us
meas dc ic_100us find iq1 when v(xpa.b1)=$vbase_100us
let beta_1us = ic_1us / ib_1us
let beta_100us = ic_100us / ib_100us
let cnode_1us = -ib_1us / $slope_1us * 1e12
let cnode_100us = -ib_100us / $slope_100us * 1e12
echo "beta_1us = $&beta_1us"
echo "beta_100us = $&beta_100us"
echo "cnode_1us_pf = $&cnode_1us"
echo "cnode_100us_pf = $&cnode_100us"

* ASLEEP STEADY STATE
alter vawake dc = 0
op
let iout_asleep = -i(vout) * 1e9
echo "iout_asleep_na = $&iout_asleep"
.endc
.end
