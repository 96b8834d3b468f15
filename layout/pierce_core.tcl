# Pierce core layout
drc off
cellname create pierce_core
load pierce_core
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

# place a generated device centred at x y, give its cell a fixed name, and return its bounding box
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell $device $name {*}$args
    cellname rename [instance list celldef $name] pierce_core_$name
    select cell $name
    set bbox [box values]
    move e [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]um
    move n [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]um
    set bbox [box values]
    select clear
    return $bbox
}

# M1: 16 fingers of 10 um, gate ring contacted at both ends of every finger, in a substrate-tie ring
set pitch 0.51
set fingers 16
place m1 sg13g2::sg13_lv_nmos 0 0 w 10 l 0.13 nf $fingers guard 1 gate_ring 1 conn_gates 1 \
    viasrc 100 viadrn 100 viagate 0 metal_spacing 0.24 set_x_to_guard 3.0 set_y_to_guard 4.0

# C1 and C2 as 2 x 2 arrays with vss on the top plates, C3 above M1
set c1 [place c1 sg13g2::cap_cmim -32 0 w 18.5 l 18.5 nx 2 ny 2]
set c2 [place c2 sg13g2::cap_cmim 32 0 w 18 l 18 nx 2 ny 2]
set c3 [place c3 sg13g2::cap_cmim 0 17 w 9 l 9]
lassign $c1 c1x0 c1y0 c1x1 c1y1
lassign $c2 c2x0 c2y0 c2x1 c2y1
set edge 60

# drains up, sources down, on Metal2
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {($k - $fingers / 2) * $pitch}]
    if {$k % 2 == 0} {
        rect m2 [expr {$x - 0.1}] 4.9 [expr {$x + 0.1}] 11.4
    } else {
        rect m2 [expr {$x - 0.1}] -11.4 [expr {$x + 0.1}] -4.9
    }
}
rect m2 -4.18 10.2 4.18 11.4
rect m2 -3.67 -11.4 3.67 -10.2

# drain up to C3 and across to C2's bottom plates
stack {via2 via3 via4} -4.0 10.3 4.0 11.3
rect m5 -4.2 10.2 [expr {$c2x0 + 1}] 12.2

# source to the tie ring and up to the vss plate
rect m1 -3.67 -9.8 3.67 -9.0
rect via1 -3.67 -9.8 3.67 -9.0
stack {via2 via3 via4 via5} -3.5 -11.3 3.5 -10.3
rect m6 [expr {$c1x1 - 1}] [expr {max($c1y0, $c2y0)}] [expr {$c2x0 + 1}] -10.2

# gate ring out at both sides, the two sides joined below the source
rect m1 -6.6 -5.3 -4.5 5.3
rect m1 4.5 -5.3 6.6 5.3
stack {via1 via2 via3 via4} -6.5 -5.0 -4.9 5.0
stack {via1 via2 via3 via4} 4.9 -5.0 6.5 5.0
rect m5 -6.6 -14 -4.9 5.0
rect m5 4.9 -14 6.6 5.0
rect m5 -6.6 -14 6.6 -12.5

# tank_g: one plane under the C1 array, a tongue to the gate and one up to C3's top plate
rect m5 -$edge $c1y0 $c1x1 $c1y1
rect m5 $c1x1 -14 -4.9 5.0
rect m5 $c1x1 5.0 -7 22.5
rect m6 -10 12.5 5.1 22.1
stack via5 -9.6 13.0 -7.4 21.6

# tank_d: one plane under the C2 array
rect m5 $c2x0 $c2y0 $edge $c2y1

# vss on the top plates of C1 and C2
rect m6 [expr {$c1x0 + 0.3}] $c1y0 $c1x1 $c1y1
rect m6 $c2x0 $c2y0 [expr {$c2x1 - 0.3}] $c2y1

# ports on TopMetal2, the tank lines at the cell's edges
stack {via5 via6} [expr {0.5 - $edge}] [expr {$c1y0 + 0.5}] [expr {3.5 - $edge}] [expr {$c1y1 - 0.5}]
stack {via5 via6} [expr {$edge - 3.5}] [expr {$c2y0 + 0.5}] [expr {$edge - 0.5}] [expr {$c2y1 - 0.5}]
stack via6 -11 -19.5 11 -11
pin tank_g m7 [expr {0.1 - $edge}] [expr {$c1y0 + 0.1}] [expr {3.9 - $edge}] [expr {$c1y1 - 0.1}]
pin tank_d m7 [expr {$edge - 3.9}] [expr {$c2y0 + 0.1}] [expr {$edge - 0.1}] [expr {$c2y1 - 0.1}]
pin vss m7 -11 -19.5 11 -11

save pierce_core
gds write pierce_core
quit -noprompt
