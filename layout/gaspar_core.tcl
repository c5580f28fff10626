set out build/layout
file mkdir $out

# DRAWING HELPERS
# Coordinates are in um. A device is placed by its generator origin, which
# is the centre of its diffusion unless a gate contact row is left out.
# Strip, gate contact and diffusion offsets in the cells are those that the
# generator draws for each size.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A straight wire from (x1, y1) to (x2, y2), horizontal or vertical
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via1 centred at (x, y), with the metal1 landing stretched along the strip
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via2 and via3 centred at (x, y)
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal2 up to metal4 at (x, y), on a metal3 pad of the minimum area
proc stack {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# A device from the kit's generator with its origin at (x, y)
proc device {name kind x y args} {
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params guard 0
    foreach {key value} $args {
        dict set params $key $value
    }
    set def [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$params]
    box values 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
}

# Tap ring on the centre line (x1, y1) to (x2, y2): tap diffusion, contacts,
# local interconnect and a metal1 band all the way round
proc ring {tap contact x1 y1 x2 y2} {
    foreach {layer half} [list $tap 0.205 li 0.165 m1 0.165] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 + 0.4}] [expr {$y2 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
    }
}

# A tap bar across a ring, from (x, y1) to (x, y2)
proc tapbar {tap contact x y1 y2} {
    foreach {layer half} [list $tap 0.205 li 0.165 m1 0.165] {
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
    }
}

