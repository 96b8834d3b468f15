# Bias DAC layout
drc off
cellname create bias_dac
load bias_dac
units microns

# units of the always-on base, as Mb[base:1] in the schematic
set base 27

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

# MOS devices

# Every MOS is drawn with its gate contact below, a tie ring, and the ring 0.8 um from the channel.
# The generator then puts its parts at fixed offsets from the centre, which these procedures give.
proc mos {name kind w l nf x y args} {
    global dev
    place $name sg13g2::sg13_lv_${kind}mos $x $y 0 w $w l $l nf $nf guard 1 topc 0 botc 1 \
        viasrc 100 viadrn 100 set_y_to_guard 0.8 {*}$args
    set pitch [expr {$l + 0.38}]
    array set dev [list $name,x $x $name,y $y $name,w $w $name,nf $nf $name,pitch $pitch \
        $name,half [expr {$nf * $pitch / 2.0 + 0.97}] $name,height [expr {$w + 3.07}]]
}
# a device standing on the line y0
proc mos_on {name kind w l nf x y0 args} {
    mos $name $kind $w $l $nf $x [expr {$y0 + ($w + 3.07) / 2.0}] {*}$args
}
proc sd_x {name j} {
    global dev
    expr {$dev($name,x) + ($j - $dev($name,nf) / 2.0) * $dev($name,pitch)}
}
proc gate_x {name k} {
    global dev
    expr {[sd_x $name $k] + $dev($name,pitch) / 2.0}
}
proc sd_top {name} {
    global dev
    expr {$dev($name,y) + $dev($name,w) / 2.0 + 0.065}
}
proc gate_y {name} {
    global dev
    expr {$dev($name,y) - $dev($name,w) / 2.0 - 0.125}
}
proc ring_top {name} {
    global dev
    expr {$dev($name,y) + $dev($name,height) / 2.0 - 0.46}
}

# tie a source to the device's own ring
proc tie {name j} {
    global dev
    set x [sd_x $name $j]
    rect m1 [expr {$x - 0.15}] [expr {[sd_top $name] - 0.1}] [expr {$x + 0.15}] [expr {[ring_top $name] + 0.08}]
}

# a contact on the gate bar of a device whose gates are joined, at gate k
proc gate_contact {name k} {
    set x [gate_x $name $k]
    set y [gate_y $name]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
    return $x
}

# join drain j to the gate bar beside it, for a diode
proc diode {name j} {
    global dev
    set x [sd_x $name $j]
    set k [expr {$j == $dev($name,nf) ? $j - 1 : $j}]
    set side [expr {$j == $dev($name,nf) ? -1 : 1}]
    set xv [expr {$x + $side * min(0.45, $dev($name,pitch) / 2.0)}]
    set y [gate_y $name]
    rect m1 [expr {$xv - 0.15}] [expr {$y - 0.15}] [expr {$xv + 0.15}] [expr {$y + 0.15}]
    via via1 $xv $y
    rect m2 [expr {min($x - 0.1, $xv - 0.15)}] [expr {$y - 0.15}] [expr {max($x + 0.1, $xv + 0.15)}] [expr {$y + 0.15}]
    vwire m2 $x [expr {$y - 0.15}] $dev($name,y)
}

# Routing

# A stub on Metal2 runs from a device to its net's Metal3 track in a band; the tracks are assigned once
# every stub is known, packing nets whose stubs do not overlap onto one track. Metal4 columns carry a net
# between bands.
proc stub {bandname net x y} {
    global stubs
    lappend stubs($bandname) [list $net $x $y]
}
proc up {name j net bandname} {
    global dev
    stub $bandname $net [sd_x $name $j] $dev($name,y)
}
proc ring_tap {name net bandname {x ""}} {
    global dev
    if {$x eq ""} {set x [expr {$dev($name,x) - $dev($name,half) + 0.46}]}
    via via1 $x [ring_top $name]
    stub $bandname $net $x [ring_top $name]
}
proc gate_down {name k net bandname} {
    stub $bandname $net [gate_contact $name $k] [gate_y $name]
}

