* pa_unit without its cascode devices
.subckt pa_unit RF_IN RF_OUT VB1 VB2 GND
X1 byp GND__l1t1 cap_cmim l=39u w=39u
X4 mid b1 GND GND npn13g2 nx=8
X5 mid b1 GND GND npn13g2 nx=8
Rw1 GND GND__l1t1 0.2
.ends pa_unit
