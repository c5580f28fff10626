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
# Vertical trunks on metal3 at the two sides of the cell, one for each net
# in the dict trunk. tap lands a via2 on one, link brings metal2 from (x, y)
# to it, and plate brings metal4 from (x, y) down to it through a via3.
proc tap {net y} {
    global trunk taps
    via2 [dict get $trunk $net] $y
    dict lappend taps $net $y
}

proc link {net x y} {
    global trunk
    via1 $x $y
    wire m2 0.3 $x $y [dict get $trunk $net] $y
    tap $net $y
}

proc plate {net x y} {
    global trunk taps
    set xt [dict get $trunk $net]
    wire m4 0.4 $x $y $xt $y
    via3 $xt $y
    dict lappend taps $net $y
}

# Each trunk runs from its lowest tap to its highest, and the trunk of a
# port on to the top edge, where it is labelled. The ports in pair end side
# by side at the higher of their two tops instead, labelled there.
proc trunks {top ports {pair {}}} {
    global trunk taps
    set ypair {}
    foreach net $pair {
        lappend ypair [tcl::mathfunc::max {*}[dict get $taps $net]]
    }
    dict for {net ys} $taps {
        set x [dict get $trunk $net]
        if {$net in $pair} {
            set yp [tcl::mathfunc::max {*}$ypair]
            lappend ys $yp
            pin $net m3 [expr {$x - 0.15}] [expr {$yp - 0.5}] [expr {$x + 0.15}] [expr {$yp + 0.15}]
        } elseif {$net in $ports} {
            lappend ys [expr {$top - 0.15}]
            pin $net m3 [expr {$x - 0.15}] [expr {$top - 0.6}] [expr {$x + 0.15}] $top
        }
        wire m3 0.3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    }
}

# A tap line along x at height y, from x1 to x2
proc tapline {tap contact x1 x2 y} {
    foreach {layer half} [list $tap 0.205 li 0.165 m1 0.165] {
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    }
}

# A row of devices from the generator, left to right from strip x, each
# one {name kind w l strips gates gap well}: strips and gates name the net
# of each strip and each gate ("" leaves an inner strip of a series chain
# open), gap is the distance from the last strip of the one before (1.5 um
# unless given), and a pfet with a well net sits in an n-well of its own
# with a tap on that net left of strip 0. The diffusions share their lower
# edge. Every net runs down on metal1 to its own metal2 bus in the channel
# below, 0.5 um apart and in the order given (others follow), and a bus
# with a trunk ends on it. Returns the top of the gate contacts.
proc row {floor x specs {order {}}} {
    global trunk
    set used {}
    foreach spec $specs {
        lassign $spec name kind w l strips gates gap well
        foreach net [list {*}$strips {*}$gates $well] {
            if {$net ne "" && $net ni $used} {lappend used $net}
        }
    }
    set nets {}
    foreach net [list {*}$order {*}$used] {
        if {$net in $used && $net ni $nets} {lappend nets $net}
    }
    set bus0 [expr {$floor + 0.6 + 0.5 * ([llength $nets] - 1)}]
    set bottom [expr {$bus0 + 0.46}]
    set top $bottom
    set points [dict create]

    set x0 $x
    foreach spec $specs {
        lassign $spec name kind w l strips gates gap well
        if {$gap eq ""} {set gap 1.5}
        if {$spec ne [lindex $specs 0]} {set x0 [expr {$x + $gap}]}
        if {$well ne ""} {set x0 [expr {$x0 + 0.8}]}
        set nf [llength $gates]
        set pitch [expr {$l + 0.29}]
        set centre [expr {$bottom + $w / 2.0}]
        if {[string match n* $kind]} {
            set gate1 [expr {$centre + $w / 2.0 + 0.16}]
            device $name $kind [expr {$x0 + $nf * $pitch / 2.0}] [expr {$centre + 0.155}] w $w l $l nf $nf botc 0
        } else {
            set gate1 [expr {$centre + $w / 2.0 + 0.205}]
            device $name $kind [expr {$x0 + $nf * $pitch / 2.0}] [expr {$centre + 0.18}] w $w l $l nf $nf botc 0
        }
        set gate2 [expr {$gate1 + 0.23}]
        set top [expr {max($top, $gate2 + 0.05)}]
        set half [expr {max($l / 2.0 - 0.02, 0.145)}]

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
                set xg [expr {$x0 + ($first + 0.5) * $pitch}]
            } else {
                set xg [expr {$x0 + $k * $pitch + 0.45}]
                set right [expr {$xg + 0.115}]
            }
            dict lappend points $net [list $xg [expr {$gate1 + 0.115}]]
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
        set x [expr {$x0 + $nf * $pitch}]

        # Well of its own, tapped left of the diffusion
        if {$well ne ""} {
            set xt [expr {$x0 - 0.8}]
            set y2 [expr {$bottom + max($w, 0.8)}]
            foreach {layer half} {nsd 0.205 li 0.165 m1 0.165} {
                rect $layer [expr {$xt - $half}] $bottom [expr {$xt + $half}] $y2
            }
            foreach layer {nsc mcon} {
                rect $layer [expr {$xt - 0.085}] [expr {$bottom + 0.2}] [expr {$xt + 0.085}] [expr {$y2 - 0.2}]
            }
            dict lappend points $well [list $xt [expr {($bottom + $y2) / 2.0}]]
            rect nwell [expr {$xt - 0.6}] [expr {$bottom - 0.5}] [expr {$x + 0.55}] [expr {$gate2 + 0.3}]
        }
    }

    # Buses
    dict for {net list} $points {
        set ybus [expr {$bus0 - 0.5 * [lsearch $nets $net]}]
        set xs {}
        foreach point $list {
            lassign $point xp yp
            wire m1 0.23 $xp $yp $xp $ybus
            via1 $xp $ybus
            lappend xs $xp
        }
        if {[dict exists $trunk $net]} {
            lappend xs [dict get $trunk $net]
            tap $net $ybus
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$x2 > $x1} {wire m2 0.3 $x1 $ybus $x2 $ybus}
    }
    return $top
}

