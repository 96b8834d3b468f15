# Pierce core layout
drc off
cellname create pierce_core
load pierce_core
units microns

# MIM sizes, trimmed on the extracted oscillator core
set c1_side 16.84
set c2_side 16.17
set c3_side 9.0

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc clear {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layer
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
    box values [expr {$x0 + 0.5}]um [expr {$y0 + 0.5}]um [expr {$x0 + 1.5}]um [expr {$y0 + 1.5}]um
    label $name c $layer
    port make
}

# place a generated device centred at x y, and give its cell a fixed name
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell $device $name {*}$args
    cellname rename [instance list celldef $name] pierce_core_$name
    select cell $name
    set bbox [box values]
    move e [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]um
    move n [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]um
    select clear
}

# Tank capacitors: two rows of two MIMs on each side, their Metal5 bottom plates fed from TopMetal1
# strips above, between and below the rows, so that no bottom plate is more than half a side from its feed.
# The top plates are vss and run straight into the centre, which keeps the C1-C2 return on TopMetal1.
set strip 3.0
set gap 1.64
set inner 18.0
set sea 14.9
set edge 60.0
set pitch_y [expr {max($c1_side, $c2_side) - 0.4 + 2 * $gap + $strip}]
set top [expr {$pitch_y + $strip / 2.0}]
foreach {side sign} [list $c1_side -1 $c2_side 1] {
    set near [expr {$sign * ($inner + $side / 2.0)}]
    set far [expr {$sign * ($inner + 1.5 * $side + 1.3)}]
    set letter [expr {$sign < 0 ? "c1" : "c2"}]
    foreach {row y} {a 0.5 b -0.5} {
        set yc [expr {$y * $pitch_y}]
        place ${letter}${row}n sg13g2::cap_cmim $near $yc w $side l $side
        place ${letter}${row}f sg13g2::cap_cmim $far $yc w $side l $side
        # join the top plates and run them to the centre, clear of the MIM corners by 0.6 um
        set low [expr {$yc - $side / 2.0 + 0.6}]
        set high [expr {$yc + $side / 2.0 - 0.6}]
        set join [expr {$sign * ($inner + $side + 0.65)}]
        rect m6 [expr {$join - 0.95}] $low [expr {$join + 0.95}] $high
        rect m6 [expr {$sign * ($inner + 0.3)}] $low [expr {$sign * ($sea - 0.1)}] $high
    }
    set x_out [expr {$sign * $edge}]
    set x_in [expr {$sign * ($inner - 0.6 + 1.2)}]
    rect m5 [expr {min($x_out, $sign * ($inner - 0.6))}] -$top [expr {max($x_out, $sign * ($inner - 0.6))}] $top
    foreach y [list $pitch_y 0 -$pitch_y] {
        set y0 [expr {$y - $strip / 2.0}]
        set y1 [expr {$y + $strip / 2.0}]
        set xa [expr {$sign * ($edge - 0.5)}]
        set xb [expr {$sign * ($inner + 1.5)}]
        stack {via5 via6} [expr {min($xa, $xb)}] [expr {$y0 + 0.45}] [expr {max($xa, $xb)}] [expr {$y1 - 0.45}]
    }
}

# M1: 22 fingers of 10 um, gate ring contacted at both ends of every finger, in a substrate-tie ring
set finger_pitch 0.51
set fingers 22
set half [expr {$fingers * $finger_pitch / 2.0}]
set odd [expr {$half - $finger_pitch}]
place m1 sg13g2::sg13_lv_nmos 0 0 w 10 l 0.13 nf $fingers guard 1 gate_ring 1 conn_gates 1 \
    viasrc 100 viadrn 100 viagate 0 metal_spacing 0.24 set_x_to_guard 3.0 set_y_to_guard 4.0
place c3 sg13g2::cap_cmim 0 17 w $c3_side l $c3_side

# drains up, sources down, on Metal2
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {($k - $fingers / 2) * $finger_pitch}]
    if {$k % 2 == 0} {
        rect m2 [expr {$x - 0.1}] 4.9 [expr {$x + 0.1}] 11.4
    } else {
        rect m2 [expr {$x - 0.1}] -11.4 [expr {$x + 0.1}] -4.9
    }
}
rect m2 [expr {-$half - 0.1}] 10.2 [expr {$half + 0.1}] 11.4
rect m2 [expr {-$odd - 0.1}] -11.4 [expr {$odd + 0.1}] -10.2

# drain up to C3 and across to C2's bottom plates
stack {via2 via3 via4} [expr {0.08 - $half}] 10.3 [expr {$half - 0.08}] 11.3
rect m5 [expr {-$half - 0.12}] 10.2 [expr {$inner - 0.5}] 12.2

# source to the tie ring
rect m1 [expr {-$odd - 0.1}] -9.8 [expr {$odd + 0.1}] -9.0
rect via1 [expr {-$odd - 0.1}] -9.8 [expr {$odd + 0.1}] -9.0

# gate ring out at both sides, the two sides joined below the source, and across to C1's bottom plates
set ring_in [expr {$half + 0.42}]
set ring_out [expr {$half + 2.52}]
rect m1 -$ring_out -5.3 -$ring_in 5.3
rect m1 $ring_in -5.3 $ring_out 5.3
stack {via1 via2 via3 via4} [expr {0.1 - $ring_out}] -5.0 [expr {-$ring_in - 0.4}] 5.0
stack {via1 via2 via3 via4} [expr {$ring_in + 0.4}] -5.0 [expr {$ring_out - 0.1}] 5.0
rect m5 -$ring_out -14 [expr {-$ring_in - 0.4}] 5.0
rect m5 [expr {$ring_in + 0.4}] -14 $ring_out 5.0
rect m5 -$ring_out -14 $ring_out -12.5
rect m5 [expr {0.5 - $inner}] -14 [expr {-$ring_in - 0.4}] 5.0

# C3's bottom plate on the drain, its top plate reached from a tongue of C1's bottom plate
rect m5 [expr {0.5 - $inner}] 5.0 -7 22.5
set island [list -13.4 13.1 -4.3 20.9]

# vss plate over the centre, cleared round C3's top plate, and down to the source
rect m6 -$sea -$top $sea $top
lassign $island ix0 iy0 ix1 iy1
clear m6 [expr {$ix0 - $gap}] [expr {12.7 - $gap}] [expr {4.3 + $gap}] $top
rect m6 {*}$island
stack via5 -12.9 13.6 -10.3 20.4
stack {via2 via3 via4 via5} -3.5 -11.3 3.5 -10.3

# vss up to TopMetal2 on both sides of C3's top plate
set vss_top [expr {$top - 0.6}]
stack via6 -10.5 [expr {0.6 - $top}] 10.5 [expr {12.7 - $gap - 0.6}]
stack via6 [expr {4.3 + $gap + 0.6}] [expr {$iy0 - $gap}] 10.5 $vss_top

# ports on TopMetal2: the tank lines over C1 and C2, each split by a 3 um slot to stay under the 30 um
# width that would need slits, and vss on the axis 5 um from both
foreach sign {-1 1} name {tank_g tank_d} {
    set outer [expr {$sign * $edge}]
    set middle [expr {$sign * 38.0}]
    set near [expr {$sign * 16.0}]
    pin $name m7 [expr {min($outer, $near)}] -$top [expr {max($outer, $near)}] $top
    clear m7 [expr {$middle - 1.5}] [expr {3.0 - $top}] [expr {$middle + 1.5}] [expr {$top - 3.0}]
}
pin vss m7 -11 -$top 11 $top

writeall force
gds write pierce_core
quit -noprompt
