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
