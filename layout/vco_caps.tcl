# ----------------------------------------------------------------------------
# vco_caps.tcl  Magic layout of the bank and varactors
# ----------------------------------------------------------------------------
# Magic loads an existing vco_caps.mag and draws over it, so `make layout`
# runs this script in an empty build/layout. Coordinates are in um, with the
# tankp side at x < 0.

drc off
snap internal
load vco_caps

# ---- drawing helpers ----------------------------------------------------------

proc um {value} { return [expr {round($value * 200)}]i }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal 'from' up to metal 'to', with landing pads
proc stack {x y from to} {
    set cuts {1 {via1 0.26} 2 {via2 0.4} 3 {via3 0.4}}
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $cuts $level] cut size
        square metal$level $x $y [expr {$level == 1 ? 0.32 : 0.6}]
        square $cut $x $y $size
        square metal[expr {$level + 1}] $x $y 0.6
    }
}

# via1 on a device stripe, with metal1 widened under it
proc tap {x y {height 0.6}} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - $height / 2}] [expr {$x + 0.13}] [expr {$y + $height / 2}]
    square via1 $x $y 0.26
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Place a generated device with its centre at x y. turn is 0, mirror (left to
# right) or quarter (a quarter turn clockwise, so fingers run along x).
proc place {name device x y turn args} {
    box 0 0 0 0
    eval magic::gencell sky130::$device $name $args
    select cell $name
    switch -- $turn {
        mirror  { sideways }
        quarter { clockwise 90 }
    }
    set bounds [box values]
    set dx [expr {round($x * 200 - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0)}]
    set dy [expr {round($y * 200 - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0)}]
    if {$dx >= 0} { move e ${dx}i } else { move w [expr {-$dx}]i }
    if {$dy >= 0} { move n ${dy}i } else { move s [expr {-$dy}]i }
    select clear
}

# ---- floorplan --------------------------------------------------------------------
# Bank rows from the MSB down, the inverters and the bias divider on the axis,
# varactor slices below. The tank rails are metal5.

set rows    {0 -48 1 -38 2 -25 3 -8}
set arrays  {0 {1 1} 1 {2 1} 2 {2 2} 3 {4 2}}
set rail    60.5
set pitch_x 8.51
set pitch_y 7.05

# Switch fingers by bit (count and width) run along x. The widths set the
# junction and wiring capacitance of each plate, which sets the band steps.
# These give the steps of 4.75 um fingers within 0.1 fF (caps bench at tt).
# Band lines drop on the B side, the MSB's clear of its own wider switch.
set switches {0 {4 4.75} 1 {4 9.5} 2 {6 12.667} 3 {6 25.333}}

proc side {sign value} { return [expr {$sign * $value}] }

proc band_line {bit} {
    global switches
    if {$bit == 3} { return [expr {[lindex [dict get $switches 3] 1] / 2 + 1.1}] }
    return [expr {10.6 + 0.5 * $bit}]
}

# centre offsets of the source and drain stripes of a switch
proc stripes {fingers} {
    set offsets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend offsets [expr {($fingers / 2.0 - $k) * 0.48}]
    }
    return $offsets
}

# ---- tank rails -------------------------------------------------------------------
foreach {sign net} {-1 tankp 1 tankn} {
    rect metal5 [side $sign [expr {$rail - 1.5}]] 0 [side $sign [expr {$rail + 1.5}]] -96
    pin $net metal5 [side $sign $rail] -1
}

