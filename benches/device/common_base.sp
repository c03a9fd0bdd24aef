npn13G2 common base fed by an ideal emitter current, output admittance at f0
* anole.device puts the corner's models and supplies after this title line, with the run's values as .param:
* nx, vb2 (base), ie_a (emitter current) and f0.

.csparam f0 = {f0}

* DEVICE
XQ c b e 0 npn13G2 Nx={nx}
VB2 b 0 {vb2}
IE e 0 {ie_a}
VC c 0 dc {vcc} ac 1

.control
set num_threads=1
option numdgt=7

* OPERATING POINT
op
let ic = -i(vc)
let vce = v(c) - v(e)
echo "ic_a = $&ic"
echo "vce_v = $&vce"

* OUTPUT ADMITTANCE
ac lin 1 $&f0 $&f0
let y22 = -i(vc)
let f = real(frequency)
let y22_re = real(y22)
let y22_im = imag(y22)
echo "f_hz = $&f"
echo "y22_re = $&y22_re"
echo "y22_im = $&y22_im"
.endc
.end