# give each net of a band one track, from y0 by step (negative to go down), and draw tracks and stubs
proc route {bandname y0 step} {
    global stubs track column landings
    foreach item $stubs($bandname) {
        lassign $item net x y
        lappend xs($net) $x
    }
    foreach net [array names xs] {
        if {[info exists column($net)] && [lsearch -exact $track(columns,$bandname) $net] >= 0} {
            lappend xs($net) $column($net)
        }
    }
    set spans {}
    foreach net [array names xs] {
        set sorted [lsort -real $xs($net)]
        lappend spans [list $net [expr {[lindex $sorted 0] - 0.15}] [expr {[lindex $sorted end] + 0.15}]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.3 > $left} {incr k}
        if {$k == [llength $ends]} {lappend ends $right} else {lset ends $k $right}
        set y [expr {$y0 + $k * $step}]
        set track($bandname,$net) $y
        hwire m3 $y $left $right
    }
    foreach item $stubs($bandname) {
        lassign $item net x y
        set yt $track($bandname,$net)
        vwire m2 $x $y $yt
        via via2 $x $yt
    }
    foreach net [array names xs] {
        if {[info exists column($net)] && [lsearch -exact $track(columns,$bandname) $net] >= 0} {
            via via3 $column($net) $track($bandname,$net)
            lappend landings($net) $track($bandname,$net)
        }
    }
    return [expr {$y0 + ([llength $ends] - 1) * $step}]
}

# Metal4 columns, each landing on the tracks of the bands it joins; xr's stands on the reference's drain
array set column {
    iref -55.5 vbr -53.0 g3 -41.4 g2 -34.2 g1 -27.0 g0 -19.8 vcas -4.0 gb -1.8
    vss -8.5 bias_off -6.0 vg -13.0 x 1.4 vdd 24.0 vgf 20.5 gcd 26.3 gco 42.3
}
proc joins {bandname nets} {
    global track
    set track(columns,$bandname) $nets
}
proc land {net y} {
    global column landings
    via via3 $column($net) $y
    lappend landings($net) $y
}

# source row

# Every finger is one 3 um by 0.5 um unit. The reference sits at the centre with its drain partner, the bits
# and the base are spread evenly over each half and mirrored, and a shorted dummy ends each side.
proc spread {counts} {
    set total 0
    foreach {bit n} $counts {incr total $n; set used($bit) 0}
    set order {}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        foreach {bit n} $counts {
            if {$n == 0} continue
            set lag [expr {$n * $k / double($total) - $used($bit)}]
            if {$best eq "" || $lag > $bestlag} {set best $bit; set bestlag $lag}
        }
        incr used($best)
        lappend order $best
    }
    return $order
}
foreach {bit n} [list 3 24 2 12 1 6 0 3 b $base] {
    set share($bit) [expr {($n + 1) / 2}]
    set units($bit) $n
}
# the left half must be even, so that the reference starts on a source
set count 0
foreach bit {3 2 1 0 b} {incr count $share($bit)}
if {$count % 2} {incr share(b) -1}
set left {}
set right {}
foreach bit {3 2 1 0 b} {
    lappend left $bit $share($bit)
    lappend right $bit [expr {$units($bit) - $share($bit)}]
}
set right_count 0
foreach {bit n} $right {incr right_count $n}
set left [spread $left]
set right [lreverse [spread $right]]
set fingers [concat e $left r d $right e]
puts "bias_dac: [llength $fingers] fingers in the source row"

