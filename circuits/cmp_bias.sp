* Comparator bias

.subckt cmp_bias VREF VSS VBN

* reference current from the bandgap, (1.2 V - VGS) / R
* The tails' I.R drop across the preamplifier loads then follows a resistor
* ratio, not the rppd sheet resistance.
XRB VREF VBN VSS rppd w=0.5u l=46u b=19   ; 1850 squares, 480 kOhm: 1.9 uA at tt
XMB VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; diode, one unit of the tails

* bias line filter
XCB VBN VSS cap_cmim w=10u l=10u   ; 150 fF against kicks from the tail drains

.ends cmp_bias