# A port label on metal over the given area
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# GASPAR_AMP
# The pfets sit in one n-well with a tap ring on vdd and a tap bar between
# M1 and the rest. The folding sink is one row below in its own p-tap ring,
# and M3 has a small ring of its own beside the well, at the end of the csa wire.
proc draw_gaspar_amp {} {
    cellname create gaspar_amp
    load gaspar_amp

    set y1 0.0           ;# pfet row: M1 diffusion centre
    set yb -11.0         ;# sink row: generator origin
    set xl 1.0           ;# left side of both rings

    # M1, interdigitated: even strips vdd, odd strips drain1
    set x1 [expr {$xl + 6.1}]
    device M1 pfet_01v8 $x1 $y1 w 10 l 0.18 nf 20

    # M5 and M4 share the gate bar on vbp; M4 is raised so its gate contact lines up
    set xm [expr {$x1 + 5.745}]
    set x5 [expr {$x1 + 8.27}]
    set y5 [expr {$y1 + 0.18}]
    device M5 pfet_01v8 $x5 $y5 w 10 l 0.5 nf 4 botc 0
    set x4 [expr {$x5 + 3.615}]
    set y4 [expr {$y5 + 4.0}]
    device M4 pfet_01v8 $x4 $y4 w 2 l 2 nf 1 botc 0

    # Sink row: one dummy at each end, gates, sources and drains on vss
    set xdl [expr {$xl + 3.09}]
    set x2 [expr {$xdl + 26.43}]
    set xdr [expr {$x2 + 26.43}]
    device M2 nfet_01v8 $x2 $yb w 4 l 4 nf 11 botc 0
    device MDL nfet_01v8 $xdl $yb w 4 l 4 nf 1 botc 0
    device MDR nfet_01v8 $xdr $yb w 4 l 4 nf 1 botc 0

    # M3 beside the well: left strip csa, right strip fold
    set xr [expr {$x4 + 2.09}]
    set x3 [expr {$xr + 3.44}]
    set y3 [expr {$y1 + 3.2}]
    device M3 nfet_01v8 $x3 $y3 w 4 l 0.5 nf 1 botc 0

    # Wells and rings
    set top [expr {$y1 + 6.3}]
    set bottom [expr {$y1 - 6.3}]
    rect nwell [expr {$xl - 0.385}] [expr {$bottom - 0.385}] [expr {$xr + 0.385}] [expr {$top + 0.385}]
    ring nsd nsc $xl $bottom $xr $top
    tapbar nsd nsc $xm $bottom $top
    set xrb [expr {$xdr + 3.09}]
    ring psd psc $xl [expr {$yb - 3.0}] $xrb [expr {$yb + 3.1}]
    ring psd psc [expr {$x3 - 1.34}] [expr {$y1 + 0.1}] [expr {$x3 + 1.34}] $top
    wire m1 0.33 [expr {$x3 + 1.34}] [expr {$y1 + 0.1}] [expr {$x3 + 1.34}] [expr {$yb + 3.1}]

    # in: gate bars above and below M1, joined on its left
    set xj [expr {$x1 - 5.3}]
    rect m1 [expr {$xj - 0.15}] [expr {$y1 - 5.435}] [expr {$x1 + 4.705}] [expr {$y1 - 5.205}]
    rect m1 [expr {$xj - 0.15}] [expr {$y1 + 5.205}] [expr {$x1 + 4.705}] [expr {$y1 + 5.435}]
    wire m1 0.3 $xj [expr {$y1 - 5.435}] $xj [expr {$y1 + 5.435}]
    via1 $xj $y1
    wire m2 0.3 [expr {$xl - 0.235}] $y1 $xj $y1

    # vdd: M1 sources to the ring and the tap bar, M4 source to the ring
    wire m2 0.5 $xl [expr {$y1 + 2.5}] $xm [expr {$y1 + 2.5}]
    via1 $xl [expr {$y1 + 2.5}]
    via1 $xm [expr {$y1 + 2.5}]
    for {set k 0} {$k <= 20} {incr k 2} {
        via1 [expr {$x1 - 4.8 + 0.48 * $k}] [expr {$y1 + 2.5}]
    }
    wire m1 0.23 [expr {$x4 - 1.145}] [expr {$y4 - 1.18}] [expr {$x4 - 1.145}] $bottom

    # drain1: M1 drains to the outer strips of M5
    wire m2 0.5 [expr {$x1 - 4.32}] [expr {$y1 - 2.5}] [expr {$x5 + 1.58}] [expr {$y1 - 2.5}]
    for {set k 1} {$k <= 19} {incr k 2} {
        via1 [expr {$x1 - 4.8 + 0.48 * $k}] [expr {$y1 - 2.5}]
    }
    foreach k {0 2 4} {
        via1 [expr {$x5 - 1.58 + 0.79 * $k}] [expr {$y1 - 2.5}]
    }

    # vbp: gate bar over M5 and M4, up to the top edge
    rect m1 [expr {$x5 - 1.415}] [expr {$y1 + 5.205}] [expr {$x4 + 0.98}] [expr {$y1 + 5.435}]
    rect m1 [expr {$x5 - 0.13}] [expr {$y1 + 5.205}] [expr {$x5 + 0.13}] [expr {$y1 + 5.61}]
    via1 $x5 [expr {$y1 + 5.45}]
    wire m2 0.3 $x5 [expr {$y1 + 5.45}] $x5 [expr {$top + 0.235}]

    # fold: inner strips of M5, the sink drains and M3's source
    set yfold [expr {$yb - 0.155}]
    foreach k {1 3} {
        wire m1 0.23 [expr {$x5 - 1.58 + 0.79 * $k}] [expr {$y5 - 5.18}] [expr {$x5 - 1.58 + 0.79 * $k}] [expr {$y1 - 5.55}]
    }
    wire m1 0.3 [expr {$x5 - 0.79}] [expr {$y1 - 5.55}] [expr {$x5 + 0.79}] [expr {$y1 - 5.55}]
    via1 $x5 [expr {$y1 - 5.55}]
    wire m2 0.3 $x5 [expr {$y1 - 5.55}] $x5 $yfold
    wire m2 0.5 [expr {$x2 - 19.305}] $yfold [expr {$x2 + 23.595}] $yfold
    for {set k 1} {$k <= 11} {incr k 2} {
        via1 [expr {$x2 - 23.595 + 4.29 * $k}] $yfold
    }
    wire m1 0.23 [expr {$x3 + 0.395}] [expr {$y3 - 2.155}] [expr {$x3 + 0.395}] [expr {$y1 + 0.7}]
    via1 [expr {$x3 + 0.395}] [expr {$y1 + 0.7}]
    wire m2 0.3 [expr {$x3 + 0.395}] [expr {$y1 + 0.7}] [expr {$x3 + 0.395}] $yfold

    # vss: sink sources and both dummies down to the ring
    for {set k 0} {$k <= 10} {incr k 2} {
        set x [expr {$x2 - 23.595 + 4.29 * $k}]
        wire m1 0.23 $x [expr {$yb - 2.155}] $x [expr {$yb - 3.0}]
    }
    foreach x [list $xdl $xdr] {
        foreach side {-2.145 2.145} {
            wire m1 0.23 [expr {$x + $side}] [expr {$yb - 2.155}] [expr {$x + $side}] [expr {$yb - 3.0}]
        }
        rect m1 [expr {$x - 0.5}] [expr {$yb + 2.005}] [expr {$x + 0.5}] [expr {$yb + 3.1}]
    }

    # vbn: gate bar over the eleven sink units, out to the left edge
    rect m1 [expr {$x2 - 23.43}] [expr {$yb + 2.005}] [expr {$x2 + 23.43}] [expr {$yb + 2.235}]
    set xvbn [expr {$x2 - 21.45}]
    rect m1 [expr {$xvbn - 0.16}] [expr {$yb + 1.99}] [expr {$xvbn + 0.16}] [expr {$yb + 2.25}]
    via1 $xvbn [expr {$yb + 2.12}]
    wire m2 0.3 [expr {$xl - 0.235}] [expr {$yb + 2.12}] $xvbn [expr {$yb + 2.12}]

    # csa: M4 drain to M3 drain, and up to the top edge between them
    set ycsa [expr {$y1 + 3.4}]
    via1 [expr {$x4 + 1.145}] $ycsa
    via1 [expr {$x3 - 0.395}] $ycsa
    wire m2 0.3 [expr {$x4 + 1.145}] $ycsa [expr {$x3 - 0.395}] $ycsa
    set xcsa [expr {$xr + 1.1}]
    wire m2 0.3 $xcsa $ycsa $xcsa [expr {$top + 0.235}]

    # vcasn: M3 gate up to the top edge
    rect m1 [expr {$x3 - 0.23}] [expr {$y3 + 2.005}] [expr {$x3 + 0.23}] [expr {$y1 + 5.61}]
    via1 $x3 [expr {$y1 + 5.45}]
    wire m2 0.3 $x3 [expr {$y1 + 5.45}] $x3 [expr {$top + 0.235}]

    # Ports
    set edge [expr {$top + 0.385}]
    pin in m2 [expr {$xl - 0.385}] [expr {$y1 - 0.15}] [expr {$xl + 0.2}] [expr {$y1 + 0.15}]
    pin vbn m2 [expr {$xl - 0.385}] [expr {$yb + 1.97}] [expr {$xl + 0.2}] [expr {$yb + 2.27}]
    pin vbp m2 [expr {$x5 - 0.15}] [expr {$edge - 0.5}] [expr {$x5 + 0.15}] $edge
    pin csa m2 [expr {$xcsa - 0.15}] [expr {$edge - 0.5}] [expr {$xcsa + 0.15}] $edge
    pin vcasn m2 [expr {$x3 - 0.15}] [expr {$edge - 0.5}] [expr {$x3 + 0.15}] $edge
    pin vdd m1 [expr {$xl + 0.5}] [expr {$top - 0.165}] [expr {$xl + 2.5}] [expr {$top + 0.165}]
    pin vss m1 [expr {$xl + 0.5}] [expr {$yb - 3.165}] [expr {$xl + 2.5}] [expr {$yb - 2.835}]
}

