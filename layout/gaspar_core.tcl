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

# CELLS
foreach cell {gaspar_amp} {
    if {[catch {draw_$cell; gds write $out/$cell.gds} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}

quit -noprompt