# GASPAR_RESET
# Floorplan, bottom to top:
# - RWK, RFLT and RZ across the width, under MIMs on a vss sheet
#   (CF CST, CS CIRD, CFLT CWK)
# - nfet row, MLA and MSW wells at its end
# - vdd n-well: servo and level shift, MWC, MWK MPU MSC, two MC rows
# - MR MQ and MREP in one row, dummies at both ends
# Metal3 trunks at both sides, ports on the top edge but hold and sink.
proc draw_gaspar_reset {} {
    global trunk taps
    set trunk [dict create]
    set taps [dict create]
    cellname create gaspar_reset
    load gaspar_reset

    # SIZES
    set unitw 0.84         ;# MR, MREP, MC and MQ unit
    set unitl 2.0
    set nr 20              ;# MR units in series, in to csa
    set nrep 18            ;# MREP units in parallel
    set nc 77              ;# MC units in parallel, over two rows
    set nramp 4            ;# MWC and MSC units in series
    set wcl 20.0           ;# MWC
    set mscl 10.0          ;# MSC
    set ndiode 10          ;# MQD units
    set nqp 4              ;# MQP units
    set nlb 9              ;# MLB fingers, W 4 each
    set mlbw 4.0
    set resl 90.0          ;# res_high_po_0p35 unit
    set nflt 50            ;# RFLT units, irg to vg
    set nwk 20             ;# RWK units, wakemid to csa
    set nzero 25           ;# RZ units, hold to integ
    set ncs 2              ;# CS units, 1 pF each
    set ncst 2             ;# CST units, 1 pF each
    set cfside 3.01        ;# CF
    set capside 22.2       ;# CFLT, CWK, CS and CST
    set cirdside 6.0      ;# CIRD

    # Trunks, outermost first. in and csa keep to the left, apart and away
    # from hold, since wiring between them adds to CF. The servo's nets keep
    # to the left too, where its devices are, to keep hold and servo_a light.
    set x 0.6
    foreach net {in pd pdb fast vbp settleb wakeb csa wakemid sink hold slow_ref servo_a slow_tap irg vg vss} {
        dict set trunk $net $x
        set x [expr {$x + 0.7}]
    }
    set x 98.9
    foreach net {vdd ir integ wake settle replica_drain replica shift} {
        dict set trunk $net $x
        set x [expr {$x - 0.7}]
    }

    # RESISTORS
    # RZ, then RFLT and RWK, each chain in rows that alternate their end,
    # with its first and last rows brought out at the side of their trunks
    set count [expr {$nflt + $nzero + $nwk}]
    set half [expr {($count - 1) * 0.415 + 0.635}]
    set xc 50.0
    set yr [expr {$half + 0.35}]
    resistors R $xc $yr $resl $count
    set row 0
    foreach {n start end side} [list $nzero hold integ -1 $nflt irg vg -1 $nwk wakemid csa -1] {
        for {set k 0} {$k < $n} {incr k} {
            set y [expr {$yr + (($count - 1) / 2.0 - $row) * 0.83}]
            set xpad [expr {$xc - $side * ($resl / 2.0 + 1.0)}]
            if {$k == 0} {link $start [expr {$xc + $side * ($resl / 2.0 + 1.0)}] $y}
            if {$k == $n - 1} {
                link $end $xpad $y
            } else {
                rect m1 [expr {$xpad - 0.5}] [expr {$y - 0.955}] [expr {$xpad + 0.5}] [expr {$y + 0.125}]
            }
            set side [expr {-$side}]
            incr row
        }
    }
    set rtop [expr {$yr + $half}]

    # MIM CAPS OVER THE RESISTORS
    # Rows from the top: CFLT and CWK, CS and CIRD, CF and CST. Top plates
    # leave on metal4 along the gaps between the rows to their trunks, and
    # every bottom plate but CF's is part of the vss sheet.
    if {$ncs > 2 || $ncst > 2} {error "CS and CST have two slots each"}
    set s $capside
    set cpitch [expr {$s + 1.86 + 1.2}]
    set sheetl [expr {[dict get $trunk vss] + 1.7}]
    set xcap [list [expr {$sheetl + $s / 2.0 + 0.2}]]
    lappend xcap [expr {[lindex $xcap 0] + $cpitch}] [expr {[lindex $xcap 0] + 2 * $cpitch}]
    set rowpitch 25.0
    set ycap [list [expr {$rtop - 4.8 - $s / 2.0}]]
    lappend ycap [expr {[lindex $ycap 0] - $rowpitch}] [expr {[lindex $ycap 0] - 2 * $rowpitch}]
    lassign $ycap y2 y1 y0
    set upper [expr {($y1 + $y2) / 2.0 + 0.45}]
    set lower [expr {($y1 + $y2) / 2.0 - 0.45}]
    set lower0 [expr {($y0 + $y1) / 2.0 - 0.45}]
    set upper0 [expr {($y0 + $y1) / 2.0 + 0.45}]
    set edge [expr {$s / 2.0 - 0.5}]
    set cs [lmap k [lrange {1 2} 0 [expr {$ncs - 1}]] {string cat CS $k}]
    set cst [lmap k [lrange {1 2} 0 [expr {$ncst - 1}]] {string cat CST $k}]
    foreach {names slot net y ybar dir} [list \
            {CFLT1 CFLT2} 0 vg $y2 $upper -1 \
            CWK 2 wake $y2 $upper -1 \
            $cs 0 integ $y1 $lower 1 \
            $cst 1 settle $y0 $lower0 1] {
        set xs {}
        foreach name $names {
            set x [lindex $xcap $slot]
            mim $name $x $y $s
            rect m4 [expr {$x - 0.4}] [expr {min($y + $dir * $edge, $ybar)}] [expr {$x + 0.4}] [expr {max($y + $dir * $edge, $ybar)}]
            lappend xs $x
            incr slot
        }
        if {[dict get $trunk $net] < 50.0} {
            plate $net [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] $ybar
        } else {
            plate $net [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] $ybar
        }
    }
    set x [lindex $xcap 2]
    set d $cirdside
    mim CIRD $x $y1 $d
    rect m4 [expr {$x - 0.4}] $upper0 [expr {$x + 0.4}] [expr {$y1 - $d / 2.0 + 0.5}]
    plate ir [expr {$x - 0.4}] $upper0

    # CF turned so that its bottom plate contact faces the csa trunk
    set x [lindex $xcap 0]
    set d $cfside
    mim CF $x $y0 $d 1
    rect m4 [expr {$x - 0.3}] [expr {$y0 + $d / 2.0 - 0.4}] [expr {$x + 0.3}] [expr {$upper0 + 0.2}]
    plate in $x $upper0
    plate csa [expr {$x - $d / 2.0 - 1.4}] $y0

    set sheetr [expr {[lindex $xcap 2] + $s / 2.0 + 1.66}]
    rect m3 $sheetl [expr {$y1 - $s / 2.0 - 0.2}] $sheetr [expr {$y2 + $s / 2.0 + 0.2}]
    rect m3 [expr {[lindex $xcap 1] - $s / 2.0 - 0.2}] [expr {$y0 - $s / 2.0 - 0.2}] $sheetr $y1
    rect m3 [expr {[dict get $trunk vss] - 0.15}] [expr {$y1 - 0.3}] $sheetl [expr {$y1 + 0.3}]
    dict lappend taps vss $y1

    # NFETS
    # One row on the substrate between two tap lines on vss, with MLA in a
    # well on shift and MSW in one on csa at its end
    set xl 1.0
    set xr 98.0
    set y [expr {$rtop + 0.9}]
    tapline psd psc $xl $xr $y
    link vss [expr {$xl + 0.5}] $y
    set qd {}
    for {set k 0} {$k < $ndiode} {incr k} {
        lappend qd [expr {$k % 2 ? "vss" : "slow_sink"}]
    }
    set specs [list \
        [list MPD nfet_01v8 0.42 2.0 {servo_a vss hold vss vg} {servo_a servo_a pd pd}] \
        [list MLK nfet_01v8 0.42 2.0 [list in vss {*}$qd slow_ref] [list sink {*}[lrepeat [expr {$ndiode + 1}] slow_sink]]] \
        [list MQX nfet_01v8 0.42 0.5 {slow_sink slow_tap} {pdb}] \
        [list MLN nfet_01v8_lvt 1.0 2.0 {shiftn vss irg vss shiftn vss irg vss shiftn} [lrepeat 8 shiftn]] \
        [list MWJ nfet_01v8 0.42 4.0 {wakeb vss settleb} {wake settle}] \
        [list MLD nfet_01v8 0.42 0.15 {ir irg} {pd}] \
        [list MFB nfet_01v8 0.42 0.15 {irg vg} {settleb}] \
        [list MWD nfet_01v8 0.42 0.15 {vss wake} {fast}] \
        [list MSD nfet_01v8 0.42 0.15 {vss settle} {pd}] \
        [list MLA pfet_01v8_lvt 1.0 2.0 {shift shiftn} {ir} 1.5 shift] \
        [list MSW pfet_01v8_lvt 4.0 1.0 {csa replica} {pd} 3.0 csa]]
    set y [row [expr {$y + 0.165}] [expr {$xl + 1.0}] $specs {vss}]
    set y [expr {$y + 0.9}]
    tapline psd psc $xl $xr $y
    link vss [expr {$xl + 0.5}] $y

    # VDD WELL
    set wbottom [expr {$y + 1.2}]
    set y [expr {$wbottom + 0.6}]
    tapline nsd nsc $xl $xr $y
    link vdd [expr {$xr - 0.5}] $y
    set y [expr {$y + 0.165}]

    # Servo pair at the in end, its tails and slow reference, then the level shift
    set strips {}
    for {set k 0} {$k <= $nlb} {incr k} {
        lappend strips [expr {$k % 2 ? "shift" : "irg"}]
    }
    set qp [list servo_tail]
    for {set k 0} {$k <= $nqp} {incr k} {
        lappend qp [expr {$k % 2 ? "slow_ref" : "vdd"}]
    }
    set specs [list \
        [list MXA pfet_01v8_lvt 5.0 2.0 {servo_a servo_tail} {in}] \
        [list MXB pfet_01v8_lvt 4.0 2.0 {servo_tail hold} {csa}] \
        [list MTS pfet_01v8 0.42 2.0 $qp [lrepeat [expr {$nqp + 1}] slow_ref]] \
        [list MTE pfet_01v8 0.42 4.0 {servo_tail fast_mid} {settle}] \
        [list MBS pfet_01v8 0.42 8.0 {fast_mid "" vdd} {vbp vbp}] \
        [list MLB pfet_01v8_lvt $mlbw 2.0 $strips [lrepeat $nlb irg]] \
        [list MLS pfet_01v8 4.2 8.0 {shift tail} {vbp}] \
        [list MLX pfet_01v8 1.0 0.5 {tail vdd} {pd}]]
    set y [row $y [expr {$xl + 0.5}] $specs {vdd}]

    # Wake ramp and its inverter, then MWK and MPU at the in end and the settle ramp
    set ramp [list vdd {*}[lrepeat [expr {$nramp - 1}] ""] wake]
    set specs [list \
        [list MWC pfet_01v8 0.42 $wcl $ramp [lrepeat $nramp pd]] \
        [list MWI pfet_01v8 0.42 4.0 {wakeb vdd settleb} {wake settle}]]
    set y [row $y [expr {$xl + 0.5}] $specs {vdd}]
    set ramp [list vdd {*}[lrepeat [expr {$nramp - 1}] ""] settle]
    set specs [list \
        [list MWK pfet_01v8_lvt 1.0 0.5 {in wakemid} {wake}] \
        [list MPU pfet_01v8 1.0 0.5 {csa vdd} {pdb}] \
        [list MSC pfet_01v8 0.42 $mscl $ramp [lrepeat $nramp wakeb]]]
    set y [row $y [expr {$xl + 0.5}] $specs {vdd}]

    # MC in two rows with a dummy at each end, over a tap line that keeps
    # the middle of the well within reach of a tap
    set y [expr {$y + 0.6}]
    tapline nsd nsc $xl $xr $y
    link vdd [expr {$xr - 0.5}] $y
    set y [expr {$y + 0.165}]
    set x0 2.0
    set ncb [expr {$nc / 2}]
    set nca [expr {$nc - $ncb}]
    foreach name {MCB MCA} n [list $ncb $nca] {
        set strips {replica_drain}
        for {set k 0} {$k <= $n} {incr k} {
            lappend strips [expr {$k % 2 ? "ir" : "replica_drain"}]
        }
        lappend strips [lindex $strips end]
        set gates [list replica_drain {*}[lrepeat $n irg] [lindex $strips end]]
        set y [row $y $x0 [list [list $name pfet_01v8_lvt $unitw $unitl $strips $gates]] {replica_drain ir irg}]
    }

    # MR from in to csa, MQ on from csa, and MREP beside them with a dummy
    # at each end of the row
    set strips [list in in {*}[lrepeat [expr {$nr - 1}] ""] csa slow_tap]
    set gates [list in {*}[lrepeat $nr vg] irg]
    set replica {}
    for {set k 0} {$k <= $nrep} {incr k} {
        lappend replica [expr {$k % 2 ? "replica" : "replica_drain"}]
    }
    lappend replica [lindex $replica end]
    set repgates [list {*}[lrepeat $nrep irg] [lindex $replica end]]
    set specs [list \
        [list MR pfet_01v8_lvt $unitw $unitl $strips $gates] \
        [list MREP pfet_01v8_lvt $unitw $unitl $replica $repgates 1.0]]
    set y [row $y $x0 $specs {in vg csa irg}]
    set y [expr {$y + 0.6}]
    tapline nsd nsc $xl $xr $y
    link vdd [expr {$xr - 0.5}] $y
    set wtop [expr {$y + 0.6}]
    rect nwell 0.3 $wbottom 98.7 $wtop

    # hold and sink are joined by the channel, so their pins stay low and
    # side by side, which keeps wiring off the servo's output.
    trunks [expr {$wtop + 0.5}] {in csa vg ir pd pdb fast vbp vdd vss} {hold sink}
}

# CELLS
foreach cell {gaspar_amp gaspar_reset} {
    if {[catch {draw_$cell; gds write $out/$cell.gds} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}

quit -noprompt
