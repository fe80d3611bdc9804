* window_cmp: offset, resolve time and threshold kick of the upper half, the
* lower half's trip against VREF_L, and the VIN current of both halves with
* their latches

.include ../circuits/cmp_bias.sp
.include ../circuits/cmp_strongarm.sp
.include ../circuits/sr_latch.sp
.include ../circuits/window_cmp.sp
.include ../circuits/ref_ladder.sp

.param vbase=0.791 vramp=0.018 vsq=0 tstop=1.25u

* comparator supply
VVIN vin_src 0 {vdd}
RVIN vin_src vin 0.1

* ladder, settled from the operating point
VVINL vinl_src 0 {vdd}
RVINL vinl_src vinl 0.1
VREFSRC vref_src 0 1.2
RVREF vref_src vref 100
VRSTL rstl_src 0 {vdd}
RRSTL rstl_src rstl 1k
XLAD vref vinl 0 rstl vref_h vref_l vpor ref_ladder
CLP vpor 0 20f

* comparator clear, released after 4 ns
VRST rst_src 0 pwl(0 0 4n 0 4.1n {vdd})
RRST rst_src rst_n 1k

* clock at VDIG levels, falling at 10 ns and every 10 ns after
VCLK clk_src 0 pulse({vdig} 0 10n 100p 100p 4.9n 10n)
RCLK clk_src clk 100
CCLK clk 0 10f

* VOUT: slow ramp for the offset, or a 1 mV square about the trip point
VVO vo_src 0 pwl(0 {vbase} 20n {vbase} {tstop-50n} {vbase+vramp})
VSQ vo_mid vo_src pulse({-vsq} {vsq} 15n 100p 100p 9.9n 20n)
RVO vo_mid vout 0.1
RESR vout vcap 50m
CVOUT vcap 0 4.7n

XDUT vin 0 clk vout vref_h vref_l vref rst_n hi lo window_cmp

* controller inputs and wire
CHI hi 0 15f
CLO lo 0 15f

.control
save v(vout) v(vref_h) v(vref_l) v(hi) v(lo) v(clk) v(vin) i(vvin)

* offset from a slow ramp, 0.15 mV per clock
* A 0.5 ns step limit (the time-step control still refines each decision) halves
* the run against 20 ps: over 5 seeds at tt the offsets agreed to 0.1 uV in four
* and by one ramp step (0.15 mV) in the fifth (signoff sim ... cmp --corner tt
* --samples 5, 2026-12-24: 346 against 169 s of wall time for the seven runs).
tran 0.5n 1.25u
let half_vin = v(vin)[0]/2
meas tran tap0 find v(vref_h) at=0
meas tran t_flip when v(hi)=$&half_vin rise=1 td=25n
meas tran vflip find v(vout) at=$&t_flip
let offset_mv = (vflip - tap0)*1000
echo offset_mv = $&offset_mv
* the lower half on the same ramp: LO (VOUT below VREF_L) is 1 from the clear
* until the first "above" decision; a both-outputs-low pulse keeps it at 1,
* so its first fall is a decision. No fall fails the measure and the run.
meas tran tapl0 find v(vref_l) at=0
meas tran t_flip_lo when v(lo)=$&half_vin fall=1 td=25n
meas tran vflip_lo find v(vout) at=$&t_flip_lo
let offset_lo_mv = (vflip_lo - tapl0)*1000
echo offset_lo_mv = $&offset_lo_mv

* resolve time with 1 mV overdrive of each polarity
let vtrip = vflip - 40u
set vtrip_v = $&vtrip
alterparam vbase = $&vtrip
alterparam vramp = 0
alterparam vsq = 1m
alterparam tstop = 160n
reset
tran 10p 160n
let half_vin = v(vin)[0]/2
let half_clk = v(clk)[0]/2
meas tran tap1 find v(vref_h) at=0
meas tran tck_below when v(clk)=$&half_clk fall=1 td=129n
meas tran tck_above when v(clk)=$&half_clk fall=1 td=139n
meas tran tdec_below when v(hi)=$&half_vin fall=1 td=129n
meas tran tdec_above when v(hi)=$&half_vin rise=1 td=139n
meas tran od_below find v(vout) at=$&tck_below
meas tran od_above find v(vout) at=$&tck_above
meas tran vtap_below find v(vref_h) at=$&tdec_below
meas tran vtap_above find v(vref_h) at=$&tdec_above
let resolve_below_ns = (tdec_below - tck_below)*1e9
let resolve_above_ns = (tdec_above - tck_above)*1e9
let resolve_ns = max(resolve_below_ns, resolve_above_ns)
let overdrive_below_mv = (od_below - $vtrip_v)*1000
let overdrive_above_mv = (od_above - $vtrip_v)*1000
let kick_below = abs(vtap_below - tap1)*1000
let kick_above = abs(vtap_above - tap1)*1000
let tap_kick_mv = max(kick_below, kick_above)
meas tran icmp_avg avg i(vvin) from=100n to=160n
* both halves and their latches draw from vin; the ladder has its own supply
let icmp_ua = -icmp_avg*1e6
* the controller captures HI/LO on the rising edge 5 ns after the fall
let ready_margin_ns = 5 - resolve_ns
echo resolve_below_ns = $&resolve_below_ns
echo resolve_above_ns = $&resolve_above_ns
echo resolve_ns = $&resolve_ns
echo overdrive_below_mv = $&overdrive_below_mv
echo overdrive_above_mv = $&overdrive_above_mv
echo tap_kick_mv = $&tap_kick_mv
echo icmp_ua = $&icmp_ua
echo ready_margin_ns = $&ready_margin_ns
.endc

.end
