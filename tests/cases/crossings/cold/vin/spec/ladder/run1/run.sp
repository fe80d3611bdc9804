* run at ss, 0.95 V, -40 C, res wcs, cap wcs, hbt wcs
.temp -40
.param vdd=0.95
.param vdig=1.08