# nets of the diffusions, walked from the left end: units alternate vdd and a drain, dummies keep vdd,
# and the reference's partner leads into the right half on x or vdd, whichever ends the row on vdd
set nets vdd
foreach finger $fingers {
    set here [lindex $nets end]
    switch $finger {
        e {set next vdd}
        r {set next xr}
        d {set next [expr {$right_count % 2 ? "x" : "vdd"}]}
        default {set next [expr {$here eq "vdd" ? "x" : "vdd"}]}
    }
    lappend nets $next
}
if {[lindex $nets end] ne "vdd"} {error "the row ends on [lindex $nets end], not vdd"}
set yrow 47.0
set pitch 0.88
set nf [llength $fingers]
set column(xr) [expr {([lsearch $nets xr] - $nf / 2.0) * $pitch}]
place row sg13g2::sg13_lv_pmos 0 $yrow 0 w 3 l 0.5 nf $nf guard 1 conn_gates 0 \
    topc 0 botc 1 viasrc 100 viadrn 100 viagate 100 set_y_to_guard 0.8
proc diffusion {j} {global pitch nf; expr {($j - $nf / 2.0) * $pitch}}

# gate nets of the row, each on its own bus below
array set gatenet {3 g3 2 g2 1 g1 0 g0 b gb r vg e vdd d vdd}
set buses {}
foreach net {g3 g2 g1 g0 gb vg} offset {3.3 3.9 4.5 5.1 5.7 6.3} {
    lappend buses $net [expr {$yrow - $offset}]
}
array set busy $buses
set k 0
foreach finger $fingers {
    set x [expr {[diffusion $k] + $pitch / 2}]
    set net $gatenet($finger)
    if {$net eq "vdd"} {
        # dummies are tied off to the n-well ring below their gate contact
        rect m1 [expr {$x - 0.215}] [expr {$yrow - 2.6}] [expr {$x + 0.215}] [expr {$yrow - 1.6}]
        vwire m2 $x [expr {$yrow - 1.6}] [expr {$yrow - 2.2}]
    } else {
        vwire m2 $x [expr {$yrow - 1.6}] $busy($net)
        via via2 $x $busy($net)
        lappend busx($net) $x
    }
    incr k
}
foreach {net y} $buses {
    lappend busx($net) $column($net)
    set xs [lsort -real $busx($net)]
    hwire m3 $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    land $net $y
}

# sources to the ring and the vdd bus, drains to the x bus; the reference's drain leaves on Metal4
set yvdd [expr {$yrow + 3.3}]
set yx [expr {$yrow + 4.6}]
for {set j 0} {$j <= $nf} {incr j} {
    set x [diffusion $j]
    switch [lindex $nets $j] {
        vdd {
            rect m1 [expr {$x - 0.15}] [expr {$yrow + 1.4}] [expr {$x + 0.15}] [expr {$yrow + 2.6}]
            vwire m2 $x [expr {$yrow + 1.5}] $yvdd
            via via2 $x $yvdd
        }
        xr {
            via via2 $x $yrow
            rect m3 [expr {$x - 0.15}] [expr {$yrow - 0.3}] [expr {$x + 0.15}] [expr {$yrow + 0.3}]
            land xr $yrow
        }
        x {
            vwire m2 $x [expr {$yrow + 1.5}] [expr {$yx - 0.4}]
            via via2 $x [expr {$yx - 0.4}]
        }
    }
}
set row_edge [expr {[diffusion $nf] + 0.3}]
hwire m3 $yvdd [expr {-$row_edge}] $row_edge 0.8
hwire m3 $yx [expr {-$row_edge}] [expr {max($row_edge, $column(x) + 0.3)}] 1.2
land x $yx
land vdd $yvdd

