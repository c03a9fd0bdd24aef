pa_unit device drift against the transient time step
* Run by make review from a folder holding the kit .spiceinit, a link build -> <root>/build and corner.inc,
* written by anole corner pa_unit CORNER: PDK=ihp-sg13g2 ngspice -b step_drift.sp
* One npn13G2 (Nx = 8), as in pa_unit, with an AC-coupled base fed through a resistor and a 28 GHz sine drive.
* The base settles in ten time constants of CIN and RBIAS. Its mean voltage and the mean collector current over
* the last eight periods should then not depend on the largest time step.

.include corner.inc
.options reltol=1e-5

* STAGE
VCC vcc 0 {vcc}
RLOAD vcc c 25
VBIAS bias 0 0.85
RBIAS bias b 100
CIN drive b 10p
VDRIVE source 0 SIN(0 0.8 28e9)
RSOURCE source drive 10
XQ c b 0 0 npn13G2 Nx=8

.control
set num_threads=1
option numdgt=6
foreach points 100 200 400 800 1600
  let step = 1 / (28e9 * $points)
  tran $&step 10n 0 $&step
  meas tran base_dc avg v(b) from=9.7143n to=10n
  meas tran supply_ma avg i(vcc) from=9.7143n to=10n
  let collector_ma = -1e3 * supply_ma
  echo "base_dc_t$points = $&base_dc"
  echo "collector_ma_t$points = $&collector_ma"
end
.endc
.end
