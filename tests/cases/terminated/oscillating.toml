# Deliberate test bug, for tests/test_terminated.py only: in a copy of the extracted netlist the damping resistor of
# the cascode base bypass is replaced by 0.1 ohm, the connection inductances are doubled, and the cell drives the
# back-off load network. In a run of 2026-12-20, with the bench networks sized through a cascode feed of 47 ohm, the
# real part of cell plus load at RF_OUT read -9.86 ohm where its imaginary part crosses zero near 23 GHz, and the kick
# at RF_OUT grew to 1.43 V. With the networks sized through the 500 ohm feed the transient stops at its first step
# (timestep too small in a Q1 device, runs of 2026-12-21 with 0.1 to 2 ohm), which the check fails as a run that did
# not finish. The terminated check must fail this case and the one-port view must show a negative real part at RF_OUT.
corner = "typical"
point = "rest"
scale = 2
load = "backoff"
short_models = ["rsil"]
short_ohm = 0.1
expect = "fail"
negative_port = "RF_OUT"