# A MIM cap with its capm centred at (x, y); flipped, its bottom plate
# contact column is on the left instead of the right
proc mim {name x y side {flip 0}} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    set def [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$params]
    box values 0 0 0 0
    if {$flip} {
        getcell $def h child 0 0 parent [expr {$x - 0.73}]um ${y}um
    } else {
        getcell $def child 0 0 parent [expr {$x + 0.73}]um ${y}um
    }
    identify $name
}

# An array of res_high_po units turned to run along x, centred at (x, y),
# one unit every 0.83 um in y
proc resistors {name x y length count} {
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $length
    dict set params nx $count
    dict set params guard 0
    set def [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$params]
    box values 0 0 0 0
    getcell $def 90 child 0 0 parent ${x}um ${y}um
    identify $name
}

# Vertical trunks on metal1 beside the blocks, one for each net in the dict
# trunk; tap lands a via1 on one, link brings metal2 from (x, y) to it.
proc tap {net y} {
    global trunk taps
    via1 [dict get $trunk $net] $y
    dict lappend taps $net $y
}

proc link {net x y} {
    global trunk
    via1 $x $y
    wire m2 0.3 $x $y [dict get $trunk $net] $y
    tap $net $y
}

proc trunks {bottom ports} {
    global trunk taps
    dict for {net ys} $taps {
        set x [dict get $trunk $net]
        if {$net in $ports} {
            lappend ys $bottom
            pin $net m1 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$bottom + 0.35}]
        }
        wire m1 0.3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    }
}

# A row of fingers from the generator with strip 0 at x0 and the gate
# contacts on top. strips and gates name the net of each strip and each
# gate; "" leaves a strip open, and a net in rise only gets a via1 on its
# strip. Every other net runs down on metal1 to its own metal2 bus in the
# channel below the row, in the slot of its place in order (0.46 um apart from
# bus0). A bus of the ring's net ends on the nearer side of the ring, any
# other on the trunk of its net.
proc fingers {name kind x0 y w l strips gates ring xl xr bus0 order {rise {}}} {
    global trunk
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    device $name $kind [expr {$x0 + $nf * $pitch / 2.0}] $y w $w l $l nf $nf botc 0
    if {[string match n* $kind]} {
        set centre [expr {$y - 0.155}]
        set gate1 [expr {$centre + $w / 2.0 + 0.16}]
    } else {
        set centre [expr {$y - 0.18}]
        set gate1 [expr {$centre + $w / 2.0 + 0.205}]
    }
    set gate2 [expr {$gate1 + 0.23}]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set points [dict create]

    # Gates in runs of one net
    set first 0
    for {set k 1} {$k <= $nf} {incr k} {
        if {$k < $nf && [lindex $gates $k] eq [lindex $gates $first]} continue
        set net [lindex $gates $first]
        set left [expr {$x0 + ($first + 0.5) * $pitch - $half}]
        set right [expr {$x0 + ($k - 0.5) * $pitch + $half}]

        # A short gate leaves no room between the strips, so its contact is
        # carried past the last strip.
        if {$pitch >= 0.75} {
            set x [expr {$x0 + ($first + 0.5) * $pitch}]
        } else {
            set x [expr {$x0 + $k * $pitch + 0.45}]
            set right [expr {$x + 0.115}]
        }
        dict lappend points $net [list $x [expr {$gate1 + 0.115}]]
        rect m1 $left $gate1 $right $gate2
        set first $k
    }

    # Strips
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {$net ne ""} {
            dict lappend points $net [list [expr {$x0 + $k * $pitch}] $centre]
        }
    }

    # Buses
    dict for {net list} $points {
        if {$net in $rise} {
            foreach point $list {via1 {*}$point}
            continue
        }
        if {$net ni $order} {lappend order $net}
        set ybus [expr {$bus0 - 0.46 * [lsearch $order $net]}]
        set xs {}
        foreach point $list {
            lassign $point x top
            wire m1 0.23 $x $top $x $ybus
            via1 $x $ybus
            lappend xs $x
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net eq $ring} {
            if {$x1 - $xl < $xr - $x2} {set x1 $xl} else {set x2 $xr}
            via1 [expr {$x1 == $xl ? $xl : $xr}] $ybus
        } elseif {[dict exists $trunk $net]} {
            set x1 [expr {min($x1, [dict get $trunk $net])}]
            set x2 [expr {max($x2, [dict get $trunk $net])}]
            tap $net $ybus
        }
        if {$x2 > $x1} {wire m2 0.3 $x1 $ybus $x2 $ybus}
    }
}

