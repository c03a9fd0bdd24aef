* Stand-in for build/pa_unit/bench.inc: an L-C input match for 8.66 - j17.9 ohm at 28 GHz from 50 ohm, Q = 30
.param source_ohm=50

.subckt input_match src cell
CSHUNT src 0 2.48e-13
RSHUNT src 0 686
LSERIES src mid 2.09e-10
RSERIES mid cell 1.23
.ends input_match
