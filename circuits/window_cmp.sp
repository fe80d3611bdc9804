* Window comparator

.subckt window_cmp VIN VSS CLK VOUT VREF_H VREF_L RST_N HI LO

* The clear reads "VOUT below the window" (HI = 0, LO = 1). While VOUT and both
* thresholds are below the input pairs' threshold at start-up, neither
* comparator decides and the latches keep that state, so the controller steps
* VOUT up at its start-up rate until VOUT wakes the comparators: then VOUT is
* the higher input of both, and both decide "above" until the target passes it.

* upper threshold, HI = VOUT above VREF_H (OUTN low)
XCH VIN VSS CLK VOUT VREF_H outp_h outn_h cmp_strongarm
XLH VIN VSS outn_h outp_h RST_N HI below_h sr_latch

* lower threshold, LO = VREF_L above VOUT (OUTN low)
XCL VIN VSS CLK VREF_L VOUT outp_l outn_l cmp_strongarm
XLL VIN VSS outp_l outn_l RST_N above_l LO sr_latch

* kick-cancelling dummies on the thresholds
* Each dummy holds the input device's channel charge while the comparator
* resets and gives it back as evaluation starts, so the tap sees little net
* charge. Driver strength sets the release rate to follow the tail.
XMDHN clkd_h CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; release rate, tuned
XMDHP clkd_h CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; release rate, tuned
XMDH clkd_h VREF_H clkd_h VSS sg13_lv_nmos w=10u l=1.5u ng=2 as=1.45p ad=1.45p ps=10.58u pd=10.58u   ; same gate as the input device
XMDLN clkd_l CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; release rate, tuned
XMDLP clkd_l CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; release rate, tuned
XMDL clkd_l VREF_L clkd_l VSS sg13_lv_nmos w=10u l=1.5u ng=2 as=1.45p ad=1.45p ps=10.58u pd=10.58u   ; same gate as the input device

.ends window_cmp