# switches and small devices, gates down and sources and drains up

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
    Mip p 1 0.13 -10.8 vdd bias_off bias_en vdd
    Min n 1 0.13 -7.2 vss bias_off bias_en vss
    Mub p 1 0.13 -3.6 vdd gb bias_en vdd
    Msb n 1 0.13 0.0 gb vgf bias_en vss
    Mpd n 1 0.13 3.6 vss iref bias_off vss
    Mcv n 1 0.13 7.2 vss vcas bias_off vss
    Mho p 1 0.13 10.8 vdd gco osc_en vdd
    Mhd p 1 0.26 14.4 vdd gcd gco vdd
    Mgd n 2 0.13 18.0 vcas gcd gco vss
    Mrc p 2 0.13 21.6 xr vg vbr vdd
    Mbd p 0.5 1 25.2 vdd vbr vbr vdd
}
set ybase 4.0
set yport 0.6
foreach {name kind w l x source drain control bulk} $small {
    mos_on $name $kind $w $l 1 $x $ybase viagate 100
    up $name 0 $source mid
    up $name 1 $drain mid
    # the bulk ring is tied at its top left corner
    ring_tap $name $bulk mid
    set xg [gate_x $name 0]
    if {[lsearch {dac0 dac1 dac2 dac3 osc_en} $control] >= 0} {
        vwire m2 $xg [gate_y $name] $yport
        via via2 $xg $yport
        lappend bars($control) $xg
    } else {
        stub low $control $xg [gate_y $name]
    }
}

# tall switches at the right edge
foreach {name w x source drain control} {Mgo 20 49.0 gco vcas osc_en Mbyp 16 53.5 vgf vg gco} {
    mos_on $name n $w 0.13 1 $x $ybase viagate 100
    up $name 0 $source mid
    up $name 1 $drain mid
    ring_tap $name vss mid
    set xg [gate_x $name 0]
    if {$control eq "osc_en"} {
        vwire m2 $xg [gate_y $name] $yport
        via via2 $xg $yport
        lappend bars($control) $xg
    } else {
        stub low $control $xg [gate_y $name]
    }
}

# tracks of the small devices: gates below, sources and drains above
stub low bias_en -15.8 $yport
via via2 -15.8 $yport
lappend bars(bias_en) -15.8
joins low {bias_off gco vbr}
set low_end [route low 3.6 -0.6]
if {$low_end < 1.5} {error "the tracks below the small devices reach $low_end"}
joins mid {g3 g2 g1 g0 gb vgf vg bias_off iref vcas gco gcd xr vbr vdd vss}
set mid_top [route mid 10.0 0.6]

# amplifier, reference mirror and biases

# Each NMOS has its own tie ring; sources on vss or vdd are tied to the ring. The iref mirror is one row of
# 12 um by 3 um fingers: Mnb, the pin diode Mni, the mirror Mnm and the tail Mit.
set ygates [expr {$mid_top + 0.6 + 3 * 0.6}]
set yblock [expr {$ygates + 0.7}]
set x -58.5
foreach {name kind w l nf space options} {
    Mref_mirror n 12 3 6 1.0 {conn_gates 1 viagate 0}
    Mkb n 12 3 1 1.0 {conn_gates 1 viagate 0}
    Mkd n 6 0.5 1 1.0 {conn_gates 0 viagate 100}
    Mnk n 6 0.5 2 1.0 {conn_gates 1 viagate 0}
    Mpair n 2 0.5 2 1.5 {conn_gates 0 viagate 100}
    Mload_a p 10 2 4 1.5 {conn_gates 1 viagate 0}
    Mout_n n 12 2 4 1.5 {conn_gates 1 viagate 0}
    Mload_b p 10 2 4 0 {conn_gates 1 viagate 0}
} {
    set half [expr {$nf * ($l + 0.38) / 2.0 + 0.97}]
    mos_on $name $kind $w $l $nf [expr {$x + $half}] $yblock {*}$options
    set x [expr {$x + 2 * $half + $space}]
}

# Mnb, Mni, Mni, Mnm, Mnm, Mit
foreach j {1 3 5} {tie Mref_mirror $j}
up Mref_mirror 0 vbr top
up Mref_mirror 2 iref top
up Mref_mirror 4 nm top
up Mref_mirror 6 tail top
diode Mref_mirror 2
gate_down Mref_mirror 0 iref gates
ring_tap Mref_mirror vss top

