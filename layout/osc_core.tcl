# Oscillator core layout
drc off
cellname create osc_core
load osc_core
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
    box values [expr {$x0 + 0.1}]um [expr {$y0 + 0.1}]um [expr {$x0 + 0.9}]um [expr {$y0 + 0.9}]um
    label $name c $layer
    port make
}

# place a drawn leaf with its origin at x y, and return its bounding box
proc use {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

set edge 60.0
set space 5.0
set terminal 15.0

# leaves stacked on the axis: bank at the origin, the core above it nearest the coil terminals
set bank [use cap_bank xbank 0 0]
lassign $bank bx0 by0 bx1 by1
set core_half 24.71
set core_y [expr {$by1 + $space + $core_half}]
set core [use pierce_core xcore 0 $core_y]
lassign $core cx0 cy0 cx1 cy1

# DAC below the bank
set dac_height 92.0
set dac [use bias_dac xdac 0 [expr {$by0 - $space - $dac_height}]]
lassign $dac dx0 dy0 dx1 dy1
set bottom [expr {$dy0 - 6.0}]

# tank lines over the bank's edges, joined to the core's tank plates
foreach sign {-1 1} {
    set outer [expr {$sign * $edge}]
    set inner [expr {$sign * ($edge - 8.0)}]
    rect m7 [expr {min($outer, $inner)}] $by0 [expr {max($outer, $inner)}] $cy0
}

# DAC output up to the tank_d line, and the vss spine on the axis through every leaf
rect m7 [expr {$edge - 8.0}] [expr {$dy1 - 6.0}] [expr {$edge - 0.1}] $by0
rect m7 -11 [expr {$dy1 - 6.0}] 11 $cy1

# bank pins down through the gap and along the left edge to the bottom
# Each pin takes its own Metal2 track in the gap and its own Metal3 column outside the cell's left edge, so nothing crosses.
set track_pitch 1.0
set bank_pins [list bank\[0\] -54.25 bank\[1\] -50.85 bank\[2\] -47.45 bank_vdd -43.5]
set k 0
foreach {name x} $bank_pins {
    set track [expr {$by0 - 1.0 - $k * $track_pitch}]
    set column [expr {-$edge - 1.5 - $k}]
    rect m3 [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$by0 + 0.5}]
    rect via2 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
    rect m2 [expr {$column - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
    rect via2 [expr {$column - 0.2}] [expr {$track - 0.2}] [expr {$column + 0.2}] [expr {$track + 0.2}]
    if {$name eq "bank_vdd"} {
        rect m3 [expr {$column - 0.25}] [expr {$bottom + 2.0}] [expr {$column + 0.25}] [expr {$track + 0.25}]
        rect m3 [expr {$column - 2.0}] [expr {$bottom + 2.0}] [expr {$column + 0.25}] [expr {$bottom + 4.5}]
        stack {via3 via4 via5} [expr {$column - 1.9}] [expr {$bottom + 2.5}] [expr {$column + 0.1}] [expr {$bottom + 4.0}]
    } else {
        pin $name m3 [expr {$column - 0.25}] $bottom [expr {$column + 0.25}] [expr {$track + 0.25}]
    }
    incr k
}

# vdd bar below the DAC, joined to the DAC's own and to the bank's column
rect m6 [expr {-$edge - 7.0}] [expr {$bottom + 1.5}] 30.0 [expr {$bottom + 4.5}]
rect m6 -30.0 [expr {$bottom + 1.5}] 30.0 [expr {$dy0 + 2.5}]
pin vdd m6 -30.0 [expr {$bottom + 1.5}] 30.0 [expr {$bottom + 4.5}]

# DAC pins down to the bottom edge
foreach {name x} [list iref -55.5 dac\[3\] -41.4 dac\[2\] -34.2 dac\[1\] -27.0 dac\[0\] -19.8 bias_en -13.3 osc_en 29.9] {
    pin $name m3 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$dy0 + 0.6}]
}

# coil terminals at the top edge, straight above C1 and C2
set top [expr {$cy1 + $terminal}]
pin tank_g m7 -$edge [expr {$cy1 - 1.0}] [expr {29.0 - $edge}] $top
pin tank_d m7 [expr {$edge - 29.0}] [expr {$cy1 - 1.0}] $edge $top
pin vss m7 -11 [expr {$cy1 - 4.0}] 11 [expr {$cy1 - 1.0}]

writeall force osc_core
gds write osc_core
quit -noprompt