# Rows of unit fingers, perrow to a row, that snake through a list of
# strips: each row repeats the last strip of the one before. A dummy closes
# each row end, all its terminals on the end strip's net so that LVS drops
# it. Inner nodes of a series chain (named node*) are wired only at the row
# ends, where a short trunk joins them to the next row. Every fourth channel
# holds a well tap line, which keeps the diffusion within 15 um of a tap.
proc unitrows {prefix strips gates ring x0 y0 l perrow pitch xl xr order {rise {}}} {
    global trunk
    set rows [expr {([llength $gates] + $perrow - 1) / $perrow}]
    for {set r 0} {$r < $rows} {incr r} {
        set a [expr {$r * $perrow}]
        set s [lrange $strips $a [expr {$a + $perrow}]]
        set g [lrange $gates $a [expr {$a + $perrow - 1}]]
        if {$r % 2} {
            set s [lreverse $s]
            set g [lreverse $g]
        }
        set s [list [lindex $s 0] {*}$s [lindex $s end]]
        set g [list [lindex $s 0] {*}$g [lindex $s end]]
        for {set k 2} {$k < [llength $s] - 2} {incr k} {
            if {[string match node* [lindex $s $k]]} {lset s $k ""}
        }
        foreach k {0 end} x [list [expr {$xl - 1.2}] [expr {$xr + 1.2}]] {
            if {[string match node* [lindex $s $k]]} {dict set trunk [lindex $s $k] $x}
        }
        set y [expr {$y0 - $r * $pitch}]
        fingers $prefix$r pfet_01v8_lvt $x0 $y 0.42 $l $s $g $ring $xl $xr [expr {$y - 0.85}] $order $rise
        if {$r % 4 == 3 && $r < $rows - 1} {
            set yt [expr {$y - 1.3}]
            rect nsd $xl [expr {$yt - 0.205}] $xr [expr {$yt + 0.205}]
            rect li $xl [expr {$yt - 0.165}] $xr [expr {$yt + 0.165}]
            rect nsc [expr {$xl + 0.4}] [expr {$yt - 0.085}] [expr {$xr - 0.4}] [expr {$yt + 0.085}]
        }
    }
    return [expr {$y0 - ($rows - 1) * $pitch}]
}