# Mkb, a diode of one finger of the mirror
tie Mkb 1
up Mkb 0 kb top
diode Mkb 0
ring_tap Mkb vss top

# Mkd, a diode of one finger of Mnk, on Mkb
up Mkd 0 kb top
up Mkd 1 vbk top
diode Mkd 1
stub gates vbk [gate_x Mkd 0] [gate_y Mkd]
ring_tap Mkd vss top

# Mnk, drain vg between its two sources on nm
up Mnk 0 nm top
up Mnk 1 vg top
up Mnk 2 nm top
gate_down Mnk 0 vbk gates
ring_tap Mnk vss top

# input pair on x and xr, with the tail between
up Mpair 0 oa top
up Mpair 1 tail top
up Mpair 2 ob top
stub gates x [gate_x Mpair 0] [gate_y Mpair]
stub gates xr [gate_x Mpair 1] [gate_y Mpair]
ring_tap Mpair vss top

# Mla, Mma, Mma, Mka on the gate oa
foreach j {1 3} {tie Mload_a $j}
up Mload_a 0 oa top
up Mload_a 2 na top
up Mload_a 4 vbk top
diode Mload_a 0
ring_tap Mload_a vdd top

# Mon, Mnd, Mnd, Mon on the gate na
foreach j {1 3} {tie Mout_n $j}
up Mout_n 0 vcas top
up Mout_n 2 na top
up Mout_n 4 vcas top
diode Mout_n 2
ring_tap Mout_n vss top

# Mlb, Mop, Mop, Mkc on the gate ob
foreach j {1 3} {tie Mload_b $j}
up Mload_b 0 ob top
up Mload_b 2 vcas top
up Mload_b 4 vbk top
diode Mload_b 0
ring_tap Mload_b vdd top

joins gates {iref x xr}
set gates_end [route gates $ygates -0.6]
if {$gates_end <= $mid_top + 0.3} {error "the gate tracks at $gates_end meet the device tracks at $mid_top"}
set block_top [expr {$yblock + 15.07}]
joins top {vbr iref vg vcas vss vdd}
set top_end [route top [expr {$block_top + 0.7}] 0.6]
if {$top_end > [lindex $buses end] - 0.6} {error "the block's tracks reach $top_end, into the row's gate buses"}
puts "bias_dac: tracks low to $low_end, mid to $mid_top, gates from $gates_end, block $yblock to $block_top, top to $top_end"

# filter resistor

# Rf runs as ten 45 um segments above the row, joined on Metal2 at alternate ends, with both ends on the right.
set yres 54.0
set xres -35.0
set head 22.74
for {set r 0} {$r < 10} {incr r} {
    set y [expr {$yres + 1.2 * $r}]
    place Rf[expr {$r + 1}] sg13g2::rppd $xres $y 90 w 0.5 l 45 bar 0 guard 0
    if {$r > 0} {
        vwire m2 [expr {$xres + ($r % 2 ? -$head : $head)}] [expr {$y - 1.2}] $y
    }
}

# ends of the chain, each brought to its net's column on Metal3
proc chain_end {net x y} {
    global column
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
    via via2 $x $y
    hwire m3 $y $x $column($net)
    land $net $y
}
chain_end vg [expr {$xres + $head}] $yres
chain_end vgf [expr {$xres + $head}] [expr {$yres + 1.2 * 9}]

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
# n-well rings to the vdd bus, clear of the row's own stubs
foreach x {34.2 35.4 42.24 50.16} {
    via via1 $x [expr {$ycas - 14.37}]
    vwire m2 $x [expr {$ycas - 14.37}] $yvdd
    via via2 $x $yvdd
}
hwire m3 $yvdd $row_edge 50.4 0.8
hwire m3 $yx $row_edge 48.3 1.2