# ---- bank bits --------------------------------------------------------------------
foreach {bit yc} $rows {
    lassign [dict get $switches $bit] fingers finger
    set reach   [expr {$finger / 2}]
    set contact [expr {$reach + 0.275}]
    set bar     [expr {$reach - 0.3}]
    set offsets [stripes $fingers]
    set top     [expr {$yc + [lindex $offsets 0]}]
    set bottom  [expr {$yc + [lindex $offsets end]}]
    set ring    [expr {$bottom - 0.57}]
    set gate_y  [expr {$top + 0.7}]
    lassign [dict get $arrays $bit] nx ny
    set width  [expr {$nx * $pitch_x - 1.2}]
    set height [expr {$ny * $pitch_y - 1.2}]

    # differential switch; even stripes to bankp on the left, odd to bankn on the right
    place MS$bit sky130_fd_pr__nfet_01v8 0 $yc quarter w $finger l 0.15 nf $fingers guard 1

    # Each stripe leaves at its own net's end on metal3. The stripes are not
    # strapped on metal2, since a strap added 5-17 fF to each plate.
    set k 0
    foreach offset $offsets {
        set y [expr {$yc + $offset}]
        set sign [expr {$k % 2 == 0 ? -1 : 1}]
        foreach layer {metal1 metal2} {
            rect $layer [side $sign [expr {$bar - 0.4}]] [expr {$y - 0.16}] [side $sign $reach] [expr {$y + 0.16}]
        }
        rect via1 [side $sign [expr {$bar - 0.35}]] [expr {$y - 0.13}] [side $sign [expr {$bar + 0.25}]] [expr {$y + 0.13}]
        square via2 [side $sign $bar] $y 0.4
        incr k
    }
    foreach sign {-1 1} {
        rect metal3 [side $sign [expr {$bar - 0.25}]] [expr {min($bottom, $yc - 0.4)}] \
            [side $sign [expr {$bar + 0.25}]] [expr {max($top, $yc + 0.4)}]
        rect metal3 [side $sign 11.2] [expr {$yc - 0.4}] [side $sign $bar] [expr {$yc + 0.4}]
    }

    # gate contacts on both ends, joined over the top on metal2 to the band line
    set low [expr {$bottom + 0.095}]
    set line [band_line $bit]
    foreach x [list [expr {-$contact}] $contact $line] {
        square metal1 $x $gate_y 0.32
        square via1 $x $gate_y 0.26
    }
    foreach sign {-1 1} {
        rect metal1 [side $sign [expr {$contact - 0.115}]] $low [side $sign [expr {$contact + 0.115}]] $gate_y
    }
    rect metal2 [expr {-$contact - 0.17}] [expr {$gate_y - 0.17}] [expr {$line + 0.17}] [expr {$gate_y + 0.17}]
    rect metal1 [expr {$line - 0.15}] $gate_y [expr {$line + 0.15}] [expr {-61.0 - 0.8 * $bit}]
    pin band$bit metal1 $line $gate_y

    # lower guard ring to the vss trunk on the axis
    rect metal1 [expr {-$bar}] [expr {$ring - 0.14}] $bar [expr {$ring + 0.14}]
    for {set x [expr {-$bar + 0.3}]} {$x < $bar - 0.2} {set x [expr {$x + 0.5}]} {
        square mcon $x $ring 0.17
    }
    square via1 0 $ring 0.26
    square via2 0 $ring 0.4
    if {$bit == 3} { set trunk_top $ring }

    # unit arrays; bottom plates merged on metal3, top plates to the rail on metal5
    foreach {sign name turn} {-1 CA 0 1 CB mirror} {
        set centre [side $sign [expr {11 + $width / 2}]]
        place $name$bit sky130_fd_pr__cap_mim_m3_1 $centre $yc $turn w 5.45 l 5.45 nx $nx ny $ny
        rect metal3 [expr {$centre - $width / 2}] [expr {$yc - $height / 2}] [expr {$centre + $width / 2}] [expr {$yc + $height / 2}]
        for {set i 0} {$i < $nx} {incr i} {
            for {set j 0} {$j < $ny} {incr j} {
                set x [expr {$centre + ($i - ($nx - 1) / 2.0) * $pitch_x + $sign * 0.73}]
                set y [expr {$yc + ($j - ($ny - 1) / 2.0) * $pitch_y}]
                square via4 $x $y 1.18
            }
        }
        rect metal5 [side $sign [expr {$rail - 1.5}]] [expr {$yc - $height / 2}] [side $sign 11.5] [expr {$yc + $height / 2}]
    }
}

# ---- plate bias resistors ------------------------------------------------------
# Far outside the arrays: the top end taps the bottom plate on metal3, the
# bottom end joins bandb on a metal4 track under the bank.
foreach {bit yc} $rows {
    set track [expr {-56.0 - 1.2 * $bit}]
    foreach {sign name} {-1 RA 1 RB} {
        set x [side $sign [expr {46 + 2 * (3 - $bit)}]]
        place $name$bit sky130_fd_pr__res_high_po_0p35 $x -30 0 l 40 guard 0
        stack $x -9.0 1 2
        rect metal2 [expr {$x - 0.2}] -9.0 [expr {$x + 0.2}] $yc
        square via2 $x $yc 0.4
        set edge [side $sign [expr {11 + [lindex [dict get $arrays $bit] 0] * $pitch_x - 1.2}]]
        rect metal3 [expr {$x + 0.35 * $sign}] [expr {$yc - 0.4}] [expr {$edge - 0.5 * $sign}] [expr {$yc + 0.4}]
        stack $x -51.0 1 2
        rect metal2 [expr {$x - 0.2}] -51.0 [expr {$x + 0.2}] $track
        stack $x $track 2 4
    }
    rect metal4 -54.5 [expr {$track - 0.3}] 54.5 [expr {$track + 0.3}]
}

