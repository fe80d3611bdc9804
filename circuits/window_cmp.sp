* Window comparator

.subckt window_cmp VIN VSS CLK VOUT VREF_H VREF_L VREF RST_N HI LO

* shared tail bias
XBIAS VREF VSS vbn cmp_bias

* Both halves take VOUT on INP and their threshold on INN, so that the
* starved-tail default (INN above INP) reads "VOUT below" in each.

* upper threshold: HI = VOUT above VREF_H
XCH VIN VSS CLK VOUT VREF_H vbn outp_h outn_h cmp_strongarm
XLH VIN VSS outp_h outn_h RST_N below_h HI sr_latch

* lower threshold: LO = VOUT below VREF_L
XCL VIN VSS CLK VOUT VREF_L vbn outp_l outn_l cmp_strongarm
XLL VIN VSS outp_l outn_l RST_N LO above_l sr_latch

.ends window_cmp
