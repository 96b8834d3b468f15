# Oscillator core layout
drc off
cellname create osc_core
load osc_core
units microns

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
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

# tank lines over the bank's edges, joined to the core's tank plates
foreach sign {-1 1} {
    set outer [expr {$sign * $edge}]
    set inner [expr {$sign * ($edge - 8.0)}]
    rect m7 [expr {min($outer, $inner)}] $by0 [expr {max($outer, $inner)}] $cy0
}

# vss spine on the axis through every leaf
rect m7 -11 $by0 11 $cy1

# coil terminals at the top edge, straight above C1 and C2
set top [expr {$cy1 + $terminal}]
pin tank_g m7 -$edge [expr {$cy1 - 1.0}] [expr {29.0 - $edge}] $top
pin tank_d m7 [expr {$edge - 29.0}] [expr {$cy1 - 1.0}] $edge $top
pin vss m7 -11 [expr {$cy1 - 4.0}] 11 [expr {$cy1 - 1.0}]

writeall force osc_core
gds write osc_core
quit -noprompt
