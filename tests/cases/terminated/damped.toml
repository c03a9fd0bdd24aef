# Deliberate test case, for tests/test_terminated.py only, and no element of the cell: in a copy of the extracted
# netlist ample damping is planted, an ideal resistor in series with an ideal capacitor from RF_OUT, from Q1's base
# node and from VB2 to ground, and the cell runs the case that oscillates as drawn (doubled inductances, back-off
# load). The terminated check must pass it.
corner = "typical"
point = "rest"
scale = 2
load = "backoff"
expect = "pass"

[[shunt]]
node = "RF_OUT"
ohm = 20.0
farad = 5e-12

[[shunt]]
node = "b1"
ohm = 20.0
farad = 5e-12

[[shunt]]
node = "VB2"
ohm = 2.0
farad = 10e-12
