# ==============================================================================
# common.tcl   Drawing helpers shared by the ARITA layout scripts
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Each script keeps its devices in an array size(NAME) = {w l finger}, in um.
proc w  {name} {lindex $::size($name) 0}
proc l  {name} {lindex $::size($name) 1}
proc fw {name} {lindex $::size($name) 2}
proc nf {name} {expr {int(round([w $name] / [fw $name]))}}

# finger pitch, diffusion and gate centres, guard ring centre line of the
# kit's MOS generator
proc pitch {l} {expr {max($l, 0.19) + 0.29}}
proc sd {x nf l j} {expr {$x + ($j - $nf / 2.0) * [pitch $l]}}
proc gate {x nf l k} {expr {$x + ($k - ($nf - 1) / 2.0) * [pitch $l]}}
proc ring {nf l} {expr {$nf * [pitch $l] / 2.0 + 0.57}}

# distance from a row's centre to its gate pads and to its guard ring's centre
# line, for a row of finger width fw, kind n or p
proc pad_dy  {kind fw} {expr {$fw / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}}
proc ring_dy {kind fw} {expr {$fw / 2.0 + ($kind eq "n" ? 0.785 : 0.83)}}

# ------------------------------------------------------------------------------
# Shapes, vias and ports
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc hbar {layer y x1 x2 {h 0.38}} {
    rect $layer [expr {min($x1, $x2) - 0.13}] [expr {$y - $h / 2.0}] \
        [expr {max($x1, $x2) + 0.13}] [expr {$y + $h / 2.0}]
}
proc vbar {layer x y1 y2 {h 0.42}} {
    rect $layer [expr {$x - $h / 2.0}] [expr {min($y1, $y2) - 0.13}] \
        [expr {$x + $h / 2.0}] [expr {max($y1, $y2) + 0.13}]
}

# via stack between metal levels, centred at x y
proc via {x y from to} {
    set half {1 0.13 2 0.14 3 0.16}
    for {set n $from} {$n < $to} {incr n} {
        set h [dict get $half $n]
        box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
        sky130::via${n}_draw
    }
}

# m1 to m2 vias on every diffusion of a row of nf fingers of length l centred
# at x, the even ones (sources) on the track at height src and the odd ones
# (drains) at drn, each set joined by an m2 bar of height h
proc strap_row {x nf l src drn h} {
    for {set j 0} {$j <= $nf} {incr j} {
        via [sd $x $nf $l $j] [expr {$j % 2 ? $drn : $src}] 1 2
    }
    hbar m2 $src [sd $x $nf $l 0] [sd $x $nf $l [expr {$nf - $nf % 2}]] $h
    hbar m2 $drn [sd $x $nf $l 1] [sd $x $nf $l [expr {$nf - 1 + $nf % 2}]] $h
}