# GASPAR_RESET
# One row of the MWT and MR units in the `well` well, with MWK and MWS over
# it, then the MC, MREP and MC units and MSW in the `csa` well. The vdd well,
# the level shift, the nfets and the resistors follow, with the MIM caps over
# the resistors and rows. Nets leave the blocks on metal2 to metal1 trunks on
# either side.
proc draw_gaspar_reset {} {
    global trunk taps
    set trunk [dict create]
    set taps [dict create]
    cellname create gaspar_reset
    load gaspar_reset

    # SIZES
    set unitl 2.0          ;# L of the MR, MWT, MREP and MC unit (W 0.42)
    set nr 20              ;# MR units, in to csa
    set nwt 5              ;# MWT units, in to well
    set nrep 20            ;# MREP units in parallel
    set nc 85              ;# MC units in parallel
    set switchl 0.5        ;# MWK and MWS
    set mswwidth 4.0       ;# MSW
    set mswl 1.0
    set mswf 8             ;# MSW fingers, W 0.5 each to fit a row of units
    set mpul 0.5           ;# MPU, W 1
    set nwc 4              ;# MWC units, L 20
    set wcl 20.0
    set mwil 4.0           ;# MWI
    set mlxw 1.0           ;# MLX
    set mlxl 0.5
    set mlsw 2.1           ;# MLS
    set mlsl 8.0
    set pairw 4.0          ;# finger of MLA (2) and MLB (18)
    set pairl 2.0
    set nla 2
    set nlb 18
    set mlnw 1.0           ;# finger of MLN1 and MLN2, four each
    set mlnl 2.0
    set mpdl 2.0           ;# MPD
    set mfbl 0.15          ;# MFB and MLD
    set mwdl 0.15          ;# MWD
    set mwjl 4.0           ;# MWJ
    set resl 90.0          ;# res_high_po_0p35 unit
    set nflt 50            ;# RFLT units, irg to vg
    set nwk 20             ;# RWK units, wakemid to csa
    set cfside 3.01        ;# CF
    set capside 22.2       ;# CFLT and CWK
    set cirdside 12.0      ;# CIRD
    set perrow 38          ;# active units in a row of the array
    set rowpitch 3.0

    # Outline: the rings of every block share their sides
    set pitch [expr {$unitl + 0.29}]
    set rowwidth [expr {($perrow + 2) * $pitch}]
    set vddwidth [expr {$nwc * ($wcl + 0.29) + $mwil + $mpul + 3.58}]
    set width [expr {max($rowwidth, $resl + 4.56, $vddwidth) + 2.4}]
    set xl 0.0
    set xr $width
    set x0 [expr {($width - $rowwidth) / 2.0}]
    set xla [expr {$x0 - 1.2}]
    set xra [expr {$x0 + $rowwidth + 1.2}]
    foreach {net offset} {vg 1.9 wakemid 2.6 vbp 3.3} {
        dict set trunk $net [expr {$xl - $offset}]
    }
    foreach {net offset} {csa 1.9 wake 2.6 replica 3.3 replica_drain 4.0 ir 4.7 irg 5.4 pd 6.1 wakeb 6.8 pdb 7.5 fast 8.2 shiftn 8.9} {
        dict set trunk $net [expr {$xr + $offset}]
    }

    # Well `well`: MWT and MR in series from in, one chain of strips, in a
    # ring no wider than the chain
    if {$nwt >= $perrow} {error "in must fall in the first row"}
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nwt + $nr} {incr k} {
        if {$k == 0} {
            lappend strips well
        } elseif {$k == $nwt} {
            lappend strips in
        } elseif {$k == $nwt + $nr} {
            lappend strips csa
        } else {
            lappend strips node$k
        }
        if {$k > 0} {lappend gates vg}
    }
    set xwr [expr {$x0 + (min($nwt + $nr, $perrow) + 2) * $pitch + 1.2}]
    set ya [unitrows MA $strips $gates well $x0 0.0 $unitl $perrow $rowpitch $xla $xwr {vg} {in}]
    set atop 1.5
    set abottom [expr {$ya - 2.3}]
    rect nwell [expr {$xla - 0.385}] [expr {$abottom - 0.385}] [expr {$xwr + 0.385}] [expr {$atop + 0.385}]
    ring nsd nsc $xla $abottom $xwr $atop

    # MWK (wakemid to in) and MWS (well to csa) above the ring, in a small
    # well of their own on csa. The wake ramp then couples into csa, which
    # the amplifier holds, and not into in or the quiet well.
    set xin [expr {$x0 + ($nwt + 1) * $pitch}]
    set ysw 5.0
    set xs1 [expr {$xin - 3.0}]
    set xs2 [expr {$xin + 3.0}]
    set ys1 [expr {$atop + 2.1}]
    set ys2 [expr {$ysw + 1.3}]
    device MWK pfet_01v8_lvt [expr {$xin - 1.5}] $ysw w 0.42 l $switchl
    device MWS pfet_01v8_lvt [expr {$xin + 1.5}] $ysw w 0.42 l $switchl
    rect nwell [expr {$xs1 - 0.385}] [expr {$ys1 - 0.385}] [expr {$xs2 + 0.385}] [expr {$ys2 + 0.385}]
    ring nsd nsc $xs1 $ys1 $xs2 $ys2
    via1 [expr {$xin - 1.105}] $ysw
    wire m2 0.3 [expr {$xin - 1.105}] $ysw $xin $ysw
    link wakemid [expr {$xin - 1.895}] $ysw
    via1 [expr {$xin + 1.105}] $ysw
    wire m2 0.3 [expr {$xin + 1.105}] $ysw [expr {$xin + 1.105}] $atop
    via1 [expr {$xin + 1.105}] $atop
    link csa [expr {$xin + 1.895}] $ysw
    via1 $xs2 $ysw
    wire m1 0.23 [expr {$xin - 1.5}] [expr {$ysw - 0.53}] [expr {$xin + 2.3}] [expr {$ysw - 0.53}]
    set xwake [expr {$xin + 2.3}]
    set ywake [expr {$ys2 + 0.8}]
    wire m1 0.23 $xwake [expr {$ysw - 0.53}] $xwake [expr {$ysw + 0.75}]
    via1 $xwake [expr {$ysw + 0.75}]
    wire m2 0.3 $xwake [expr {$ysw + 0.75}] $xwake $ywake
    wire m2 0.3 $xwake $ywake [dict get $trunk wake] $ywake
    tap wake $ywake

    # CF above the in strip: top plate on in, bottom plate on csa
    set ycf 4.9
    set xcf [expr {$xin + 1.63 + $cfside / 2.0}]
    mim CF $xcf $ycf $cfside
    wire m2 0.3 $xin -0.18 $xin $ycf
    stack $xin $ycf
    rect m4 [expr {$xin - 0.2}] [expr {$ycf - 0.2}] [expr {$xcf - $cfside / 2.0 + 1.0}] [expr {$ycf + 0.2}]
    set xbottom [expr {$xcf + $cfside / 2.0 + 0.6}]
    via2 $xbottom $ycf
    wire m2 0.3 $xbottom $ycf [dict get $trunk csa] $ycf
    tap csa $ycf
    pin in m4 [expr {$xin - 0.2}] [expr {$ycf - 0.2}] [expr {$xin + 0.2}] [expr {$ycf + 0.2}]

    # Well `csa`: MC, MREP in the middle, MC; strips alternate between
    # replica_drain and ir (MC) or replica (MREP), every gate on irg
    if {$nrep % 2} {error "MREP must have an even count to end on replica_drain"}
    set left [expr {$nc / 2}]
    set strips {}
    for {set k 0} {$k <= $left} {incr k} {
        lappend strips [expr {($left - $k) % 2 ? "ir" : "replica_drain"}]
    }
    for {set k 1} {$k <= $nrep} {incr k} {
        lappend strips [expr {$k % 2 ? "replica" : "replica_drain"}]
    }
    for {set k 1} {$k <= $nc - $left} {incr k} {
        lappend strips [expr {$k % 2 ? "ir" : "replica_drain"}]
    }
    set gates [lrepeat [expr {$nc + $nrep}] irg]
    set y0 [expr {$ya - 5.5}]
    set yb [unitrows MB $strips $gates csa $x0 $y0 $unitl $perrow $rowpitch $xla $xra {irg ir replica_drain replica}]

    # MSW at the right end of the last row, in fingers of the row's height.
    # Its csa strips drop straight to the ring, which saves the well a bus.
    set strips {}
    for {set k 0} {$k <= $mswf} {incr k} {
        lappend strips [expr {$k % 2 ? "replica" : ""}]
    }
    set xsw [expr {$xra - 1.3 - $mswf * ($mswl + 0.29)}]
    set used [expr {(($nc + $nrep - 1) % $perrow + 3) * $pitch}]
    if {$x0 + $used + 1.5 > $xsw} {error "MSW does not fit beside the last row"}
    fingers MSW pfet_01v8_lvt $xsw $yb [expr {$mswwidth / $mswf}] $mswl $strips [lrepeat $mswf pd] csa $xla $xra [expr {$yb - 0.85}] {irg ir replica_drain replica pd}
    set btop [expr {$y0 + 1.1}]
    set bbottom [expr {$yb - 3.3}]
    for {set k 0} {$k <= $mswf} {incr k 2} {
        set x [expr {$xsw + $k * ($mswl + 0.29)}]
        wire m1 0.23 $x [expr {$yb - 0.18}] $x $bbottom
    }
    rect nwell [expr {$xla - 0.385}] [expr {$bbottom - 0.385}] [expr {$xra + 0.385}] [expr {$btop + 0.385}]
    ring nsd nsc $xla $bbottom $xra $btop
    wire m1 0.33 $xra $btop [dict get $trunk csa] $btop
    tap csa $btop

    # Well on vdd: MWC (wake ramp), MWI, MPU
    set vtop [expr {$bbottom - 2.1}]
    set yv [expr {$vtop - 1.4}]
    set order {pd wake csa pdb wakeb vdd}
    set bus [expr {$yv - 1.3}]
    set x [expr {$xl + 1.2}]
    set strips [list vdd {*}[lrepeat [expr {$nwc - 1}] ""] wake]
    fingers MWC pfet_01v8 $x $yv 0.42 $wcl $strips [lrepeat $nwc pd] vdd $xl $xr $bus $order
    set x [expr {$x + $nwc * ($wcl + 0.29) + 1.5}]
    fingers MWI pfet_01v8 $x $yv 0.42 $mwil {vdd wakeb} {wake} vdd $xl $xr $bus $order
    set x [expr {$x + $mwil + 0.29 + 1.5}]
    fingers MPU pfet_01v8 $x $yv 1.0 $mpul {vdd csa} {pdb} vdd $xl $xr $bus $order
    set vbottom [expr {$bus - 0.46 * [llength $order] - 0.14}]
    rect nwell [expr {$xl - 0.385}] [expr {$vbottom - 0.385}] [expr {$xr + 0.385}] [expr {$vtop + 0.385}]
    ring nsd nsc $xl $vbottom $xr $vtop
    pin vdd m1 [expr {$xl - 0.165}] [expr {$yv - 0.5}] [expr {$xl + 0.165}] [expr {$yv + 0.5}]

    # Level shift: MLX and MLS in a small vdd well on the left, strapped to
    # the one above, and the pair in the `shift` well beside it. The pair is
    # one row of fingers with MLA's two in the middle on one shiftn strip and
    # a dummy at each end, so both have their centroid at the row's centre.
    set stop [expr {$vbottom - 2.1}]
    set ys [expr {$stop - 2.9}]
    set bus [expr {$ys - 0.18 - $pairw / 2.0 - 0.46}]
    set sbottom [expr {$bus - 0.46 * 4 - 0.6}]
    set x [expr {$xl + 1.2}]
    set xls [expr {$x + $mlxl + 0.29 + 1.5}]
    set xvr [expr {$xls + $mlsl + 0.29 + 1.2}]
    set order {shift tail vdd vbp pd}
    fingers MLX pfet_01v8 $x $ys $mlxw $mlxl {vdd tail} {pd} vdd $xl $xvr $bus $order
    fingers MLS pfet_01v8 $xls $ys $mlsw $mlsl {tail shift} {vbp} vdd $xl $xvr $bus $order
    wire m2 0.3 [expr {$x + $mlxl + 0.29}] [expr {$bus - 0.46}] $xls [expr {$bus - 0.46}]
    rect nwell [expr {$xl - 0.385}] [expr {$sbottom - 0.385}] [expr {$xvr + 0.385}] [expr {$stop + 0.385}]
    ring nsd nsc $xl $sbottom $xvr $stop
    wire m1 0.33 $xl $stop $xl $vbottom

    set nfing [expr {$nla + $nlb}]
    if {$nla != 2 || $nfing % 4} {error "MLA must be two fingers at the centre of the pair"}
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nfing} {incr k} {
        if {$k % 2} {
            lappend strips shift
        } else {
            lappend strips [expr {$k == $nfing / 2 ? "shiftn" : "irg"}]
        }
        if {$k < $nfing} {
            lappend gates [expr {abs(2 * $k + 1 - $nfing) == 1 ? "ir" : "irg"}]
        }
    }
    set strips [list irg {*}$strips irg]
    set gates [list irg {*}$gates irg]
    set xsl [expr {$xvr + 2.1}]
    set xsr [expr {$xsl + 2.4 + ($nfing + 2) * ($pairl + 0.29)}]
    fingers MLB pfet_01v8_lvt [expr {$xsl + 1.2}] $ys $pairw $pairl $strips $gates shift $xsl $xsr $bus {shift irg shiftn ir}
    set x [expr {$xls + $mlsl + 0.29}]
    wire m2 0.3 $x $bus $xsl $bus
    via1 $xsl $bus
    rect nwell [expr {$xsl - 0.385}] [expr {$sbottom - 0.385}] [expr {$xsr + 0.385}] [expr {$stop + 0.385}]
    ring nsd nsc $xsl $sbottom $xsr $stop

    # Substrate: nfets on top, then the resistors, in one p-tap ring on vss.
    # MLN1 and MLN2 are interleaved ABBAABBA on shared vss strips.
    set ptop [expr {$sbottom - 1.6}]
    set yn [expr {$ptop - 1.4}]
    set order {vg pd irg ir wakeb wake fast shiftn vss}
    set bus [expr {$yn - 1.0}]
    set x [expr {$xl + 1.2}]
    fingers MPD nfet_01v8 $x $yn 0.42 $mpdl {vss vg} {pd} vss $xl $xr $bus $order
    set x [expr {$x + $mpdl + 0.29 + 1.5}]
    fingers MFB nfet_01v8 $x $yn 0.42 $mfbl {vg irg} {wakeb} vss $xl $xr $bus $order
    set x [expr {$x + $mfbl + 0.29 + 1.5}]
    fingers MLD nfet_01v8 $x $yn 0.42 $mfbl {irg ir} {pd} vss $xl $xr $bus $order
    set xird [expr {$x + $mfbl + 0.29 + 1.0}]
    set x [expr {$x + $mfbl + 0.29 + 1.5}]
    fingers MWD nfet_01v8 $x $yn 0.42 $mwdl {vss wake} {fast} vss $xl $xr $bus $order
    set x [expr {$x + $mwdl + 0.29 + 1.5}]
    fingers MWJ nfet_01v8 $x $yn 0.42 $mwjl {vss wakeb} {wake} vss $xl $xr $bus $order
    set x [expr {$x + $mwjl + 0.29 + 1.5}]
    fingers MLN nfet_01v8_lvt $x $yn $mlnw $mlnl {shiftn vss irg vss shiftn vss irg vss shiftn} [lrepeat 8 shiftn] vss $xl $xr $bus $order

    # RFLT from irg to vg, then RWK from wakemid to csa; each chain starts on
    # the side that brings its far end out next to the trunk of its net
    set count [expr {$nflt + $nwk}]
    set half [expr {($count - 1) * 0.415 + 0.635}]
    set yr [expr {$bus - 0.46 * [llength $order] - 0.3 - $half}]
    set xc [expr {$width / 2.0}]
    resistors R $xc $yr $resl $count
    set row 0
    foreach {n start end endside} [list $nflt irg vg -1 $nwk wakemid csa 1] {
        set side [expr {$n % 2 ? -$endside : $endside}]
        for {set k 0} {$k < $n} {incr k} {
            set y [expr {$yr + (($count - 1) / 2.0 - $row) * 0.83}]
            set xpad [expr {$xc + $side * ($resl / 2.0 + 1.0)}]
            if {$k == 0} {link $start [expr {$xc - $side * ($resl / 2.0 + 1.0)}] $y}
            if {$k == $n - 1} {
                link $end $xpad $y
            } else {
                rect m1 [expr {$xpad - 0.5}] [expr {$y - 0.955}] [expr {$xpad + 0.5}] [expr {$y + 0.125}]
            }
            set side [expr {-$side}]
            incr row
        }
    }
    set pbottom [expr {$yr - $half - 1.0}]
    ring psd psc $xl $pbottom $xr $ptop
    pin vss m1 [expr {$xl - 0.165}] [expr {$yn - 0.5}] [expr {$xl + 0.165}] [expr {$yn + 0.5}]

    # CFLT1 and 2 over the left of the resistors, each bottom plate dropped
    # to the ring below it. The top plates reach the vg trunk through a
    # metal4 rail under the caps, far enough below them for the metal3 of
    # the via stacks.
    set s $capside
    set plate [expr {$s + 1.86}]
    set yc [expr {$pbottom + 2.2 + $s / 2.0}]
    set yrail [expr {$pbottom + 0.4}]
    set x [expr {($xl - 2.75 + $xr + 7.65 - 4 * $plate - 3.6) / 2.0 + 0.2 + $s / 2.0}]
    set places {}
    foreach name {CFLT1 CFLT2} {
        mim $name $x $yc $s
        rect m4 [expr {$x - 1.0}] $yrail [expr {$x + 1.0}] [expr {$yc - $s / 2.0 + 0.5}]
        rect m3 [expr {$x - 0.5}] [expr {$pbottom - 0.2}] [expr {$x + 0.5}] $yc
        via2 $x $pbottom
        via1 $x $pbottom
        lappend places $x
        set x [expr {$x + $plate + 1.2}]
    }
    foreach {net x1 x2} [list vg [dict get $trunk vg] [lindex $places 1]] {
        wire m4 0.4 $x1 $yrail $x2 $yrail
        stack [dict get $trunk $net] $yrail
        tap $net $yrail
    }

    # CWK over the right of the resistors, as high as the p-tap ring allows,
    # mirrored so that its top plate reaches the wake trunk;
    # its bottom plate drops to the top of the p-tap ring
    set yw [expr {max($yc + $s + 1.6, $ptop - $s / 2.0 + 1.0)}]
    set xw [expr {$xr + 1.0 - $s / 2.0}]
    if {abs($yw - $ptop) > $s / 2.0} {error "CWK must lie over the top of the p-tap ring"}
    mim CWK $xw $yw $s 1
    set x [dict get $trunk wake]
    rect m4 [expr {$xw + $s / 2.0 - 1.0}] [expr {$yw - 0.5}] [expr {$x + 0.2}] [expr {$yw + 0.5}]
    stack $x $yw
    tap wake $yw
    via2 [expr {$xw - $s / 2.0 - 0.6}] $ptop
    via1 [expr {$xw - $s / 2.0 - 0.6}] $ptop

    # CIRD over the nfets, its bottom plate dropped to the top of the p-tap
    # ring. Its top plate leaves upwards on metal4, clear of CWK, to the ir trunk.
    set s $cirdside
    set xd [expr {$xird + 1.63 + $s / 2.0}]
    set yd [expr {$ptop + $s / 2.0 + 2.0}]
    mim CIRD $xd $ptop $s
    wire m4 0.4 $xd $ptop $xd $yd
    wire m4 0.4 $xd $yd [dict get $trunk ir] $yd
    stack [dict get $trunk ir] $yd
    tap ir $yd
    via2 [expr {$xd + $s / 2.0 + 0.6}] $ptop
    via1 [expr {$xd + $s / 2.0 + 0.6}] $ptop

    trunks [expr {$pbottom - 0.6}] {csa vg ir pd pdb fast vbp}
}

# CELLS
foreach cell {gaspar_amp gaspar_reset} {
    if {[catch {draw_$cell; gds write $out/$cell.gds} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}

quit -noprompt
