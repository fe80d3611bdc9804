* Window comparator

.subckt window_cmp VIN VSS CLK VOUT VREF_H VREF_L VREF RST_N HI LO

* shared tail bias
XBIAS VREF VSS vbn cmp_bias

* Both halves take VOUT on INP and their threshold on INN, so that the
* starved-tail default (INN above INP) reads "VOUT below" in each.
* The latches clear to the same "VOUT below" (HI = 0, LO = 1). While VOUT and
* both thresholds are below the input pairs' threshold at start-up, both
* comparators keep that reading, so the controller steps VOUT up at its
* start-up rate until VOUT wakes them: then VOUT is the higher input of both,
* and they decide "above" until the ramping target passes it.

* upper threshold: HI = VOUT above VREF_H (OUTN low)
XCH VIN VSS CLK VOUT VREF_H vbn outp_h outn_h cmp_strongarm
XLH VIN VSS outn_h outp_h RST_N HI below_h sr_latch

* lower threshold: LO = VOUT below VREF_L (OUTP low)
XCL VIN VSS CLK VOUT VREF_L vbn outp_l outn_l cmp_strongarm
XLL VIN VSS outn_l outp_l RST_N above_l LO sr_latch

.ends window_cmp
