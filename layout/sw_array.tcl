# Power switch array layout
#
# Draws circuits/sw_array.sp: 128 sw_unit tiles (48 fine, 80 coarse), each a power
# PMOS with its one-inverter gate buffer beside it, from the kit's Magic device
# generators. Run from build/layout in Magic's batch mode (make layout); writes
# sw_array.gds there.
#
# Tile, in um from its lower-left corner (x right, y up):
#   x 0-3.36  channel: eight M2 tracks that carry the SW lines of the column down
#   x 4.3     gate buffer: NMOS at y 1.3, PMOS at y 2.8, gates joined on M2
#   x 6.5     power PMOS at y 2.95, n-tap to its right, one n-well for all PMOS
#   M3 rails across the tile: VSS y 0.2-0.6, VOUT y 0.85-1.45, VIN y 3.4-4.0
#   M4 straps up the tile: VSS x 0.4-1.2, VOUT x 1.7-4.7, VIN x 5.2-8.5
#   M5 straps across the tile: VOUT y 0.1-2.0, VIN y 2.3-4.1
#   TopMetal1 straps up the tile: VOUT x 1.7-4.3, VIN x 6.0-8.6
# Tiles abut, so rails and straps run through the array as one mesh, fed from
# TopMetal1 anywhere along its length.

set TW 8.9          ;# tile pitch in x
set TH 4.3          ;# tile pitch in y
set COLS 16
set ROWS 8
set XB 4.3          ;# gate buffer centre
set XP 6.5          ;# power PMOS centre
set YN 1.3          ;# buffer NMOS origin
set YQ 2.8          ;# buffer PMOS origin
set YP 2.95         ;# power PMOS origin
set TRACK0 0.11     ;# left edge of channel track 0
set PITCH 0.42      ;# channel track pitch (M2 0.2 wide, 0.22 apart)
set PINY -1.0       ;# SW pins at the bottom edge

# Paint one rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place a generated device with its origin at (x, y)
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
}

# Make one device from the kit's generator; no port labels inside devices
proc device {type params} {
    set params [sg13g2::${type}_convert [concat $params {l 0.13 doports 0}]]
    return [magic::gencell_makecell sg13g2::$type {*}$params]
}

