npn13G2 cascode, collector current against the collector voltage
* anole.device puts the corner's models and supplies after this title line, with the run's values as .param:
* nx, vb2 (cascode base), ic_a (collector current at VCC), vbe_start and vbe_stop (base search) and fraction.

.csparam ic_a = {ic_a}
.csparam vbe_start = {vbe_start}
.csparam vbe_stop = {vbe_stop}
.csparam vcc = {vcc}
.csparam fraction = {fraction}

* CASCODE
XQ1 mid b1 0 0 npn13G2 Nx={nx}
XQ2 c b2 mid 0 npn13G2 Nx={nx}
VB1 b1 0 {vbe_start}
VB2 b2 0 {vb2}
VC c 0 {vcc}

.control
set num_threads=1
option numdgt=7

* BASE SEARCH AT VCC
dc VB1 $&vbe_start $&vbe_stop 1e-3
let collector = -i(vc)
meas dc vb1_set find v(b1) when collector=$&ic_a
set vb1 = $&vb1_set
alter VB1 dc = $vb1
op
let ic = -i(vc)
echo "vb1_v = $vb1"
echo "ic_a = $&ic"

* KNEE
* The knee is the collector voltage at which the current falls to fraction (0.9) of its value at VCC, so the
* last crossing of the sweep is taken, the first one met coming down from VCC.
dc VC 0 $&vcc 1e-3
let collector = -i(vc)
let full = collector[length(collector) - 1]
let level = fraction * full
meas dc knee when collector=$&level cross=last
echo "full_a = $&full"
echo "knee_v = $&knee"
.endc
.end
