* run at ss, 0.95 V, 125 C, res wcs, cap wcs, hbt wcs
.temp 125.0
.param vdd=0.95
.param vdig=1.08
