cmim capacitance at f0
* The test replaces SECTION with a cap corner of cornerCAP.lib.
.lib cornerCAP.lib SECTION
X1 a 0 cap_cmim w={w} l={l}
V1 a 0 dc 0 ac 1
.param w=39e-6 l=39e-6 f0=28e9
.control
ac lin 1 28e9 28e9
let c = imag(-i(v1)) / (2 * pi * 28e9) * 1e12
let x = 1 / (2 * pi * 28e9 * c * 1e-12)
echo "c_pf = $&c"
echo "x_ohm = $&x"
.endc
.end
