* window_cmp probe at one condition: each preamplifier's DC gain and headroom
* with the clock stopped, then each half's decisions over a staircase of VOUT
* about its own tap (upper: HI against VREF_H; lower: LO against VREF_L, the
* lower figures named lo_*). Run at the crossings (make crossings); no row
* judges it.

.include ../circuits/cmp_bias.sp
.include ../circuits/cmp_strongarm.sp
.include ../circuits/sr_latch.sp
.include ../circuits/window_cmp.sp
.include ../circuits/ref_ladder.sp

* vtap: the tap from the operating point; run 0 stops the clock in reset
.param vtap=0.8 run=0 hold=30n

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

* clock at VDIG levels, falling at 10 ns and every 10 ns after; held high
* (latches in reset) while run = 0
VCLK clk_src 0 pulse({vdig} {vdig*(1-run)} 10n 100p 100p 4.9n 10n)
RCLK clk_src clk 100
CCLK clk 0 10f

* VOUT: DC at the sweep's value, plus a staircase about the tap that steps
* 5 ns before a falling clock edge and holds each level for three clocks:
* -10 -6 -3 -1.5 -0.5 +0.5 +1.5 +3 +6 +10 +15 mV
VVO vo_src 0 dc 0.8
VST vo_mid vo_src pwl(0 {run*(vtap-0.8-10m)}
+ {hold*1+5n} {run*(vtap-0.8-10m)} {hold*1+5.1n} {run*(vtap-0.8-6m)}
+ {hold*2+5n} {run*(vtap-0.8-6m)} {hold*2+5.1n} {run*(vtap-0.8-3m)}
+ {hold*3+5n} {run*(vtap-0.8-3m)} {hold*3+5.1n} {run*(vtap-0.8-1.5m)}
+ {hold*4+5n} {run*(vtap-0.8-1.5m)} {hold*4+5.1n} {run*(vtap-0.8-0.5m)}
+ {hold*5+5n} {run*(vtap-0.8-0.5m)} {hold*5+5.1n} {run*(vtap-0.8+0.5m)}
+ {hold*6+5n} {run*(vtap-0.8+0.5m)} {hold*6+5.1n} {run*(vtap-0.8+1.5m)}
+ {hold*7+5n} {run*(vtap-0.8+1.5m)} {hold*7+5.1n} {run*(vtap-0.8+3m)}
+ {hold*8+5n} {run*(vtap-0.8+3m)} {hold*8+5.1n} {run*(vtap-0.8+6m)}
+ {hold*9+5n} {run*(vtap-0.8+6m)} {hold*9+5.1n} {run*(vtap-0.8+10m)}
+ {hold*10+5n} {run*(vtap-0.8+10m)} {hold*10+5.1n} {run*(vtap-0.8+15m)})
RVO vo_mid vout 0.1
RESR vout vcap 50m
CVOUT vcap 0 4.7n

XDUT vin 0 clk vout vref_h vref_l vref rst_n hi lo window_cmp

* controller inputs and wire
CHI hi 0 15f
CLO lo 0 15f

.control
* preamplifier of the upper half with the clock stopped: gain and the input
* pair's drain-source voltage at the tap, and the input at which dp = dn
op
let tap = v(vref_h)
set tap_v = $&tap
let src_op = v(xdut.xch.src)
let vin_op = v(vin)
set vin_v = $&vin_op
echo tap_v = $&tap
echo pair_src_v = $&src_op
dc VVO 0.77 0.83 0.0005
let diff = v(xdut.xch.dp) - v(xdut.xch.dn)
let pvds = v(xdut.xch.dp) - v(xdut.xch.src)
let slope = deriv(diff)
meas dc vzero when diff=0
meas dc slope_tap find slope at=$tap_v
meas dc vds_tap find pvds at=$tap_v
meas dc dp_tap find v(xdut.xch.dp) at=$tap_v
let pre_offset_mv = (vzero - $tap_v)*1000
let pre_gain = -slope_tap
let pair_vds_mv = vds_tap*1000
let load_drop_v = $vin_v - dp_tap
echo pre_offset_mv = $&pre_offset_mv
echo pre_gain = $&pre_gain
echo pair_vds_mv = $&pair_vds_mv
echo load_drop_v = $&load_drop_v
* the same for the lower half at its tap
let tapl = v(vref_l)
set tapl_v = $&tapl
echo lo_tap_v = $&tapl
let lo_diff = v(xdut.xcl.dp) - v(xdut.xcl.dn)
let lo_pvds = v(xdut.xcl.dp) - v(xdut.xcl.src)
let lo_slope = deriv(lo_diff)
meas dc lo_vzero when lo_diff=0
meas dc lo_slope_tap find lo_slope at=$tapl_v
meas dc lo_vds_tap find lo_pvds at=$tapl_v
let lo_pre_offset_mv = (lo_vzero - $tapl_v)*1000
let lo_pre_gain = -lo_slope_tap
let lo_pair_vds_mv = lo_vds_tap*1000
echo lo_pre_offset_mv = $&lo_pre_offset_mv
echo lo_pre_gain = $&lo_pre_gain
echo lo_pair_vds_mv = $&lo_pair_vds_mv

