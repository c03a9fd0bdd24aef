# Deliberate test bug, for tests/test_terminated.py only: in a copy of the extracted netlist the damping resistor of
# the cascode base bypass is replaced by a 1 mohm short, the connection inductances are doubled, and the cell drives
# the back-off load network. In the run of 2026-12-20 the real part of cell plus load at RF_OUT read -9.99 ohm where
# its imaginary part crosses zero near 23 GHz, and the kick at RF_OUT grew. The terminated check must fail this case
# and the one-port view must show a negative real part at RF_OUT.
corner = "typical"
point = "rest"
scale = 2
load = "backoff"
short_models = ["rsil"]
expect = "fail"
negative_port = "RF_OUT"