proc label_at {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# li from a diffusion strip to the guard ring or strip beside it
proc tie {x xring y1 y2} {
    rect li [expr {min($x, $xring) - 0.085}] $y1 [expr {max($x, $xring) + 0.085}] $y2
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# one generator call into its own cell
proc device {cell kind args} {
    load $cell
    set parameters [sky130::${kind}_defaults]
    foreach {key value} $args {dict set parameters $key $value}
    sky130::${kind}_draw $parameters
}
proc nmos {cell name nf args} {
    device $cell sky130_fd_pr__nfet_01v8 w [fw $name] l [l $name] nf $nf \
        viagt 100 viagb 100 {*}$args
}
proc pmos {cell name nf args} {
    device $cell sky130_fd_pr__pfet_01v8 w [fw $name] l [l $name] nf $nf \
        viagt 100 viagb 100 {*}$args
}

# Instances go into the cell named by ::top.
proc place {cell x y {orient ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orient child 0 0
}

# The MIM generator centres the cell on its outline, not on the capacitor,
# so each MIM is placed by the centre of its capm, found from the outline.
proc place_mim {cell side x y {orient ""}} {
    load $cell
    select top cell
    lassign [box values] left bottom
    set dx [expr {[magic::i2u $left] + 0.2 + $side / 2.0}]
    set dy [expr {[magic::i2u $bottom] + 0.2 + $side / 2.0}]
    load $::top
    if {$orient eq "h"} {set dx [expr {-$dx}]}
    place $cell [expr {$x - $dx}] [expr {$y - $dy}] $orient
}

# ------------------------------------------------------------------------------
# Tap rings, via stacks and MIMs (bias, loads)
# ------------------------------------------------------------------------------

# via stack with a landing of minimum area on each metal it passes
proc stack {x y from to} {
    via $x $y $from $to
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        rect m$n [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# tap ring on the centre lines x1 y1 x2 y2, well p for the substrate or n
proc tap_ring {well x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {$well eq "p"} {
        sky130::guard_ring_draw psc psd
    } else {
        sky130::guard_ring_draw nsc nsd
    }
}

# The MIM generator lifts the bottom plate to m4 at the right edge. That
# strip is removed so that m4 is free for the top plates, and the bottom plate
# is reached on m3 instead.
proc free_mim {cell side} {
    set right [expr {$side / 2.0 - 0.73}]
    set half [expr {$side / 2.0 + 0.5}]
    load $cell
    box values [expr {$right + 1.1}]um -${half}um [expr {$right + 1.7}]um ${half}um
    erase m4
    erase via3
}

# ------------------------------------------------------------------------------
# Resistor heads in segments (buffer, tank bias)
# ------------------------------------------------------------------------------

# Centre of the head of a res_high_po_0p35 segment drawn by the kit's generator
# and placed turned by 90 degrees, so that its segments run along x.
proc head_x {x l side} {expr {$x + $side * ($l / 2.0 + 1.0)}}

proc ring_side_x {x l side} {expr {$x + $side * ($l / 2.0 + 2.645)}}

proc segment_y {y n k} {expr {$y + ($k - ($n - 1) / 2.0) * 0.83}}

# m1 from a segment's head to the ring's side strip, for dummies and vss ends
proc tie_head {x l y side} {
    set inner [expr {$x + $side * ($l / 2.0 + 1.5)}]
    set outer [expr {[ring_side_x $x $l $side] + $side * 0.115}]
    rect m1 [expr {min($inner, $outer)}] [expr {$y - 0.125}] \
        [expr {max($inner, $outer)}] [expr {$y + 0.125}]
}

# ------------------------------------------------------------------------------
# Single-finger rows, diodes and resistor ties (both transconductors)
# ------------------------------------------------------------------------------

# Diffusion centre of a single-finger device. With one finger the kit's
# generator does not stretch the pitch of a short gate, so sd does not apply.
proc sd1 {x l j} {expr {$x + ($j - 0.5) * ($l + 0.29)}}

proc ring1 {l} {expr {($l + 0.29) / 2.0 + 0.57}}

# li from a dummy's gate contact at height y to the diffusion strip at xd,
# which lies below the contact for dir 1 and above it for dir -1
proc gate_tie {xd xg y dir} {
    rect li [expr {min($xd, $xg) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($xd, $xg) + 0.085}] [expr {$y + 0.085}]
    set inner [expr {$y - $dir * 0.5}]
    rect li [expr {$xd - 0.085}] [expr {min($y, $inner) - 0.085}] \
        [expr {$xd + 0.085}] [expr {max($y, $inner) + 0.085}]
}

# centre of a res_high_po end contact, end 1 the top and -1 the bottom one
proc contact_y {yc l end} {expr {$yc + $end * ($l / 2.0 + 1.0075)}}

# li from a res_high_po end contact to its guard ring
proc res_tie {x yc l end} {
    set inner [expr {$yc + $end * ($l / 2.0 + 2.08)}]
    set outer [expr {$yc + $end * ($l / 2.0 + 2.645)}]
    rect li [expr {$x - 0.175}] [expr {min($inner, $outer)}] [expr {$x + 0.175}] [expr {max($inner, $outer)}]
}

# m1 on a lone gate contact, up to the minimum area
proc pad_m1 {x y} {rect m1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]}

# m3 around a stacked via, up to the minimum area
proc m3_patch {x y} {rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