# ---- plate bias inverters --------------------------------------------------------
# Sources and wells at vmid, so an off plate rests near vdd / 2.
foreach bit {0 1 2 3} {
    set x [expr {($bit - 1.5) * 4}]
    set track [expr {-56.0 - 1.2 * $bit}]
    set jog [expr {-61.0 - 0.8 * $bit}]
    set switch_gate [band_line $bit]
    place MI${bit}p sky130_fd_pr__pfet_01v8_lvt $x -66 0 w 0.84 l 0.35 nf 1 guard 1
    place MI${bit}n sky130_fd_pr__nfet_01v8 $x -70 0 w 0.42 l 0.15 nf 1 guard 1

    # gate: pfet top contact up to the jog, pfet bottom contact down to the nfet
    rect metal1 [expr {$x - 0.145}] -65.375 [expr {$x + 0.145}] $jog
    rect metal1 [expr {$x - 0.145}] -66.855 [expr {$x + 0.145}] -69.4
    stack $x $jog 1 2
    stack $switch_gate $jog 1 2
    rect metal2 [expr {min($x, $switch_gate) - 0.3}] [expr {$jog - 0.2}] [expr {max($x, $switch_gate) + 0.3}] [expr {$jog + 0.2}]

    # output: right stripes on metal2, up to bandb on metal3
    tap [expr {$x + 0.32}] -66
    tap [expr {$x + 0.22}] -70 0.42
    rect metal2 [expr {$x + 0.05}] -70.2 [expr {$x + 0.5}] -65.8
    square via2 [expr {$x + 0.275}] -68 0.4
    rect metal3 [expr {$x + 0.075}] -68.3 [expr {$x + 0.475}] [expr {$track + 0.3}]
    square via3 [expr {$x + 0.275}] $track 0.4

    # pfet source and well to vmid, nfet source and ring to vss
    rect locali [expr {$x - 0.975}] -66.1 [expr {$x - 0.235}] -65.9
    tap [expr {$x - 0.32}] -66
    rect metal2 [expr {$x - 0.52}] -66.2 [expr {$x - 0.12}] -64.0
    rect locali [expr {$x - 0.875}] -70.1 [expr {$x - 0.135}] -69.9
    square mcon $x -70.995 0.17
    rect metal1 [expr {$x - 0.2}] -70.6 [expr {$x + 0.2}] -70.37
}
rect metal2 -6.6 -64.4 6.6 -64.0
rect metal1 -7.2 -71.2 7.2 -70.8
stack 0 -71.0 1 3

# ---- vss trunk and line -----------------------------------------------------------
rect metal3 -0.3 $trunk_top 0.3 -73.4
stack 0 -73.2 2 3
rect metal2 -1.0 -73.4 1.0 -73.0
pin vss metal3 0 -30

# ---- bias divider -------------------------------------------------------------------
# RM2 from vss down to vmid, RM1 from vmid down to vdd.
place RM2 sky130_fd_pr__res_high_po_0p35 0 -84 0 l 17 guard 0
place RM1 sky130_fd_pr__res_high_po_0p35 0 -107 0 l 17 guard 0
stack 0 -74.2 1 2
rect metal2 -0.3 -74.4 0.3 -73.0
rect metal1 -0.125 -96.5 0.125 -94.5
rect metal1 -0.125 -95.7 1.1 -95.3
stack 0.9 -95.5 1 3
rect metal3 0.7 -95.5 1.1 -64.2
square via2 0.9 -64.2 0.4
stack 0 -116.5 1 3
rect metal3 -0.3 -116.5 0.3 -102
square via2 0 -102 0.4

# ---- varactor slices ------------------------------------------------------------------
# Slice 1 (regular threshold) next to the axis, slice 2 (low threshold) outside it.
# The fingers stay narrow, because the kit's width binning moves the C-V curve
# with the finger width: 6.55 um fingers in slice 1 spread Kvco by 0.6 points at tt.
# Fingers by slice (count and width). The stripe taps of both slices, slice 1's
# well tie and gate bar, slice 2's gate bar height and the straps to the
# coupling capacitors follow from these sizes; slice 2's gate bar length and
# well tie are drawn for its three fingers.
set varactors {1 {13 5.143} 2 {3 4.0}}
lassign [dict get $varactors 1] fingers1 finger1
lassign [dict get $varactors 2] fingers2 finger2
set coupling1 21.57
set coupling2 8.92
set reach1    [expr {$fingers1 * 0.395}]
set gate2_y   [expr {-102 + $finger2 / 2 + 0.333}]