# Draw one tile. wsw and nf are the power PMOS width and fingers as in
# sw_unit.sp; geometry that the generator fixes comes in dev (below).
proc tile {name wsw nf dev} {
    global TW TH XB XP YN YQ YP
    load $name
    dict with dev {}

    # Size the buffer as sw_unit.sp: NMOS wsw/12, PMOS wsw/6, at least 0.15 um,
    # rounded to 10 nm, since the generator centres the width on the 5 nm grid
    # (coarse: 0.47 and 0.93 um for 0.467 and 0.933). Its contacts stay on M1:
    # the generator's M2 stubs on a device this narrow come too close to its
    # gate pad
    set wn [expr {max(round($wsw / 12.0 / 0.01) * 0.01, 0.15)}]
    set wp [expr {max(round($wsw / 6.0 / 0.01) * 0.01, 0.15)}]
    set sd "viasrc 0 viadrn 0 nf 1"
    place [device sg13_lv_nmos "w $wn topc 1 botc 0 $sd"] $XB $YN
    place [device sg13_lv_pmos "w $wp topc 0 botc 1 $sd"] $XB $YQ
    place [device sg13_lv_pmos "w $wsw nf $nf topc 1 botc 0 viagate 0 conn_gates 1"] $XP $YP

    # Join the buffer gates on M2 and bring SW in from the channel
    rect m2 [expr {$XB - 0.1}] [expr {$YN + $ngate}] [expr {$XB + 0.1}] [expr {$YQ - $pgate}]
    rect m2 [expr {$XB - 0.7}] 1.85 [expr {$XB + 0.1}] 2.05

    # Join the buffer drains (right contacts) on an M1 bar and run it to the
    # power PMOS gate
    set xo [expr {$XB + 0.5}]
    set yg [expr {$YP + $glink}]
    rect m1 [expr {$XB + $sdin}] [expr {$YN + $nlo}] [expr {$xo + 0.2}] [expr {$YN + $nhi}]
    rect m1 [expr {$XB + $sdin}] [expr {$YQ + $plo}] [expr {$xo + 0.2}] [expr {$YQ + $phi}]
    rect m1 $xo [expr {$YN + $nlo}] [expr {$xo + 0.2}] [expr {$yg + 0.08}]
    rect m1 $xo [expr {$yg - 0.08}] [expr {$XP + $gx}] [expr {$yg + 0.08}]

    # Buffer NMOS source (left contact) down to the substrate tap, which sits
    # under the VSS rail
    set xs1 [expr {$XB - $sdout}]
    set xs2 [expr {$XB - $sdin}]
    rect m1 $xs1 0.25 $xs2 [expr {$YN + $nhi}]
    set xt [expr {$XB - 0.435}]
    rect psubdiff $xt 0.22 [expr {$xt + 0.8}] 0.58
    rect psc [expr {$xt + 0.1}] 0.32 [expr {$xt + 0.26}] 0.48
    rect m1 [expr {$xt + 0.03}] 0.25 [expr {$xt + 0.33}] 0.55
    rect via1 [expr {$xt + 0.08}] 0.3 [expr {$xt + 0.28}] 0.5
    rect m2 [expr {$xt + 0.03}] 0.25 [expr {$XB + 0.3}] 0.55
    rect via2 [expr {$XB + 0.05}] 0.3 [expr {$XB + 0.25}] 0.5

    # Buffer PMOS source (left contact) up to VIN
    set xv [expr {($xs1 + $xs2) / 2.0}]
    rect m1 $xs1 [expr {$YQ + $plo}] $xs2 3.55
    rect via1 [expr {$xv - 0.1}] 3.3 [expr {$xv + 0.1}] 3.5
    rect m2 [expr {$xv - 0.105}] 3.25 [expr {$xv + 0.105}] 3.95
    rect via2 [expr {$xv - 0.1}] 3.6 [expr {$xv + 0.1}] 3.8

    # Power PMOS: sources up to VIN, drains down to VOUT. Contacts alternate
    # drain, source, drain ... from the left, 0.51 um apart
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$XP + ($k - $nf / 2.0) * 0.51}]
        set x1 [expr {$xc - 0.1}]
        set x2 [expr {$xc + 0.1}]
        if {$k % 2} {
            rect m2 $x1 [expr {$YP + $stop}] $x2 3.95
            rect via2 $x1 3.6 $x2 3.8
        } else {
            rect m2 $x1 0.9 $x2 [expr {$YP + $sbot}]
            rect via2 $x1 1.05 $x2 1.25
        }
    }

    # One n-well over every PMOS of the tile, tied to VIN by an n-tap
    rect nwell [expr {$XB - 0.8}] 1.8 [expr {$XP + 2.2}] 3.95
    set xt [expr {$XP + 1.6}]
    rect nsubdiff $xt 2.9 [expr {$xt + 0.36}] 3.26
    rect nsc [expr {$xt + 0.1}] 3.0 [expr {$xt + 0.26}] 3.16
    rect m1 [expr {$xt + 0.03}] 2.93 [expr {$xt + 0.33}] 3.23
    rect via1 [expr {$xt + 0.08}] 2.98 [expr {$xt + 0.28}] 3.18
    rect m2 [expr {$xt + 0.03}] 2.93 [expr {$xt + 0.33}] 3.95
    rect via2 [expr {$xt + 0.08}] 3.6 [expr {$xt + 0.28}] 3.8

    # M3 rails across the tile and M4 straps up it, joined by via3
    rect m3 0 0.2 $TW 0.6
    rect m3 0 0.85 $TW 1.45
    rect m3 0 3.4 $TW 4.0
    rect m4 0.4 0 1.2 $TH
    rect m4 1.7 0 4.7 $TH
    rect m4 5.2 0 8.5 $TH
    rect via3 0.45 0.25 1.15 0.55
    rect via3 1.75 0.9 4.65 1.4
    rect via3 5.25 3.45 8.45 3.95

    # M5 straps across the tile over the M4 ones: VOUT on the lower half, VIN on
    # the upper, each joined to its M4 strap by via4
    rect m5 0 0.1 $TW 2.0
    rect m5 0 2.3 $TW 4.1
    rect via4 1.75 0.15 4.65 1.95
    rect via4 5.25 2.35 8.45 4.05

    # TopMetal1 straps up the tile, 2.6 um wide and 1.7 um apart, on TopVia1
    # from the M5 straps: VOUT x 1.7-4.3, VIN x 6.0-8.6
    rect m6 1.7 0 4.3 $TH
    rect m6 6.0 0 8.6 $TH
    rect via5 2.02 0.35 3.98 1.85
    rect via5 6.32 2.45 8.28 3.95
}

