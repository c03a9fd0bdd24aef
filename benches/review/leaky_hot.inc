* LEAKY_HOT
* Q1 starts from the typical quiescent current, since no gain figure sets one here.
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.32 vcc=2.625 iq=2.7m
