* Buck output in PFM and the load of the ripple condition
* Shared by the ripple and sim_cost decks.

* buck output in PFM, 1 MHz triangle around vdd
* A PULSE source with a zero pulse width is no triangle: ngspice reads PW = 0 as
* "not given" and holds the top until the period ends, then drops 50 mV at once.
VIN vsource 0 PWL(0 {vdd-0.025} 500n {vdd+0.025} 1u {vdd-0.025}) r=0
* the load switches on from 60 ns, after the controller's release, in 100 ns
BLOAD vout 0 I={iload}*min(1, max(0, (time-60n)/100n))*min(1, max(V(vout), 0)/0.7)

* start near the operating point; the POR delay capacitor is part charged, so
* the controller is released inside the run, 7-21 ns in over corners and VIN; the
* hold capacitors of the thresholds lose 20-40 mV in that reset
.ic v(vout)=0.8 v(vout_core)=0.8 v(xdut.vref_h)=0.803 v(xdut.vref_l)=0.797 v(xdut.xpor.dly)={0.48*vdd}
