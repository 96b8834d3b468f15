# Cap bank layout
drc off
cellname create cap_bank
load cap_bank
units microns

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# rectangle on the side of the axis given by side (-1 or 1), from distances x0 to x1 off the axis
proc xrect {side layer x0 y0 x1 y1} {
    set xa [expr {$side * $x0}]
    set xb [expr {$side * $x1}]
    rect $layer [expr {min($xa, $xb)}] $y0 [expr {max($xa, $xb)}] $y1
}

proc stack {layers x0 y0 x1 y1} {
    foreach layer $layers {
        rect $layer $x0 $y0 $x1 $y1
        # TopMetal1 must enclose TopVia1 by 0.42 um, more than the contact itself carries
        if {$layer eq "via5"} {
            rect m6 [expr {$x0 - 0.45}] [expr {$y0 - 0.45}] [expr {$x1 + 0.45}] [expr {$y1 + 0.45}]
        }
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# place a generated device centred at x y, turned by 0 or 90 degrees, give its cell a fixed name, and return its bounding box
proc place {name device x y turn args} {
    box values 0 0 0 0
    magic::gencell $device $name {*}$args
    cellname rename [instance list celldef $name] cap_bank_$name
    select cell $name
    if {$turn == 90} {
        clockwise 90
    }
    set bbox [box values]
    move e [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]um
    move n [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]um
    set bbox [box values]
    select clear
    return $bbox
}

# substrate or well tie: diffusion, contacts and Metal1
proc tie {kind x0 y0 x1 y1} {
    rect ${kind}diff $x0 $y0 $x1 $y1
    rect ${kind}diffcont [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect m1 $x0 $y0 $x1 $y1
}

# vss from Metal1 up to the TopMetal2 spine, centred at x y
proc vss_tap {x y} {
    rect m1 [expr {$x - 1.0}] [expr {$y - 0.8}] [expr {$x + 1.0}] [expr {$y + 0.8}]
    stack {via1 via2 via3 via4} [expr {$x - 0.6}] [expr {$y - 0.4}] [expr {$x + 0.6}] [expr {$y + 0.4}]
    stack via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    stack via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

set edge 60
set pitch 0.51

# edges of the switch's rings beyond its outer strip centres, as the generator draws them here
set gate_edge 0.91
set tie_edge 1.88

# and beyond the ends of its fingers
set end_mid 0.59
set end_edge 0.74

# centre-to-centre span of an 80 um rppd's contact heads
set heads 80.48

# inverters at the bottom, one per bit, each on its bank line
# Each inverter sits under its own bank line, so that the bit's port, the inverter input and the line up to the unit are one Metal3 track.
set yn 2.0
set yp 4.4
set column {-54.0 -50.6 -47.2}
set vdd_x -43.5
for {set k 0} {$k < 3} {incr k} {
    set x [lindex $column $k]
    place mn$k sg13g2::sg13_lv_nmos $x $yn 0 w 0.3 l 0.13 nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0
    place mp$k sg13g2::sg13_lv_pmos $x $yp 0 w 0.6 l 0.13 nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 1 botc 1

    # shared gate, contacted below the PMOS
    rect poly [expr {$x - 0.065}] [expr {$yn + 0.33}] [expr {$x + 0.065}] [expr {$yp - 0.6}]
    rect m1 [expr {$x - 0.2}] [expr {$yp - 1.0}] [expr {$x + 0.2}] [expr {$yp - 0.44}]
    rect via1 [expr {$x - 0.1}] [expr {$yp - 0.95}] [expr {$x + 0.1}] [expr {$yp - 0.75}]
    rect m2 [expr {$x - 0.25}] [expr {$yp - 1.05}] [expr {$x + 0.25}] [expr {$yp - 0.55}]
    rect via2 [expr {$x - 0.1}] [expr {$yp - 0.95}] [expr {$x + 0.1}] [expr {$yp - 0.75}]
    rect m1 [expr {$x - 0.15}] [expr {$yp + 0.44}] [expr {$x + 0.15}] [expr {$yp + 0.75}]

    # drains joined on the right, out to the hold line
    rect m1 [expr {$x + 0.125}] [expr {$yp - 0.23}] [expr {$x + 0.81}] [expr {$yp + 0.1}]
    rect m1 [expr {$x + 0.125}] [expr {$yn - 0.08}] [expr {$x + 0.81}] [expr {$yn + 0.08}]
    rect m1 [expr {$x + 0.55}] [expr {$yn - 0.08}] [expr {$x + 0.81}] [expr {$yp + 0.1}]
    rect via1 [expr {$x + 0.58}] [expr {$yn + 1.1}] [expr {$x + 0.78}] [expr {$yn + 1.3}]
    rect m2 [expr {$x + 0.5}] [expr {$yn + 1.0}] [expr {$x + 1.3}] [expr {$yn + 1.4}]
    rect via2 [expr {$x + 0.8}] [expr {$yn + 1.1}] [expr {$x + 1.2}] [expr {$yn + 1.3}]

    # sources to the ties on the left
    rect m1 [expr {$x - 1.9}] [expr {$yp - 0.1}] [expr {$x - 0.125}] [expr {$yp + 0.1}]
    rect m1 [expr {$x - 1.9}] [expr {$yn - 0.08}] [expr {$x - 0.125}] [expr {$yn + 0.08}]
    tie nsub [expr {$x - 1.9}] [expr {$yp - 0.35}] [expr {$x - 1.3}] [expr {$yp + 0.75}]
    tie psub [expr {$x - 1.9}] [expr {$yn - 1.1}] [expr {$x - 1.3}] [expr {$yn + 0.35}]
    rect via1 [expr {$x - 1.7}] [expr {$yp + 0.45}] [expr {$x - 1.5}] [expr {$yp + 0.65}]
}
rect nwell [expr {[lindex $column 0] - 2.25}] [expr {$yp - 0.7}] [expr {[lindex $column 2] + 0.9}] [expr {$yp + 1.1}]

# vdd and vss of the inverters
rect m2 [expr {[lindex $column 0] - 1.9}] [expr {$yp + 0.35}] [expr {$vdd_x + 0.5}] [expr {$yp + 0.75}]
rect m3 [expr {$vdd_x - 0.5}] 1.5 [expr {$vdd_x + 0.5}] [expr {$yp + 0.75}]
rect via2 [expr {$vdd_x - 0.2}] [expr {$yp + 0.45}] [expr {$vdd_x + 0.2}] [expr {$yp + 0.65}]
rect m1 [expr {[lindex $column 0] - 1.9}] [expr {$yn - 1.1}] 0 [expr {$yn - 0.7}]
vss_tap 0 1.5

# units, LSB at the bottom
# Unit 0's capacitors stand further out, so that its 80 um pull resistors fit inside the cell.
set capw {9.19 12.93 18.24}
set fingers {9 13 17}
set finger_w {7.11 9.85 15.06}
# inner edges of the bottom plates off the axis
set plate_in {13.265 13.9 15.32}
set bar_widths {1.25 2.06 2.89}
set bar_gap 0.6
set collector_widths {3.0 6.0 10.0}
set y0 6.2
for {set k 0} {$k < 3} {incr k} {
    set ng [lindex $fingers $k]
    set wf [lindex $finger_w $k]
    set plate [expr {[lindex $capw $k] + 1.2}]
    set x [lindex $column $k]
    set hold_x [expr {$x + 1.0}]

    # tracks of the channel below the capacitor row
    set bank_y [expr {$y0 + 0.6}]
    set hold_y [expr {$y0 + 1.4}]
    set rb_y [expr {$y0 + 2.6}]
    set ra_y [expr {$y0 + 4.1}]
    set row [expr {$y0 + 5.0}]
    set line_y [expr {$row + 0.5}]
    set pull_y [expr {$line_y + 0.75}]
    set across [expr {$pitch * $ng / 2.0}]
    set ring [expr {$across + $tie_edge}]
    set strip_end [expr {$wf / 2.0 - 0.07}]
    set ys [expr {$pull_y + 0.995 + $wf / 2.0 + $end_edge}]

    # switch on the axis, fingers along y, a on the even strips and b on the odd ones
    # Metal2 along the strips would nearly double the capacitance between a and b, which shrinks the
    # step, so each strip is contacted only near its two ends, by bars across the fingers: a's at the
    # ends and b's just inside them. The gate ring stands 0.6 um off the outer strips for the same
    # reason. The strips are drawn 0.16 um wide (metal_surround 0), which takes a sixth off the
    # capacitance between a and b, and are widened to 0.26 um only at their ends and under their own
    # bars, where the contacts and vias need the enclosure.
    place ms$k sg13g2::sg13_lv_nmos 0 $ys 0 w $wf l 0.13 nf $ng guard 1 gate_ring 1 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 metal_spacing 0.6 set_x_to_guard 0.9 metal_surround 0
    set bar_w [lindex $bar_widths $k]
    set inner_bar [expr {$strip_end - $bar_w - $bar_gap}]
    set reach [expr {$across + 0.25}]

    # strip ends at full width
    for {set j 0} {$j <= $ng} {incr j} {
        set xs [expr {($j - $ng / 2.0) * $pitch}]
        rect m1 [expr {$xs - 0.13}] [expr {$ys - $strip_end}] [expr {$xs + 0.13}] [expr {$ys - $strip_end + 0.3}]
        rect m1 [expr {$xs - 0.13}] [expr {$ys + $strip_end - 0.3}] [expr {$xs + 0.13}] [expr {$ys + $strip_end}]
    }

    # bars with a row of vias on each of their own strips
    foreach side {-1 1} first {0 1} bar_end [list $strip_end $inner_bar] {
        set first_x [expr {($first - $ng / 2.0) * $pitch}]
        set last_x [expr {($ng - 1 + $first - $ng / 2.0) * $pitch}]
        foreach end {-1 1} {
            set y_lo [expr {$ys + min($end * $bar_end, $end * ($bar_end - $bar_w))}]
            set y_hi [expr {$y_lo + $bar_w}]
            for {set j $first} {$j <= $ng} {incr j 2} {
                set xs [expr {($j - $ng / 2.0) * $pitch}]
                rect m1 [expr {$xs - 0.13}] $y_lo [expr {$xs + 0.13}] $y_hi
                rect via1 [expr {$xs - 0.1}] [expr {$y_lo + 0.05}] [expr {$xs + 0.1}] [expr {$y_hi - 0.05}]
            }
            # each bar runs out sideways over the rings into its own net's collector
            if {$side < 0} {
                rect m2 [expr {-$reach - 0.25}] $y_lo [expr {$last_x + 0.2}] $y_hi
            } else {
                rect m2 [expr {$first_x - 0.2}] $y_lo [expr {$reach + 0.25}] $y_hi
            }
        }
    }

    # collectors from the outer strips over the rings, up to Metal5 and across to the bottom plates
    # b's leaves room at its lower inner corner for the gate contact.
    set y_top [expr {$ys + $strip_end}]
    set y_bottom [expr {$ys - $strip_end}]
    set out [expr {$ring + 0.35 + [lindex $collector_widths $k]}]
    # The cuts stay 0.1 um inside the metal, since Magic's grid of cuts can come closer than its border to a corner.
    foreach {layer inset} {m2 0 m3 0 m4 0 m5 0 via2 0.1 via3 0.1 via4 0.1} {
        xrect -1 $layer [expr {$reach + $inset}] [expr {$y_bottom + $inset}] [expr {$out - $inset}] [expr {$y_top - $inset}]
        xrect 1 $layer [expr {$reach + $inset}] [expr {$y_bottom + 1.0 + $inset}] [expr {$out - $inset}] [expr {$y_top - $inset}]
        xrect 1 $layer [expr {$ring + 0.35 + $inset}] [expr {$y_bottom + $inset}] [expr {$out - $inset}] [expr {$y_top - $inset}]
    }
    foreach side {-1 1} {
        xrect $side m5 $out $y_bottom [lindex $plate_in $k] $y_top
    }

    # gate ring contacted low on its right side, below b's bar
    set gate_x [expr {$across + $gate_edge - 0.18}]
    set gate_y [expr {$y_bottom + 0.45}]
    rect m1 [expr {$gate_x - 0.18}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.18}] [expr {$gate_y + 0.2}]
    rect via1 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
    rect m2 [expr {$gate_x - 0.2}] [expr {$line_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]

    # pull-downs under the corners of the switch, sources to the ring and drains up to the collectors
    foreach side {-1 1} name {mda mdb} {
        set xd [expr {$side * ($ring + 0.02)}]
        place $name$k sg13g2::sg13_lv_nmos $xd $pull_y 0 w 1 l 0.13 nf 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0 topc 0 botc 1
        set drain [expr {$xd + $side * 0.255}]
        set source [expr {$xd - $side * 0.255}]
        rect via1 [expr {$drain - 0.1}] [expr {$pull_y}] [expr {$drain + 0.1}] [expr {$pull_y + 0.2}]
        rect m2 [expr {$drain - 0.2}] [expr {$pull_y - 0.15}] [expr {$drain + 0.2}] [expr {$y_bottom + 0.5}]
        rect m1 [expr {$source - 0.13}] [expr {$pull_y + 0.4}] [expr {$source + 0.13}] [expr {$ys - $wf / 2.0 - $end_mid}]
        rect m1 [expr {$xd - 0.2}] [expr {$pull_y - 0.95}] [expr {$xd + 0.2}] [expr {$pull_y - 0.545}]
        rect via1 [expr {$xd - 0.1}] [expr {$line_y - 0.1}] [expr {$xd + 0.1}] [expr {$line_y + 0.1}]
    }

    # bank line under the switch, fed from the bit's column through the channel
    rect m2 [expr {-$ring - 0.22}] [expr {$line_y - 0.2}] [expr {$ring + 0.22}] [expr {$line_y + 0.2}]
    rect m4 [expr {$x - 0.25}] [expr {$bank_y - 0.2}] -2.75 [expr {$bank_y + 0.2}]
    rect via3 [expr {$x - 0.2}] [expr {$bank_y - 0.2}] [expr {$x + 0.2}] [expr {$bank_y + 0.2}]
    rect via3 -3.2 [expr {$bank_y - 0.2}] -2.8 [expr {$bank_y + 0.2}]
    rect m3 -3.25 [expr {$bank_y - 0.2}] -2.75 [expr {$line_y + 0.2}]
    rect via2 -3.1 [expr {$line_y - 0.1}] -2.9 [expr {$line_y + 0.1}]
    rect m3 [expr {$x - 0.25}] [expr {$yp - 0.55}] [expr {$x + 0.25}] [expr {$bank_y + 0.2}]

    # vss of the switch ring up to the spine, from the middle of its upper side
    set tap_y [expr {$ys + $wf / 2.0 + 0.95}]
    # The tap is kept under 1 um wide: a wider one would make the ring a wide line next to the gate ring (M1.e).
    rect m1 -0.45 [expr {$ys + $wf / 2.0 + $end_mid - 0.08}] 0.45 [expr {$tap_y + 0.45}]
    stack {via1 via2 via3 via4} -0.4 [expr {$tap_y - 0.4}] 0.4 [expr {$tap_y + 0.4}]
    stack via5 -0.4 [expr {$tap_y - 0.4}] 0.4 [expr {$tap_y + 0.4}]
    stack via6 -1.0 [expr {$tap_y - 1.0}] 1.0 [expr {$tap_y + 1.0}]

    # capacitors, mirrored about the axis, bottom plates joined to the collectors on Metal5
    set inner [lindex $plate_in $k]
    set outer [expr {$inner + $plate}]
    place cg$k sg13g2::cap_cmim [expr {-($inner + $outer) / 2.0}] [expr {$row + $plate / 2.0}] 0 \
        w [lindex $capw $k] l [lindex $capw $k]
    place cd$k sg13g2::cap_cmim [expr {($inner + $outer) / 2.0}] [expr {$row + $plate / 2.0}] 0 \
        w [lindex $capw $k] l [lindex $capw $k]

    # top plates out to the tank lines on TopMetal1
    rect m6 -$edge [expr {$row + 0.8}] [expr {-$outer + 1.8}] [expr {$row + $plate - 0.8}]
    rect m6 [expr {$outer - 1.8}] [expr {$row + 0.8}] $edge [expr {$row + $plate - 0.8}]

    # pull resistors, a's from under CG's outer corner, b's from under CD's
    set head [expr {$outer - 0.4}]
    place ra$k sg13g2::rppd [expr {$heads / 2.0 - $head}] $ra_y 90 w 0.5 l 80 guard 0 bar 0
    place rb$k sg13g2::rppd [expr {$head - $heads / 2.0}] $rb_y 90 w 0.5 l 80 guard 0 bar 0
    set far [expr {$heads - $head}]
    stack {via2 via3 via4} [expr {-$head - 0.2}] [expr {$ra_y - 0.2}] [expr {-$head + 0.2}] [expr {$ra_y + 0.2}]
    rect m5 [expr {-$head - 0.2}] [expr {$ra_y - 0.2}] [expr {-$head + 0.2}] [expr {$row + 0.5}]
    stack {via2 via3 via4} [expr {$head - 0.2}] [expr {$rb_y - 0.2}] [expr {$head + 0.2}] [expr {$rb_y + 0.2}]
    rect m5 [expr {$head - 0.2}] [expr {$rb_y - 0.2}] [expr {$head + 0.2}] [expr {$row + 0.5}]

    # hold line across the channel to both far ends, fed from the inverter's column
    rect m2 [expr {-$far - 0.2}] [expr {$hold_y - 0.2}] [expr {$far + 0.2}] [expr {$hold_y + 0.2}]
    rect m2 [expr {$far - 0.2}] [expr {$hold_y - 0.2}] [expr {$far + 0.2}] [expr {$ra_y + 0.2}]
    rect m2 [expr {-$far - 0.2}] [expr {$hold_y - 0.2}] [expr {-$far + 0.2}] [expr {$rb_y + 0.2}]
    rect m3 [expr {$hold_x - 0.25}] [expr {$yn + 1.0}] [expr {$hold_x + 0.25}] [expr {$hold_y + 0.2}]
    rect via2 [expr {$hold_x - 0.2}] [expr {$hold_y - 0.1}] [expr {$hold_x + 0.2}] [expr {$hold_y + 0.1}]

    set y0 [expr {$row + $plate + 1.0}]
}
set top $y0

# ports: the tank lines and the vss spine on TopMetal2 over the full height, the rest at the bottom edge on Metal3
rect m6 -$edge 0.5 [expr {4 - $edge}] [expr {$top - 0.5}]
rect m6 [expr {$edge - 4}] 0.5 $edge [expr {$top - 0.5}]
stack via6 [expr {0.5 - $edge}] 0.5 [expr {3.5 - $edge}] [expr {$top - 0.5}]
stack via6 [expr {$edge - 3.5}] 0.5 [expr {$edge - 0.5}] [expr {$top - 0.5}]
pin tank_g m7 [expr {0.1 - $edge}] 0 [expr {3.9 - $edge}] $top
pin tank_d m7 [expr {$edge - 3.9}] 0 [expr {$edge - 0.1}] $top
pin vss m7 -11 0 11 $top
for {set k 0} {$k < 3} {incr k} {
    set x [lindex $column $k]
    pin bank\[$k\] m3 [expr {$x - 0.75}] 0 [expr {$x + 0.25}] [expr {$yp - 0.55}]
}
pin vdd m3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] 1.5

writeall force
gds write cap_bank
quit -noprompt