# Geometry of the generated devices, in um from their origins:
#   ngate, pgate  buffer NMOS and PMOS gate pads (M2) toward each other
#   sdin, sdout   inner and outer x edges of the buffer contacts (M1)
#   nlo nhi, plo phi  y spans of the buffer NMOS and PMOS contacts (M1)
#   stop sbot     top and bottom of the power PMOS contact stubs (M2)
#   glink gx      power PMOS gate (M1): y centre, and x where the link ends
set coarse {ngate 0.215 pgate 0.45 sdin 0.125 sdout 0.385 nlo -0.26 nhi 0.07
            plo -0.305 phi 0.495 stop 0.575 sbot -0.765 glink 0.825 gx -0.9}
set fine   {ngate 0.09 pgate 0.09 sdin 0.155 sdout 0.415 nlo -0.215 nhi -0.055
            plo 0.055 phi 0.215 stop 0.225 sbot -0.415 glink 0.475 gx 0.0}

load sw_array
tile unit_coarse 5.6 4 $coarse
tile unit_fine 0.7 1 $fine

# Place the tiles: the 48 fine units fill rows 2-5, columns 2-13, the middle of
# the array, so that fine and coarse units share one centroid
load sw_array
set nfine 0
set ncoarse 48
for {set r 0} {$r < $ROWS} {incr r} {
    for {set c 0} {$c < $COLS} {incr c} {
        if {$r >= 2 && $r <= 5 && $c >= 2 && $c <= 13} {
            set unit $nfine
            incr nfine
            set cell unit_fine
        } else {
            set unit $ncoarse
            incr ncoarse
            set cell unit_coarse
        }
        set x0 [expr {$c * $TW}]
        set y0 [expr {$r * $TH}]
        place $cell $x0 $y0

        # Run SW down the channel to the bottom edge: row 0 on the rightmost
        # track, so that no jog crosses a track still in use
        set xt [expr {$x0 + $TRACK0 + (7 - $r) * $PITCH}]
        rect m2 $xt $PINY [expr {$xt + 0.2}] [expr {$y0 + 2.05}]
        rect m2 $xt [expr {$y0 + 1.85}] [expr {$x0 + $XB - 0.7}] [expr {$y0 + 2.05}]
        set pin($unit) [list $xt $PINY [expr {$xt + 0.2}] [expr {$PINY + 0.2}]]
    }
}

# Label the ports in the order of .subckt sw_array VIN VOUT VSS SW0 ... SW127
set top [expr {$ROWS * $TH}]
set xr [expr {($COLS - 1) * $TW}]
rect m6 [expr {$xr + 6.0}] [expr {$top - 1.0}] [expr {$xr + 8.6}] $top
label VIN c metal6
port make 1
rect m6 [expr {$xr + 1.7}] [expr {$top - 1.0}] [expr {$xr + 4.3}] $top
label VOUT c metal6
port make 2
rect m4 [expr {$xr + 0.4}] [expr {$top - 0.5}] [expr {$xr + 1.2}] $top
label VSS c metal4
port make 3
for {set unit 0} {$unit < 128} {incr unit} {
    box values {*}$pin($unit)
    label SW$unit c metal2
    port make [expr {$unit + 4}]
}

select top cell
puts "sw_array bbox [box values]"
drc check
drc catchup
puts "magic drc count: [drc list count total]"
gds write sw_array.gds
quit -noprompt
