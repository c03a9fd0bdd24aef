pa_unit load-pull at the peak-power and back-off loads
* The bench networks, the quiescent VB1 and the staircase come from anole (make views).
.include $ROOT/build/pa_unit/bench.inc

* SUPPLIES AND IDEAL BIAS
* Q1's base current comes from VDD, as it will through the base follower, so VB1 hangs from the VDD rail.
* VB2 comes through a damped choke, so that the bypass holds the cascode base at RF.
VCC supply 0 {vcc}
VDD control 0 {vdd}
VB2 cascode 0 {vb2}
LVB2 cascode base2 {feed_l}
RVB2 cascode base2 {feed_r}
VB1 control base1 {vdd - vb1}

* SOURCE AND MATCH
* The back-off load has a staircase of its own, chosen by the parameter backoff.
.param backoff=0
XSTAIRP peak staircase_peak
XSTAIRB lower staircase_backoff
BLEVEL level 0 V = v(peak) * (1 - {backoff}) + v(lower) * {backoff}
BSRC emf 0 V = v(level) * sin(omega0 * time)
RSRC emf source {source_ohm}
XMATCH source rfin input_match

* CELL
XPA rfin rfout base1 base2 0 pa_unit
VOUT rfout pin 0

* LOAD NETWORK
XTRAP pin traps
VFEED supply feed 0
LFEED feed pin {l_feed}
RFEED feed pin {r_feed}
CTUNE pin 0 {c_tune}
RTUNE pin 0 {r_tune}
CBLOCK pin block {c_block}
RBLOCK block load {r_block}
RLOAD load 0 {r_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* QUIESCENT POINT
* VB1 is set at each corner so that the collector carries the design's quiescent current, as the bias
* reference will; the feed is a short at DC, so the load network does not move it.
dc vb1 0.72 -0.12 -0.5m
let collector = i(vfeed)
meas dc vb1_q find v(base1) when collector=iq_target
set bias1 = $&vb1_q
alterparam vb1 = $bias1
echo "vb1_v = $bias1"
wrdata loadpull_setup.txt f0 rs periods overdrive_db

* PEAK-POWER LOAD Y1
alterparam l_feed = $&l_feed_peak_y1
alterparam r_feed = $&r_feed_peak_y1
alterparam c_tune = $&c_tune_peak_y1
alterparam r_tune = $&r_tune_peak_y1
alterparam r_load = $&r_load_peak_y1
alterparam backoff = 0
reset
tran $&tmax $&tstop_peak 0 $&tmax
let src = v(emf)
let drive = v(level)
let vout = v(rfout)
let iout = i(vout)
let ifeed = i(vfeed)
let vcc = v(supply)
let vb1 = v(base1)
let vb2 = v(base2)
let ib1 = i(vb1)
let ib2 = -i(vb2)
let b1 = v(xpa.b1)
wrdata loadpull_peak_y1.txt src drive vout iout ifeed vcc vb1 vb2 ib1 ib2 b1

* PEAK-POWER LOAD Y2
alterparam l_feed = $&l_feed_peak_y2
alterparam r_feed = $&r_feed_peak_y2
alterparam c_tune = $&c_tune_peak_y2
alterparam r_tune = $&r_tune_peak_y2
alterparam r_load = $&r_load_peak_y2
alterparam backoff = 0
reset
tran $&tmax $&tstop_peak 0 $&tmax
let src = v(emf)
let drive = v(level)
let vout = v(rfout)
let iout = i(vout)
let ifeed = i(vfeed)
let vcc = v(supply)
let vb1 = v(base1)
let vb2 = v(base2)
let ib1 = i(vb1)
let ib2 = -i(vb2)
let b1 = v(xpa.b1)
wrdata loadpull_peak_y2.txt src drive vout iout ifeed vcc vb1 vb2 ib1 ib2 b1

* BACK-OFF LOAD
alterparam l_feed = $&l_feed_backoff
alterparam r_feed = $&r_feed_backoff
alterparam c_tune = $&c_tune_backoff
alterparam r_tune = $&r_tune_backoff
alterparam r_load = $&r_load_backoff
alterparam backoff = 1
reset
tran $&tmax $&tstop_backoff 0 $&tmax
let src = v(emf)
let drive = v(level)
let vout = v(rfout)
let iout = i(vout)
let ifeed = i(vfeed)
let vcc = v(supply)
let vb1 = v(base1)
let vb2 = v(base2)
let ib1 = i(vb1)
let ib2 = -i(vb2)
let b1 = v(xpa.b1)
wrdata loadpull_backoff.txt src drive vout iout ifeed vcc vb1 vb2 ib1 ib2 b1
.endc
.end