foreach {sign net gate1 gate2 cap1 cap2 var1 var2 res1 res2} {
    -1 tankp gatea1 gatea2 CCA1 CCA2 MVA1 MVA2 RGA1 RGA2
     1 tankn gateb1 gateb2 CCB1 CCB2 MVB1 MVB2 RGB1 RGB2
} {
    set turn [expr {$sign > 0 ? "mirror" : 0}]

    # coupling capacitors under the tank rail
    place $cap1 sky130_fd_pr__cap_mim_m3_1 [side $sign 23.48] -84 $turn w $coupling1 l $coupling1
    place $cap2 sky130_fd_pr__cap_mim_m3_1 [side $sign 43.2] -84 $turn w $coupling2 l $coupling2
    square via4 [side $sign 23.48] -84 1.18
    square via4 [side $sign 43.2] -84 1.18
    rect metal5 [side $sign [expr {$rail - 1.5}]] -82 [side $sign 12] -86

    # regular-threshold slice: gate bar, wells and stripes on vdd
    place $var1 sky130_fd_pr__pfet_01v8 [side $sign 17.5] -102 $turn w $finger1 l 0.5 nf $fingers1 guard 1
    rect metal1 [side $sign [expr {17.5 - $reach1 + 0.035}]] -99.25 [side $sign [expr {17.5 + $reach1 - 0.035}]] -98.95
    stack [side $sign 17.5] -99.1 1 3
    rect metal3 [side $sign 17.8] -99.4 [side $sign 17.2] [expr {-84 - $coupling1 / 2 + 0.5}]
    for {set i 0} {$i <= $fingers1} {incr i} { tap [side $sign [expr {17.5 + ($i - $fingers1 / 2.0) * 0.79}]] -102 }
    rect locali [side $sign [expr {17.5 + $reach1 + 0.655}]] -102.1 [side $sign [expr {17.5 + $reach1 - 0.08}]] -101.9

    # gate resistor of slice 1
    place $res1 sky130_fd_pr__res_high_po_1p41 [side $sign 8] -102 0 l 5.64 guard 0
    stack [side $sign 8] -99.0 1 2
    rect metal2 [side $sign 17.7] -99.3 [side $sign 7.8] -98.9
    stack [side $sign 8] -105.5 1 2

    # low-threshold slice and its gate resistor, gate on metal2 to the outer coupling cap
    place $var2 sky130_fd_pr__pfet_01v8_lvt [side $sign 28] -102 $turn w $finger2 l 0.5 nf $fingers2 guard 1
    rect metal1 [side $sign [expr {28 - 1.3}]] [expr {$gate2_y - 0.15}] [side $sign [expr {28 + 1.3}]] [expr {$gate2_y + 0.15}]
    stack [side $sign 28] $gate2_y 1 2
    for {set i 0} {$i <= $fingers2} {incr i} { tap [side $sign [expr {28 + ($i - $fingers2 / 2.0) * 0.79}]] -102 }
    rect locali [side $sign [expr {28 + 2.02 - 0.18}]] -102.1 [side $sign [expr {28 + 1.1}]] -101.9
    place $res2 sky130_fd_pr__res_high_po_1p41 [side $sign 33] -102 0 l 5.64 guard 0
    stack [side $sign 33] -99.0 1 2
    stack [side $sign 33] -105.5 1 2
    rect metal2 [side $sign 27.8] -99.8 [side $sign 43.5] -98.8
    stack [side $sign 43.2] -99.5 2 3
    rect metal3 [side $sign 42.9] -99.8 [side $sign 43.5] [expr {-84 - $coupling2 / 2 + 0.5}]
}

# ---- vdd and vctrl lines ---------------------------------------------------------------
rect metal2 -30.5 -102.3 30.5 -101.7
rect metal2 -33.5 -105.7 33.5 -105.3
pin vdd metal2 -30 -102
pin vctrl metal2 -33 -105.5

# ---- write ---------------------------------------------------------------------------------
select top cell
writeall force
quit -noprompt
