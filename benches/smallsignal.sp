pa_unit small-signal gain into the peak-power loads and stability factor
* The bench networks and the input match come from anole (make views).
.include $ROOT/build/pa_unit/bench.inc

* SUPPLIES AND IDEAL BIAS
* Q1's base current comes from VDD, as it will through the base follower, so VB1 hangs from the VDD rail.
* At rest the buffer runs on microamps, so each cell's VB2 comes through a choke (the bias tee's inductor)
* and the bypass alone holds the cascode base at RF.
VCC supply 0 {vcc}
VDD control 0 {vdd}
VB2 cascode 0 {vb2}
LVB2 cascode base2 {tee_l}
RVB2 cascode base2 {bench_q * omega0 * tee_l}
LVB2P cascode base2p {tee_l}
RVB2P cascode base2p {bench_q * omega0 * tee_l}
VB1 control base1 {vdd - vb1}
VB1P control base1p {vdd - vb1}

* GAIN: SOURCE, MATCH, CELL AND LOAD NETWORK
VSRC emf 0 dc 0 ac 1
RSRC emf source {source_ohm}
XMATCH source rfin input_match
XPA rfin rfout base1 base2 0 pa_unit
VOUT rfout pin 0
XTRAP pin traps
VFEED supply feed 0
LFEED feed pin {l_feed}
RFEED feed pin {r_feed}
CTUNE pin 0 {c_tune}
RTUNE pin 0 {r_tune}
CBLOCK pin block {c_block}
RBLOCK block load {r_block}
RLOAD load 0 {r_load}

* STABILITY: A SECOND CELL BETWEEN 50 OHM PORTS, WITH A BIAS TEE AT RF_OUT
VP1 port1 0 dc 0 ac 0 portnum 1 z0 50
XPB port1 rfoutp base1p base2p 0 pa_unit
VFEEDP supply feedp 0
LTEE feedp rfoutp {tee_l}
RTEE feedp rfoutp {bench_q * omega0 * tee_l}
CTEE rfoutp tee {tee_c}
RTEEC tee port2 {1 / (bench_q * omega0 * tee_c)}
VP2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* QUIESCENT POINTS OF BOTH CELLS
dc vb1 0.72 -0.12 -0.5m
let collector = i(vfeed)
meas dc vb1_q find v(base1) when collector=iq_target
set bias1 = $&vb1_q
dc vb1p 0.72 -0.12 -0.5m
let collector = i(vfeedp)
let drop = v(control) - v(base1p)
meas dc drop1p find drop when collector=iq_target
set drop1p = $&drop1p
alterparam vb1 = $bias1
echo "vb1_v = $bias1"

* TRANSDUCER GAIN INTO BOTH PEAK-POWER LOADS
alterparam l_feed = $&l_feed_peak_y1
alterparam r_feed = $&r_feed_peak_y1
alterparam c_tune = $&c_tune_peak_y1
alterparam r_tune = $&r_tune_peak_y1
alterparam r_load = $&r_load_peak_y1
reset
alter vb1p dc = $drop1p
ac lin 1 $&f0 $&f0
let pout = 0.5 * (real(v(pin)) * real(i(vout)) + imag(v(pin)) * imag(i(vout)))
let gain_y1 = 10 * log10(pout * 8 * rs)
set gain1 = $&gain_y1

alterparam l_feed = $&l_feed_peak_y2
alterparam r_feed = $&r_feed_peak_y2
alterparam c_tune = $&c_tune_peak_y2
alterparam r_tune = $&r_tune_peak_y2
alterparam r_load = $&r_load_peak_y2
reset
alter vb1p dc = $drop1p
ac lin 1 $&f0 $&f0
let pout = 0.5 * (real(v(pin)) * real(i(vout)) + imag(v(pin)) * imag(i(vout)))
let gain_y2 = 10 * log10(pout * 8 * rs)

let gain_y1 = $gain1
set wr_singlescale
set wr_vecnames
wrdata smallsignal_gain.txt gain_y1 gain_y2
wrdata smallsignal_setup.txt f0

* S-PARAMETERS FROM 1 GHZ TO 100 GHZ
op
let iq_ma = i(vfeedp) * 1e3
echo "iq_stability_ma = $&iq_ma"
sp lin 100 1e9 100e9
let hz = real(frequency)
let s11r = real(S_1_1)
let s11i = imag(S_1_1)
let s12r = real(S_1_2)
let s12i = imag(S_1_2)
let s21r = real(S_2_1)
let s21i = imag(S_2_1)
let s22r = real(S_2_2)
let s22i = imag(S_2_2)
wrdata smallsignal_sp.txt hz s11r s11i s12r s12i s21r s21i s22r s22i
.endc
.end
