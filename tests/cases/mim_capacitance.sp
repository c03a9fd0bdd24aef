cmim capacitance at f0
* The test fills in SECTION (a cap corner of cornerCAP.lib), WIDTH, LENGTH and F0.
.lib cornerCAP.lib SECTION
X1 a 0 cap_cmim w=WIDTH l=LENGTH
V1 a 0 dc 0 ac 1
.control
ac lin 1 F0 F0
let c = imag(-i(v1)) / (2 * pi * F0) * 1e12
let x = 1 / (2 * pi * F0 * c * 1e-12)
echo "c_pf = $&c"
echo "x_ohm = $&x"
.endc
.end
