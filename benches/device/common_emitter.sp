npn13G2 common emitter at a set collector current, two-port Y from 1 to 40 GHz
* anole.device puts the corner's models and supplies after this title line, with the run's values as .param:
* nx, vce, ic_a (collector current), vbe_start and vbe_stop (base search).

.csparam ic_a = {ic_a}
.csparam vbe_start = {vbe_start}
.csparam vbe_stop = {vbe_stop}

* DEVICE
XQ c b 0 0 npn13G2 Nx={nx}
VC c 0 dc {vce} ac 0
VB b 0 dc {vbe_start} ac 0

* ISOTHERMAL TWIN
* The twin's thermal node is held at the rise of XQ, so its DC slope is the gm of the AC run, in which the
* thermal loop (about 5 ns) is frozen. The slope of XQ itself would include the loop.
XT ct bt 0 0 t npn13G2_5t Nx={nx}
VCT ct 0 {vce}
VBT bt 0 {vbe_start}
VT t 0 0

.control
set num_threads=1
option numdgt=7

* BASE SEARCH
dc VB $&vbe_start $&vbe_stop 1e-3
let collector = -i(vc)
meas dc vbe_set find v(b) when collector=$&ic_a
set vbe = $&vbe_set
alter VB dc = $vbe

* OPERATING POINT
op
let ic = -i(vc)
let ib = -i(vb)
let rise = v(xq.t)
set rise = $&rise
echo "vbe_v = $vbe"
echo "ic_a = $&ic"
echo "ib_a = $&ib"
echo "rise_k = $&rise"

* GM OF THE TWIN
alter VT dc = $rise
let low = $vbe - 5e-4
let high = $vbe + 5e-4
dc VBT $&low $&high 5e-4
let twin = -i(vct)
let gm = (twin[2] - twin[0]) / 1e-3
let middle = twin[1]
echo "twin_ic_a = $&middle"
echo "gm_s = $&gm"

* Y PARAMETERS
alter VB acmag = 1
ac lin 40 1e9 40e9
let y11 = -i(vb)
let y21 = -i(vc)
let f_low = frequency[0]
let f_high = frequency[39]
let y11_low_re = real(y11[0])
let y11_low_im = imag(y11[0])
let y11_re = real(y11[39])
let y11_im = imag(y11[39])
let y21_re = real(y21[39])
let y21_im = imag(y21[39])
echo "f_low_hz = $&f_low"
echo "f_high_hz = $&f_high"
echo "y11_low_re = $&y11_low_re"
echo "y11_low_im = $&y11_low_im"
echo "y11_re = $&y11_re"
echo "y11_im = $&y11_im"
echo "y21_re = $&y21_re"
echo "y21_im = $&y21_im"

alter VB acmag = 0
alter VC acmag = 1
ac lin 40 1e9 40e9
let y12 = -i(vb)
let y22 = -i(vc)
let y12_re = real(y12[39])
let y12_im = imag(y12[39])
let y22_re = real(y22[39])
let y22_im = imag(y22[39])
echo "y12_re = $&y12_re"
echo "y12_im = $&y12_im"
echo "y22_re = $&y22_re"
echo "y22_im = $&y22_im"
.endc
.end