* decisions over the staircase, clock running: HI at the controller's capture
* edge (5 ns after the fall) of each level's third clock, and whether OUTP and
* OUTN were below VIN/2 together at any time of the level (the SR latch then
* sets HI and QN both high for that time)
alterparam vtap = $tap_v
alterparam run = 1
reset
tran 20p 345n
let half = v(vin)[0]/2
let both = (v(xdut.outp_h) + v(xdut.outn_h) + abs(v(xdut.outp_h) - v(xdut.outn_h)))/2
let level = 0
let highest_below = -100
let lowest_above = 100
let both_low_levels = 0
let offsets = vector(11)
let offsets[0] = -10
let offsets[1] = -6
let offsets[2] = -3
let offsets[3] = -1.5
let offsets[4] = -0.5
let offsets[5] = 0.5
let offsets[6] = 1.5
let offsets[7] = 3
let offsets[8] = 6
let offsets[9] = 10
let offsets[10] = 15
while level < 11
  let t_read = 30n*level + 34.5n
  let t_from = 30n*level + 8n
  let t_to = 30n*level + 35n
  meas tran hi_read find v(hi) at=$&t_read
  meas tran both_min min both from=$&t_from to=$&t_to
  if hi_read > half
    if offsets[level] < lowest_above
      let lowest_above = offsets[level]
    end
  else
    if offsets[level] > highest_below
      let highest_below = offsets[level]
    end
  end
  if both_min < half
    let both_low_levels = both_low_levels + 1
  end
  let level = level + 1
end
* a comparator that reads every level one way prints -100 or 100 here
echo below_up_to_mv = $&highest_below
echo above_from_mv = $&lowest_above
echo both_low_levels = $&both_low_levels

* the lower half over the same staircase about VREF_L: LO high reads "below"
alterparam vtap = $tapl_v
reset
tran 20p 345n
let half = v(vin)[0]/2
let both = (v(xdut.outp_l) + v(xdut.outn_l) + abs(v(xdut.outp_l) - v(xdut.outn_l)))/2
let level = 0
let highest_below = -100
let lowest_above = 100
let both_low_levels = 0
* vectors of the last plot are not seen from this one
let offsets = vector(11)
let offsets[0] = -10
let offsets[1] = -6
let offsets[2] = -3
let offsets[3] = -1.5
let offsets[4] = -0.5
let offsets[5] = 0.5
let offsets[6] = 1.5
let offsets[7] = 3
let offsets[8] = 6
let offsets[9] = 10
let offsets[10] = 15
while level < 11
  let t_read = 30n*level + 34.5n
  let t_from = 30n*level + 8n
  let t_to = 30n*level + 35n
  meas tran lo_read find v(lo) at=$&t_read
  meas tran both_min min both from=$&t_from to=$&t_to
  if lo_read > half
    if offsets[level] > highest_below
      let highest_below = offsets[level]
    end
  else
    if offsets[level] < lowest_above
      let lowest_above = offsets[level]
    end
  end
  if both_min < half
    let both_low_levels = both_low_levels + 1
  end
  let level = level + 1
end
echo lo_below_up_to_mv = $&highest_below
echo lo_above_from_mv = $&lowest_above
echo lo_both_low_levels = $&both_low_levels
.endc

.end
