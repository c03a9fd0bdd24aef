# Deliberate test bug, for tests/test_terminated.py only: the patch of oscillating.toml at slow_hot. In a copy of the
# extracted netlist the damping resistor of the cascode base bypass is replaced by 0.1 ohm, the connection inductances
# are doubled, and the cell drives the back-off load network. In a run of 2026-12-21 the real part of cell plus load at
# RF_OUT read -8.28 ohm where its imaginary part crosses zero near 24 GHz, and the kick at the mid node grew from 0.37 V
# to 0.40 V over the last periods. The terminated check must fail this case and the one-port view must show a negative
# real part at RF_OUT.
corner = "slow_hot"
point = "rest"
scale = 2
load = "backoff"
short_models = ["rsil"]
short_ohm = 0.1
expect = "fail"
negative_port = "RF_OUT"
