* SLOW_HOT
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 85
.param vdd=1.08 vcc=2.375 iq=4.0m
