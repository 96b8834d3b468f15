# Cap bank layout
drc off
cellname create cap_bank
load cap_bank
units microns

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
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
set guard_mid 1.73
set tie_edge 1.88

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
set fingers {3 5 9}
set finger_w {21.33 25.6 28.44}
set gap {2.6 1.1 1.1}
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
    set half [expr {$pitch * $ng / 2.0}]
    set ys [expr {$pull_y + 0.995 + $half + $tie_edge}]

    # switch on the axis, fingers along x, a on the even strips and b on the odd ones
    # The strips stay on Metal1 alone and are joined only at their ends, because Metal2 over every strip
    # nearly doubles the capacitance between a and b, which shrinks the step. The gate ring stands
    # 0.6 um off the outer strips for the same reason.
    place ms$k sg13g2::sg13_lv_nmos 0 $ys 90 w $wf l 0.13 nf $ng guard 1 gate_ring 1 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 metal_spacing 0.6 set_x_to_guard 0.9
    set bar [expr {$wf / 2.0 - 0.27}]
    foreach side {-1 1} first {0 1} {
        set xb [expr {$side * $bar}]
        for {set j $first} {$j <= $ng} {incr j 2} {
            set ystrip [expr {$ys + ($j - $ng / 2.0) * $pitch}]
            rect via1 [expr {$xb - 0.1}] [expr {$ystrip - 0.1}] [expr {$xb + 0.1}] [expr {$ystrip + 0.1}]
        }
        set ytop [expr {$ys + ($ng - 1 + $first - $ng / 2.0) * $pitch + 0.15}]
        rect m2 [expr {$xb - 0.2}] [expr {$pull_y - 0.15}] [expr {$xb + 0.2}] $ytop
        stack {via2 via3 via4} [expr {$xb - 0.2}] [expr {$ys - 0.5}] [expr {$xb + 0.2}] [expr {$ys + 0.5}]
    }

    # gate ring contacted at the middle of its lower side
    set gate_y [expr {$ys - $half - $gate_edge}]
    rect m1 -0.4 [expr {$gate_y - 0.3}] 0.4 [expr {$gate_y + 0.16}]
    rect via1 -0.1 [expr {$gate_y - 0.2}] 0.1 [expr {$gate_y}]
    rect m2 -0.4 [expr {$gate_y - 0.3}] 0.4 [expr {$gate_y + 0.08}]
    rect m2 -0.2 [expr {$line_y - 0.2}] 0.2 [expr {$gate_y - 0.3}]

    # pull-downs under the ends of the switch, drains up to a and b
    foreach side {-1 1} name {mda mdb} {
        set xd [expr {$side * ($bar - 0.255)}]
        place $name$k sg13g2::sg13_lv_nmos $xd $pull_y 0 w 1 l 0.13 nf 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0 topc 0 botc 1
        set drain [expr {$xd + $side * 0.255}]
        set source [expr {$xd - $side * 0.255}]
        rect via1 [expr {$drain - 0.1}] [expr {$pull_y}] [expr {$drain + 0.1}] [expr {$pull_y + 0.2}]
        rect m1 [expr {$source - 0.13}] [expr {$pull_y + 0.4}] [expr {$source + 0.13}] [expr {$ys - $half - $guard_mid}]
        rect m1 [expr {$xd - 0.2}] [expr {$pull_y - 0.95}] [expr {$xd + 0.2}] [expr {$pull_y - 0.545}]
        rect via1 [expr {$xd - 0.1}] [expr {$line_y - 0.1}] [expr {$xd + 0.1}] [expr {$line_y + 0.1}]
    }

    # bank line under the switch, fed from the bit's column through the channel
    rect m2 [expr {-$bar + 0.055}] [expr {$line_y - 0.2}] [expr {$bar - 0.055}] [expr {$line_y + 0.2}]
    rect m4 [expr {$x - 0.25}] [expr {$bank_y - 0.2}] -2.75 [expr {$bank_y + 0.2}]
    rect via3 [expr {$x - 0.2}] [expr {$bank_y - 0.2}] [expr {$x + 0.2}] [expr {$bank_y + 0.2}]
    rect via3 -3.2 [expr {$bank_y - 0.2}] -2.8 [expr {$bank_y + 0.2}]
    rect m3 -3.25 [expr {$bank_y - 0.2}] -2.75 [expr {$line_y + 0.2}]
    rect via2 -3.1 [expr {$line_y - 0.1}] -2.9 [expr {$line_y + 0.1}]
    rect m3 [expr {$x - 0.25}] [expr {$yp - 0.55}] [expr {$x + 0.25}] [expr {$bank_y + 0.2}]

    # vss of the switch ring up to the spine
    vss_tap 0 [expr {$ys + $half + $guard_mid + 0.5}]

    # capacitors, mirrored about the axis, bottom plates joined to the switch ends on Metal5
    set inner [expr {$wf / 2.0 + [lindex $gap $k]}]
    set outer [expr {$inner + $plate}]
    place cg$k sg13g2::cap_cmim [expr {-($inner + $outer) / 2.0}] [expr {$row + $plate / 2.0}] 0 \
        w [lindex $capw $k] l [lindex $capw $k]
    place cd$k sg13g2::cap_cmim [expr {($inner + $outer) / 2.0}] [expr {$row + $plate / 2.0}] 0 \
        w [lindex $capw $k] l [lindex $capw $k]
    rect m5 [expr {-$inner}] [expr {$ys - 0.5}] [expr {-$bar + 0.2}] [expr {$ys + 0.5}]
    rect m5 [expr {$bar - 0.2}] [expr {$ys - 0.5}] $inner [expr {$ys + 0.5}]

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
