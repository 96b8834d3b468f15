# Bias DAC layout
drc off
cellname create bias_dac
load bias_dac
units microns

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
proc stack {layers x0 y0 x1 y1} {
    global metals
    foreach layer $layers {
        rect $layer $x0 $y0 $x1 $y1
        # a via at a metal corner needs its end-cap enclosure, more than the contact carries
        if {[info exists metals($layer)]} {
            foreach metal $metals($layer) {
                rect $metal [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
            }
        }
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

# place a generated device centred at x y, turned by angle, under a fixed cell name
proc place {name device x y angle args} {
    box values 0 0 0 0
    magic::gencell $device $name {*}$args
    cellname rename [instance list celldef $name] bias_dac_$name
    select cell $name
    if {$angle != 0} {rotate $angle}
    set bbox [box values]
    move e [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]um
    move n [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]um
    set bbox [box values]
    select clear
    return $bbox
}

# wires: a vertical one of width 0.2 and a horizontal one of width w
proc vwire {layer x y0 y1} {
    rect $layer [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
}
proc hwire {layer y x0 x1 {w 0.3}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $w / 2}] [expr {max($x0, $x1)}] [expr {$y + $w / 2}]
}

# one cut of each listed via at x y, 0.3 um square
proc via {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Every drop onto a net's horizontal track is noted, and the track is drawn over its drops afterwards.
proc drop {net x {band above}} {
    global drops
    lappend drops($band,$net) $x
}
proc tracks {layer ys {band above}} {
    global drops
    foreach {net y} $ys {
        if {![info exists drops($band,$net)]} continue
        set xs [lsort -real $drops($band,$net)]
        hwire $layer $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    }
}

# Metal4 columns carry each net between the bands, at these x
array set column {
    iref -55.5 g3 -30.5 g2 -29.5 g1 -28.5 g0 -27.5 vg -20.5 bias_en -15.8 vcas -12.5 vss -8.5
    xr -0.88 vcb 0.88 vr 13.5 vgf 20.5 vdd 24.0 gcd 26.3 gco 42.3
}
proc land {net y} {
    global column landings
    via via3 $column($net) $y
    lappend landings($net) $y
}

# source row

# Every finger is one 3 um by 0.5 um unit. The reference and its drain partner sit at the centre,
# the bits are spread evenly over each half and mirrored, and a shorted dummy ends each side.
proc spread {counts} {
    set total 0
    foreach {bit n} $counts {incr total $n; set used($bit) 0}
    set order {}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        foreach {bit n} $counts {
            set lag [expr {$n * $k / double($total) - $used($bit)}]
            if {$best eq "" || $lag > $bestlag} {set best $bit; set bestlag $lag}
        }
        incr used($best)
        lappend order $best
    }
    return $order
}
set left [spread {3 28 2 14 1 7 0 4 b 1}]
set right [lreverse $left]
set right [lreplace $right [lsearch $right 0] [lsearch $right 0] x]
set fingers [concat e $left d r p p $right e]
puts "bias_dac: [llength $fingers] fingers in the source row"

set yrow 47.0
set pitch 0.88
place row sg13g2::sg13_lv_pmos 0 $yrow 0 w 3 l 0.5 nf [llength $fingers] guard 1 conn_gates 0 \
    topc 0 botc 1 viasrc 100 viadrn 100 viagate 100 set_y_to_guard 0.8
# The generator puts diffusion j and gate k of the centred row at these x.
proc diffusion {j} {global pitch; expr {-50.16 + $pitch * $j}}
proc gate {k} {global pitch; expr {-49.72 + $pitch * $k}}

# gate nets of the row, each on its own bus below
array set gatenet {3 g3 2 g2 1 g1 0 g0 b vgf p vgf r vg e vdd d vdd x vdd}
set buses {}
foreach net {g3 g2 g1 g0 vgf vg} offset {3.3 3.9 4.5 5.1 5.7 6.3} {
    lappend buses $net [expr {$yrow - $offset}]
}
array set busy $buses
set k 0
foreach finger $fingers {
    set x [gate $k]
    set net $gatenet($finger)
    if {$net eq "vdd"} {
        # dummies are tied off to the n-well ring below their gate contact
        rect m1 [expr {$x - 0.215}] [expr {$yrow - 2.6}] [expr {$x + 0.215}] [expr {$yrow - 1.6}]
        vwire m2 $x [expr {$yrow - 1.6}] [expr {$yrow - 2.2}]
    } else {
        vwire m2 $x [expr {$yrow - 1.6}] $busy($net)
        via via2 $x $busy($net)
        drop $net $x row
    }
    incr k
}
foreach {net y} $buses {
    drop $net $column($net) row
    land $net $y
}
tracks m3 $buses row

# sources to the ring and the vdd bus, drains to the x bus; xr and vcb leave on Metal4
set yvdd [expr {$yrow + 3.3}]
set yx [expr {$yrow + 4.6}]
for {set j 0} {$j <= [llength $fingers]} {incr j} {
    set x [diffusion $j]
    if {$j % 2 == 1 || $j == 0 || $j == [llength $fingers]} {
        rect m1 [expr {$x - 0.15}] [expr {$yrow + 1.4}] [expr {$x + 0.15}] [expr {$yrow + 2.6}]
        vwire m2 $x [expr {$yrow + 1.5}] $yvdd
        via via2 $x $yvdd
    } elseif {$j == 56 || $j == 58} {
        via via2 $x $yrow
        rect m3 [expr {$x - 0.15}] [expr {$yrow - 0.3}] [expr {$x + 0.15}] [expr {$yrow + 0.3}]
        land [expr {$j == 56 ? "xr" : "vcb"}] $yrow
    } else {
        vwire m2 $x [expr {$yrow + 1.5}] [expr {$yx - 0.4}]
        via via2 $x [expr {$yx - 0.4}]
    }
}
hwire m3 $yvdd -50.4 50.4 0.8
hwire m3 $yx -49.5 49.5 1.2

# switches and bias devices, gates down and sources and drains up

# tracks above the devices, tracks below them, and the port bars at the edge
set above {}
foreach net {vss vdd vgf g0 g1 g2 g3 vg vcas vcb xr vr gco gcd} {
    lappend above $net [expr {12.7 + 0.6 * [llength $above] / 2}]
}
array set ya $above
set below {gco 1.8 vcas 2.4 vr 3.0 vcb 3.6}
array set yb $below
set yport 0.6

# a stub from a pin to its net: up to the tracks above, down to those below or to a port bar
proc tap {net x y} {
    global ya
    vwire m2 $x $y $ya($net)
    via via2 $x $ya($net)
    drop $net $x
}
proc tapdown {net x y} {
    global yb yport bars
    if {[info exists yb($net)]} {
        vwire m2 $x $y $yb($net)
        via via2 $x $yb($net)
        drop $net $x below
    } else {
        vwire m2 $x $y $yport
        via via2 $x $yport
        lappend bars($net) $x
    }
}

# kind, width, length, x, then the nets of source, drain, gate and bulk
set small {
    Mu3 p 1 0.13 -43.2 vdd g3 dac3 vdd
    Ms3 n 1 0.13 -39.6 g3 vgf dac3 vss
    Mu2 p 1 0.13 -36.0 vdd g2 dac2 vdd
    Ms2 n 1 0.13 -32.4 g2 vgf dac2 vss
    Mu1 p 1 0.13 -28.8 vdd g1 dac1 vdd
    Ms1 n 1 0.13 -25.2 g1 vgf dac1 vss
    Mu0 p 1 0.13 -21.6 vdd g0 dac0 vdd
    Ms0 n 1 0.13 -18.0 g0 vgf dac0 vss
    Mpg p 1 0.13 -14.4 vdd vg bias_en vdd
    Mpc p 1 0.13 -10.8 vdd vcas bias_en vdd
    Mrc p 1.1 0.13 -7.2 xr vg vcas vdd
    Mcb p 1 0.2 -3.6 vcb vcas vcas vdd
    Mnr n 4 0.13 3.6 vss vr vr vss
    Mns n 4 0.13 7.2 vss vcas vr vss
    Mho p 1 0.13 10.8 vdd gco osc_en vdd
    Mhd p 1 0.13 14.4 vdd gcd gco vdd
    Mgd n 2 0.13 18.0 gcd vcas gco vss
}
set ybase 4.0
set ygate [expr {$ybase + 1.41}]
foreach {name kind w l x source drain control bulk} $small {
    set height [expr {$w + 3.07}]
    set yc [expr {$ybase + $height / 2}]
    place $name sg13g2::sg13_lv_${kind}mos $x $yc 0 w $w l $l nf 1 guard 1 topc 0 botc 1 \
        viasrc 100 viadrn 100 viagate 100 set_y_to_guard 0.8
    set d [expr {$l / 2 + 0.19}]
    tap $source [expr {$x - $d}] $yc
    tap $drain [expr {$x + $d}] $yc
    tapdown $control $x $ygate
    # the bulk ring is tied at its top left corner
    set ring [expr {$yc + $height / 2 - 0.46}]
    via via1 [expr {$x - 0.9}] $ring
    tap $bulk [expr {$x - 0.9}] $ring
}

# tall devices beside the resistor stack
set yc [expr {$ybase + 8.035}]
place Mnc sg13g2::sg13_lv_nmos -53.0 $yc 0 w 13 l 1 nf 2 guard 1 topc 0 botc 1 \
    conn_gates 1 viasrc 100 viadrn 100 viagate 0 set_y_to_guard 0.8
# the gate bar is reached below itself, since a via on it would crowd the drain strips
rect m1 -53.15 4.75 -52.85 5.4
via via1 -53.0 4.9
tapdown vcb -53.0 4.9
via via2 -53.0 $ya(vg)
drop vg -53.0
foreach x {-54.38 -51.62} {via via2 $x 12.0}
hwire m3 12.0 -55.65 -51.47
via via1 -52.31 [expr {$yc + 7.575}]
tap vss -52.31 [expr {$yc + 7.575}]
foreach {name w x source drain} {Mgo 20 49.0 gco vcas Mbyp 16 53.5 vgf vg} {
    set yc [expr {$ybase + ($w + 3.07) / 2}]
    place $name sg13g2::sg13_lv_nmos $x $yc 0 w $w l 0.13 nf 1 guard 1 topc 0 botc 1 \
        viasrc 100 viadrn 100 viagate 100 set_y_to_guard 0.8
    foreach net [list $source $drain] side {-0.255 0.255} {
        via via2 [expr {$x + $side}] $ya($net)
        drop $net [expr {$x + $side}]
    }
    set ring [expr {$yc + ($w + 3.07) / 2 - 0.46}]
    via via1 [expr {$x - 0.9}] $ring
    tap vss [expr {$x - 0.9}] $ring
}
tapdown osc_en 49.0 $ygate
tapdown gco 53.5 $ygate

# resistor stack

# Rbn and Rf run as serpentines of 90 um segments, joined on Metal2 at alternate ends; Rs sits on top.
set yres 21.5
set rows {}
for {set k 1} {$k <= 10} {incr k} {lappend rows Rbn$k}
for {set k 1} {$k <= 5} {incr k} {lappend rows Rf$k}
set head 45.24
set r 0
foreach name $rows {
    set y [expr {$yres + 1.2 * $r}]
    place $name sg13g2::rppd 0 $y 90 w 0.5 l 90 bar 0 guard 0
    set first [expr {$name eq "Rbn1" || $name eq "Rf1"}]
    if {!$first} {
        set side [expr {$r % 2 == 1 ? $head : -$head}]
        vwire m2 $side [expr {$y - 1.2}] $y
    }
    incr r
}
set yrs [expr {$yres + 1.2 * 15}]
place Rs sg13g2::rppd 7.0 $yrs 90 w 0.5 l 11 bar 0 guard 0

# ends of the chains, each brought to its net on Metal3
proc chainend {net x y xto} {
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
    via via2 $x $y
    hwire m3 $y $x $xto
}
chainend bias_en -$head $yres $column(bias_en)
land bias_en $yres
chainend vcb -$head [expr {$yres + 1.2 * 9}] $column(vcb)
land vcb [expr {$yres + 1.2 * 9}]
chainend vg -$head [expr {$yres + 1.2 * 10}] $column(vg)
land vg [expr {$yres + 1.2 * 10}]
chainend vgf $head [expr {$yres + 1.2 * 14}] $column(vgf)
land vgf [expr {$yres + 1.2 * 14}]
chainend vcb 1.26 $yrs $column(vcb)
land vcb $yrs
chainend vr 12.74 $yrs $column(vr)
land vr $yrs

# tracks and port bars of the lower band, each reaching its column
foreach {net y} $above {
    if {[info exists column($net)]} {drop $net $column($net); land $net $y}
}
tracks m3 $above
foreach {net y} $below {
    drop $net $column($net) below
    land $net $y
}
tracks m3 $below below
land iref 12.0
lappend bars(iref) $column(iref)
lappend bars(bias_en) $column(bias_en)
land iref $yport
land bias_en $yport

# capacitors, vdd on the top plates

set cv [place Cv sg13g2::cap_cmim -31.0 31.0 0 w 27 l 27 nx 2 ny 2]
set cf [place Cf sg13g2::cap_cmim 28.8 33.2 0 w 29.2 l 29.2 nx 2 ny 2]
rect m5 {*}$cv
rect m5 {*}$cf
rect m6 -59.5 2.5 59.5 [lindex $cf 3]
via via4 $column(vcas) 30.0
lappend landings(vcas) 30.0
via via4 $column(vgf) 30.0
lappend landings(vgf) 30.0

# vdd in from the bottom port and out to the row's vdd bus above the capacitors
stack {via4 via5} 22.5 0.6 25.5 1.9
lappend landings(vdd) 1.25
rect m6 8.0 [lindex $cf 3] 20.0 66.6
stack {via4 via5} 8.5 64.9 19.5 66.1
foreach x {10.0 18.0} {
    vwire m4 $x 65.5 $yvdd
    via via3 $x $yvdd
}

# steering pair and dummy

set ycas 68.5
set ydrain 84.5
foreach {name x net} {Mcd 30.0 gcd Mco 46.0 gco} {
    place $name sg13g2::sg13_lv_pmos $x $ycas 0 w 20 l 0.13 nf 8 guard 1 gate_ring 1 conn_gates 1 \
        viasrc 100 viadrn 100 viagate 0 metal_spacing 0.24 set_x_to_guard 3.0 set_y_to_guard 4.0
    for {set k 0} {$k <= 8} {incr k} {
        set xs [expr {$x + ($k - 4) * 0.51}]
        if {$k % 2 == 0} {
            vwire m2 $xs [expr {$ycas - 9.9}] [expr {$yx + 0.4}]
            via via2 $xs [expr {$yx + 0.4}]
        } else {
            vwire m2 $xs [expr {$ycas + 9.9}] $ydrain
            via via2 $xs $ydrain
        }
    }
    # gate ring out at its left side, up to the net's column
    rect m1 [expr {$x - 4.8}] [expr {$ycas - 5.0}] [expr {$x - 2.43}] [expr {$ycas + 5.0}]
    stack {via1 via2 via3} [expr {$x - 4.5}] [expr {$ycas - 4.0}] [expr {$x - 2.9}] [expr {$ycas + 4.0}]
    lappend landings($net) $ycas
}
# n-well rings to the row's vdd bus, clear of the row's own stubs
foreach x {24.64 33.44 42.24 50.16} {
    via via1 $x [expr {$ycas - 14.37}]
    vwire m2 $x [expr {$ycas - 14.37}] $yvdd
    via via2 $x $yvdd
}

# dummy NMOS turned on its side; sources to the vss column, drains and gate to dd
set xdd -31.0
set ydd 72.0
place Mdd sg13g2::sg13_lv_nmos $xdd $ydd 90 w 40 l 0.13 nf 4 guard 1 gate_ring 1 conn_gates 1 \
    viasrc 100 viadrn 100 viagate 0 metal_spacing 0.24 set_x_to_guard 3.0 set_y_to_guard 4.0
foreach k {0 2 4} {
    hwire m2 [expr {$ydd + ($k - 2) * 0.51}] [expr {$xdd + 19.9}] [expr {$column(vss) + 0.1}] 0.2
}
vwire m2 $column(vss) [expr {$ydd - 1.12}] [expr {$ydd + 1.12}]
via via2 $column(vss) $ydd
rect m3 [expr {$column(vss) - 0.15}] [expr {$ydd - 0.3}] [expr {$column(vss) + 0.15}] [expr {$ydd + 0.3}]
land vss $ydd
hwire m2 $ydd $column(vss) [expr {$xdd + 24.6}] 0.2
via via1 [expr {$xdd + 24.37}] $ydd
# a substrate tie beyond the dummy's source end, on the ring's Metal1
rect psubdiff [expr {$xdd + 25.0}] [expr {$ydd - 1.2}] [expr {$xdd + 26.2}] [expr {$ydd + 1.2}]
rect psubdiffcont [expr {$xdd + 25.07}] [expr {$ydd - 1.13}] [expr {$xdd + 26.13}] [expr {$ydd + 1.13}]
rect m1 [expr {$xdd + 23.9}] [expr {$ydd - 1.2}] [expr {$xdd + 26.2}] [expr {$ydd + 1.2}]
set xleft [expr {$xdd - 21.3}]
foreach k {1 3} {
    set y [expr {$ydd + ($k - 2) * 0.51}]
    hwire m2 $y [expr {$xdd - 19.9}] [expr {$xleft - 0.1}] 0.2
    via via1 [expr {$xdd - 20.6}] $y
}
rect m1 [expr {$xdd - 20.75}] [expr {$ydd - 0.8}] [expr {$xdd - 20.14}] [expr {$ydd + 0.8}]
vwire m2 $xleft [expr {$ydd - 0.61}] [expr {$ydd + 0.61}]
via via2 $xleft $ydd
rect m3 [expr {$xleft - 0.15}] [expr {$ydd - 0.15}] [expr {$xleft + 0.15}] [expr {$ydrain + 1.15}]
hwire m3 [expr {$ydrain + 1.0}] [expr {$xleft - 0.15}] 32.15
hwire m3 $ydrain 27.5 32.5
rect m3 31.85 [expr {$ydrain - 0.15}] 32.15 [expr {$ydrain + 1.15}]

# pads

set top 92.0
hwire m3 $ydrain 43.5 58.0 1.8
stack {via3 via4 via5 via6} 51.5 [expr {$ydrain - 0.5}] 57.5 [expr {$top - 1.0}]
pin out m7 50.1 [expr {$top - 6.0}] 59.9 $top
stack {via4 via5 via6} -10.5 [expr {$top - 5.0}] -6.5 [expr {$top - 1.0}]
lappend landings(vss) [expr {$top - 3.0}]
pin vss m7 -11.0 [expr {$top - 6.0}] 11.0 $top

# columns and ports

foreach net [array names landings] {
    set ys [lsort -real $landings($net)]
    vwire m4 $column($net) [lindex $ys 0] [lindex $ys end]
}
foreach {net name} {dac3 dac[3] dac2 dac[2] dac1 dac[1] dac0 dac[0] bias_en bias_en osc_en osc_en iref iref} {
    set xs [lsort -real $bars($net)]
    pin $name m3 [expr {[lindex $xs 0] - 0.6}] 0.0 [expr {[lindex $xs end] + 0.6}] 1.2
}
pin vdd m6 -30.0 0.0 30.0 2.5

writeall force
gds write bias_dac
quit -noprompt