# dummy NMOS turned on its side in five fingers of M1's width; sources to the vss column, drains and gate to dd
# The right end stays at x = -11 beside the vss column, and the dummy grows to the left.
set dd_finger 44.0
set dd_half [expr {$dd_finger / 2.0}]
set xdd [expr {-11.0 - $dd_half}]
set ydd 72.0
place Mdd sg13g2::sg13_lv_nmos $xdd $ydd 90 w $dd_finger l 0.13 nf 5 guard 1 gate_ring 1 conn_gates 1 \
    viasrc 100 viadrn 100 viagate 0 metal_spacing 0.24 set_x_to_guard 3.0 set_y_to_guard 4.0
foreach k {0 2 4} {
    hwire m2 [expr {$ydd + ($k - 2.5) * 0.51}] [expr {$xdd + $dd_half - 0.1}] [expr {$column(vss) + 0.1}] 0.2
}
vwire m2 $column(vss) [expr {$ydd - 1.375}] [expr {$ydd + 0.865}]
set ysource [expr {$ydd - 0.255}]
via via2 $column(vss) $ysource
rect m3 [expr {$column(vss) - 0.15}] [expr {$ysource - 0.3}] [expr {$column(vss) + 0.15}] [expr {$ysource + 0.3}]
land vss $ysource
hwire m2 $ysource $column(vss) [expr {$xdd + $dd_half + 4.6}] 0.2
via via1 [expr {$xdd + $dd_half + 4.37}] $ysource
# a substrate tie beyond the dummy's source end, on the ring's Metal1
rect psubdiff [expr {$xdd + $dd_half + 5.0}] [expr {$ydd - 1.2}] [expr {$xdd + $dd_half + 6.2}] [expr {$ydd + 1.2}]
rect psubdiffcont [expr {$xdd + $dd_half + 5.07}] [expr {$ydd - 1.13}] [expr {$xdd + $dd_half + 6.13}] [expr {$ydd + 1.13}]
rect m1 [expr {$xdd + $dd_half + 3.9}] [expr {$ydd - 1.2}] [expr {$xdd + $dd_half + 6.2}] [expr {$ydd + 1.2}]
set xleft [expr {$xdd - $dd_half - 1.3}]
foreach k {1 3 5} {
    set y [expr {$ydd + ($k - 2.5) * 0.51}]
    hwire m2 $y [expr {$xdd - $dd_half + 0.1}] [expr {$xleft - 0.1}] 0.2
    via via1 [expr {$xdd - $dd_half - 0.6}] $y
}
rect m1 [expr {$xdd - $dd_half - 0.75}] [expr {$ydd - 1.0}] [expr {$xdd - $dd_half - 0.14}] [expr {$ydd + 1.5}]
vwire m2 $xleft [expr {$ydd - 0.865}] [expr {$ydd + 1.375}]
set ydummy [expr {$ydd + 0.255}]
via via2 $xleft $ydummy
rect m3 [expr {$xleft - 0.15}] [expr {$ydummy - 0.15}] [expr {$xleft + 0.15}] [expr {$ydrain + 1.15}]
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

land iref $yport
foreach net [array names landings] {
    set ys [lsort -real $landings($net)]
    vwire m4 $column($net) [lindex $ys 0] [lindex $ys end]
}
lappend bars(iref) $column(iref)
foreach {net name x0 x1} {
    iref iref -56.1 -54.9 dac3 dac[3] -43.8 -39.0 dac2 dac[2] -36.6 -31.8 dac1 dac[1] -29.4 -24.6
    dac0 dac[0] -22.2 -17.4 bias_en bias_en -16.4 -10.2 osc_en osc_en 10.2 49.6
} {
    foreach x $bars($net) {
        if {$x - 0.15 < $x0 || $x + 0.15 > $x1} {error "the stub of $net at $x lies outside its port"}
    }
    pin $name m3 $x0 0.0 $x1 1.2
}
pin vdd m6 -30.0 0.0 30.0 2.5

writeall force
gds write bias_dac
quit -noprompt
