* pa_unit, two rows, in the form Magic writes
.subckt pa_unit RF_IN RF_OUT VB1 VB2 GND
X0 b1__w0 VB1__l4 GND__l1 rppd l=1.3u w=2u b=0 postsim=1
X1 byp GND__l1t1 cap_cmim l=39u w=39u
X2 RF_IN__l2 b1__w0 cap_cmim l=30u w=30u
X3 VB2__l3 byp__a0 GND__l1t2 rsil l=1u w=5u postsim=1
X4 mid b1 GND GND npn13g2 nx=8
X5 mid b1 GND GND npn13g2 nx=8
X6 RF_OUT VB2 mid GND npn13g2 nx=8
X7 RF_OUT VB2 mid GND npn13g2
+ nx=8
Rw0 RF_IN RF_IN__l2 0.15
Rw1 GND GND__l1t1 0.2
Rw2 b1 b1__w0 0.001
Cw0 GND RF_IN__l2 7.8e-15
.ends pa_unit
