# ==============================================================================
# arita_bias.tcl   Layout of the ARITA bias, DAC and VCM replica
# ==============================================================================

source layout/common.tcl
set top arita_bias

# ------------------------------------------------------------------------------
# Local helpers
# ------------------------------------------------------------------------------

# Placed rows are kept by key as {kind x y fw l nf}, kind n or p.
proc put {key cell kind name nf x y} {
    set ::rows($key) [list $kind $x $y [fw $name] [l $name] $nf]
    place $cell $x $y
}
proc geo {key field} {
    lindex $::rows($key) [lsearch {kind x y fw l nf} $field]
}
proc dx {key j} {sd [geo $key x] [geo $key nf] [geo $key l] $j}
proc gx {key k} {gate [geo $key x] [geo $key nf] [geo $key l] $k}

# gate pad and guard ring heights, side 1 top and -1 bottom
proc pad_y {key side} {
    expr {[geo $key y] + $side * [pad_dy [geo $key kind] [geo $key fw]]}
}
proc rim_y {key side} {
    expr {[geo $key y] + $side * [ring_dy [geo $key kind] [geo $key fw]]}
}
proc rim_x {key side} {
    expr {[geo $key x] + $side * [ring [geo $key nf] [geo $key l]]}
}

# m2 track through the diffusions js, at height dy above the row's centre
proc track {key js dy} {
    set y [expr {[geo $key y] + $dy}]
    foreach j $js {via [dx $key $j] $y 1 2}
    if {[llength $js] > 1} {
        hbar m2 $y [dx $key [lindex $js 0]] [dx $key [lindex $js end]] 0.26
    }
    return $y
}

# m1 bar along the gate pads of gates k1 to k2
proc gates {key k1 k2 side} {
    hbar m1 [pad_y $key $side] [gx $key $k1] [gx $key $k2] 0.23
}

# A dummy finger at the row's end (0 left, 1 right) has its gate and outer
# diffusion tied to the diffusion inside it, so that LVS drops it.
proc dummy {key end} {
    set nf [geo $key nf]
    set y  [geo $key y]
    if {$end == 0} {
        set outer 0; set inner 1; set dir 1
    } else {
        set outer $nf; set inner [expr {$nf - 1}]; set dir -1
    }
    set xo [dx $key $outer]
    tie $xo [dx $key $inner] [expr {$y - 0.3}] [expr {$y + 0.3}]
    set edge [expr {$xo + $dir * 0.4}]
    rect li [expr {min($xo, $edge) - 0.085}] [expr {[pad_y $key -1] - 0.085}] \
        [expr {max($xo, $edge) + 0.085}] [expr {$y - [geo $key fw] / 2.0 + 0.3}]
}

# end diffusion (0 left, 1 right) onto the guard ring beside it
proc ring_tie {key end} {
    set y [geo $key y]
    set half [expr {min(0.3, [geo $key fw] / 2.0)}]
    set j [expr {$end == 0 ? 0 : [geo $key nf]}]
    set side [expr {$end == 0 ? -1 : 1}]
    tie [dx $key $j] [rim_x $key $side] [expr {$y - $half}] [expr {$y + $half}]
}

# gate k onto diffusion j through m1 at the pad on side
proc diode {key k j side} {
    set py [pad_y $key $side]
    set x  [dx $key $j]
    set strip [expr {[geo $key y] + $side * ([geo $key fw] / 2.0 - 0.2)}]
    rect m1 [expr {min($x, [gx $key $k]) - 0.115}] [expr {$py - 0.115}] \
        [expr {max($x, [gx $key $k]) + 0.115}] [expr {$py + 0.115}]
    rect m1 [expr {$x - 0.115}] [expr {min($py, $strip)}] [expr {$x + 0.115}] [expr {max($py, $strip)}]
}

# m1 over a gate pad that nothing else reaches, for the minimum area
proc pad_fill {key side} {
    set y [pad_y $key $side]
    set x [gx $key 0]
    rect m1 [expr {$x - 0.15}] [expr {min($y - $side * 0.115, $y + $side * 0.2)}] \
        [expr {$x + 0.15}] [expr {max($y - $side * 0.115, $y + $side * 0.2)}]
}

# Diffusion nets of a DAC unit row, V for the supply: a single finger may sit
# at either end, between the supply and a dummy tied to its drain, and the
# rest share drains in pairs.
proc unit_nets {left pairs right} {
    if {$left ne ""} {set nets [list $left $left V]} else {set nets {V V}}
    foreach group $pairs {lappend nets $group V}
    if {$right ne ""} {lappend nets $right $right} else {lappend nets V}
    return $nets
}
proc unit_row {key cell kind name x y nets} {
    set nf [expr {[llength $nets] - 1}]
    put $key $cell $kind $name $nf $x $y
    dummy $key 0
    dummy $key 1
    if {[lindex $nets 1] eq "V"} {ring_tie $key 0}
    if {[lindex $nets end-1] eq "V"} {ring_tie $key 1}
    gates $key 1 [expr {$nf - 2}] 1
}

# m2 track through every inner diffusion of one net, carried on to x reach
proc unit_track {key nets net dy {reach ""}} {
    set js {}
    for {set j 1} {$j < [llength $nets] - 1} {incr j} {
        if {[lindex $nets $j] eq $net} {lappend js $j}
    }
    if {$js eq ""} {return [expr {[geo $key y] + $dy}]}
    set y [track $key $js $dy]
    if {$reach ne ""} {
        set near [expr {$reach > [geo $key x] ? [lindex $js end] : [lindex $js 0]}]
        across $y [dx $key $near] $reach
    }
    return $y
}

# vertical and horizontal wires on m3
proc up {x y1 y2} {vbar m3 $x $y1 $y2 0.34}
proc across {y x1 x2 {layer m2}} {hbar $layer $y $x1 $x2 0.34}

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Total width, length and finger width in um, resistors by width and body
# length. Fingers stay at 20 um or less, so that every diffusion lies within
# 15 um of its guard ring.
#                  w      l      finger
array set size {
    core_p      { 240    12      20    }
    ncas_p      { 120     6      20    }
    cas_p       {  20     0.5    10    }
    kick_p      {   0.42  5       0.42 }
    pcas_p      {   2     1       2    }
    core_n      {  12    12       6    }
    cas_n       {  10     0.5     5    }
    kick_n      {   0.42  2       0.42 }
    ncas_n      {   1     2       1    }
    leg_p       {  40     4      20    }
    rep_cas     {  10     0.5    10    }
    dac_p       {  10     4      10    }
    dcas_p      {  10     0.5     5    }
    sw_p        {   2     0.15    2    }
    inv_p       {   0.84  0.15    0.84 }
    dac_n       {   4     4       4    }
    dcas_n      {   5     0.5     2.5  }
    sw_n        {   1     0.15    1    }
    inv_n       {   0.42  0.15    0.42 }
    code_n      {  20     4      10    }
    ref_n       {  10     2       5    }
    rep_n       {   2     1       2    }
    rcore       {   2.85 30.12          }
    rcm         {   1.41 35             }
    rcnd        {   2   135.4           }
}

# MIM side of the VCM filter in um, four units in parallel
set ccm_side 16.5

# DAC unit rows by finger pair: i input, o output, s switched, chosen so that
# the three groups of each stage share a centroid within half a finger
set d1a_nets [unit_nets i {i o i s i o o} s]
set d1b_nets [unit_nets "" {o s o o i i i} o]
set d2a_nets [unit_nets "" {i i s i o s o i} o]
set d2b_nets [unit_nets "" {o i o s s i i i} ""]
set d0a_nets [unit_nets i {o i s o i i} ""]
set d0b_nets [unit_nets "" {i o i o o} o]

# leg mirror rows: a reference between two mirrors
set ncode_nets [unit_nets "" {p1 n p2} ""]
set nref_nets  [unit_nets "" {a n b} ""]

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

pmos bias_core_p  core_p  10
pmos bias_ncas_p  ncas_p  2
pmos bias_cas_p   cas_p   2
pmos bias_kick_p  kick_p  1
pmos bias_pcas_p  pcas_p  1
nmos bias_core2_n core_n  6
nmos bias_core1_n core_n  10
nmos bias_cas_n   cas_n   2
nmos bias_kick_n  kick_n  1
nmos bias_ncas_n  ncas_n  1
pmos bias_legs_p  leg_p   31
pmos bias_rep_cas rep_cas 1
pmos bias_d1a     dac_p   [expr {[llength $d1a_nets] - 1}]
pmos bias_d1b     dac_p   [expr {[llength $d1b_nets] - 1}]
pmos bias_dcas_p  dcas_p  2
pmos bias_sw_p    sw_p    1
pmos bias_inv_p   inv_p   1
nmos bias_d2a     dac_n   [expr {[llength $d2a_nets] - 1}]
nmos bias_d2b     dac_n   [expr {[llength $d2b_nets] - 1}]
nmos bias_d0a     dac_n   [expr {[llength $d0a_nets] - 1}]
nmos bias_d0b     dac_n   [expr {[llength $d0b_nets] - 1}]
nmos bias_dcas_n  dcas_n  2
nmos bias_sw_n    sw_n    1
nmos bias_inv_n   inv_n   1
nmos bias_ncode   code_n  8
nmos bias_nref    ref_n   8
nmos bias_rep     rep_n   1
device bias_ccm sky130_fd_pr__cap_mim_m3_1 w $ccm_side l $ccm_side
free_mim bias_ccm $ccm_side
device bias_rcore sky130_fd_pr__res_high_po_2p85 w [w rcore] l [l rcore] guard 0
device bias_rcm   sky130_fd_pr__res_high_po_1p41 w [w rcm] l [l rcm] guard 0
device bias_rcnd  sky130_fd_pr__res_generic_nd w [w rcnd] l [l rcnd]

load $top

# ------------------------------------------------------------------------------
# Beta multiplier pfet mirrors
# ------------------------------------------------------------------------------

# Xcorep1 (A) and Xcorep2 (B) in three rows, ABBA, BAAB and ABBA by finger
# pair, each between two dummies, with a third of Xncasp1 at the end of each
# row on a shared ring side. Rows share their ring bars too.
set core_pitch [expr {[fw core_p] + 1.66}]
set ncas_x [expr {[ring 10 [l core_p]] + [ring 2 [l ncas_p]]}]
set core_ax -6.0
set core_bx  6.0
set pcore_x  6.79
foreach row {1 2 3} {
    set y [expr {(1 - $row) * $core_pitch}]
    put cp$row bias_core_p p core_p 10 0 $y
    put np$row bias_ncas_p p ncas_p 2 $ncas_x $y
    dummy cp$row 0
    dummy cp$row 1
    ring_tie cp$row 0
    ring_tie cp$row 1
    ring_tie np$row 0
    ring_tie np$row 1
    foreach side {-1 1} {
        hbar m1 [rim_y cp$row $side] [expr {[rim_x cp$row 1] - 0.3}] [expr {[rim_x cp$row 1] + 0.3}] 0.23
    }
    gates cp$row 1 8 -1
    gates np$row 0 1 -1
    track cp$row {1 3 5 7 9} -8.5
    if {$row == 2} {set a {4 6}; set b {2 8}} else {set a {2 8}; set b {4 6}}
    set ya [track cp$row $a -7.0]
    set yb [track cp$row $b -5.5]
    via $core_ax $ya 2 3
    via $core_bx $yb 2 3
    set yn [track np$row {1} -5.5]
    via [dx np$row 1] $yn 2 3

    # pcore onto this row's gates and its third of Xncasp1
    set pad [pad_y cp$row -1]
    via $pcore_x $pad 1 3
    via [gx np$row 0] $pad 1 3
    across $pad $pcore_x [gx np$row 0] m3
}
set core_bottom [rim_y cp3 -1]

# ------------------------------------------------------------------------------
# Beta multiplier pfet cascodes and start-up pull-up
# ------------------------------------------------------------------------------

set x_vdd -66.0
set x_vss  80.0
set cas_y [expr {$core_bottom - 2.0 - [fw cas_p] / 2.0 - 0.83}]
put corec1 bias_cas_p p cas_p 2 [expr {$core_ax + 0.79}] $cas_y
put corec2 bias_cas_p p cas_p 2 [expr {$core_bx + 0.79}] $cas_y
put ncasc  bias_cas_p p cas_p 2 [expr {[dx np1 1] + 0.79}] $cas_y
foreach key {corec1 corec2 ncasc} {
    set y [track $key {0 2} 3]
    via [dx $key 0] $y 2 3
    via [dx $key 1] [expr {$cas_y - 3}] 1 3
}
up $core_ax [geo cp1 y] [expr {$cas_y + 3}]
up $core_bx [geo cp1 y] [expr {$cas_y + 3}]
up [dx np1 1] [geo np1 y] [expr {$cas_y + 3}]
up $pcore_x [pad_y cp1 -1] [expr {$cas_y - 3}]

# Xpcasp diode, its gate pad on the pcas bar
set pcas_bar [pad_y corec1 1]
put pcasp bias_pcas_p p pcas_p 1 -15 [expr {$pcas_bar - [fw pcas_p] / 2.0 - 0.32}]
diode pcasp 0 1 1
ring_tie pcasp 0
hbar m1 $pcas_bar [gx pcasp 0] [gx ncasc 1] 0.23

# vdd rails on the ring tops
set vdd_top [rim_y cp1 1]
across $vdd_top $x_vdd [rim_x np1 1]
foreach x {-40 0 40 70} {via $x $vdd_top 1 2}
set vdd_cas [rim_y corec1 1]
across $vdd_cas $x_vdd [rim_x ncasc 1]
foreach key {corec1 corec2 ncasc pcasp} {via [geo $key x] $vdd_cas 1 2}
via $x_vdd $vdd_top 2 3
via $x_vdd $vdd_cas 2 3

# ------------------------------------------------------------------------------
# Beta multiplier nfets
# ------------------------------------------------------------------------------

# Xcore2a to Xcore2d (B) two to a row above and below a row that holds Xcore1
# (A) at its centre between Xprefn1 and Xpcasn, then Xkickn, so that A and the
# four B share one centroid. Every row has a dummy at each end.
set ncore_x [dx corec1 1]
set row_pitch [expr {[fw core_n] + 1.57 + 1.64}]
set core_a_y [expr {$cas_y - [fw cas_p] / 2.0 - 0.83 - 2.7 - [fw core_n] / 2.0 - 0.785}]
put na bias_core2_n n core_n 6 $ncore_x $core_a_y
put nb bias_core1_n n core_n 10 [expr {$ncore_x + [l core_n] + 0.29}] [expr {$core_a_y - $row_pitch}]
put nc bias_core2_n n core_n 6 $ncore_x [expr {$core_a_y - 2 * $row_pitch}]
foreach key {na nb nc} {
    dummy $key 0
    dummy $key 1
}
ring_tie nb 0
ring_tie nb 1
foreach key {na nc} {
    gates $key 1 4 -1
    gates $key 1 4 1
    set rtop($key) [track $key {1 3 5} -2]
    set c2m($key) [track $key {2 4} 1]
}
gates nb 1 8 -1
gates nb 1 8 1
track nb {1 3 5 7 9} -2

# ncore from Xcorec1 down through every row's gates and Xcore1's drain
up $ncore_x [expr {$cas_y - 3}] [pad_y nc 1]
foreach y [list [pad_y na -1] [pad_y nb 1] [pad_y nb -1] [pad_y nc 1]] {via $ncore_x $y 1 3}
via $ncore_x [expr {[geo nb y] + 1}] 1 3

# core2_m between the B rows
set c2m_x [dx na 4]
up $c2m_x $c2m(na) $c2m(nc)
via $c2m_x $c2m(na) 2 3
via $c2m_x $c2m(nc) 2 3

# ------------------------------------------------------------------------------
# Core cascode, start-up and ncas diode
# ------------------------------------------------------------------------------

set na_y [geo na y]
put core2n bias_cas_n n cas_n 2 40 $na_y
track core2n {0 2} 1
across $c2m(na) $c2m_x [dx core2n 0]
via [dx core2n 1] [expr {$na_y - 2}] 1 3

# pcore over to Xcore2n and Xkick1
set channel [expr {($cas_y - [fw cas_p] / 2.0 - 0.83 + [rim_y na 1]) / 2.0}]
set core2n_x [dx core2n 1]
via $pcore_x $channel 3 4
via $core2n_x $channel 3 4
across $channel $pcore_x $core2n_x m4
up $pcore_x [expr {$cas_y - 3}] $channel
up $core2n_x $channel [expr {$na_y - 2}]

# Xkick1 and Xkick2 on the kick line from Xkickn, Xkickp above them
set kick_x [dx nb 8]
put kick1 bias_kick_n n kick_n 1 $kick_x [expr {$na_y + 1.7}]
put kick2 bias_kick_n n kick_n 1 $kick_x [expr {$na_y - 1.0}]
put kickp bias_kick_p p kick_p 1 [expr {$kick_x + [pitch [l kick_p]] / 2.0}] $cas_y
foreach key {kick1 kick2} {ring_tie $key 1}
ring_tie kickp 1
up $kick_x [expr {[geo nb y] + 1}] $cas_y
via $kick_x [expr {[geo nb y] + 1}] 1 3
via $kick_x $cas_y 1 3
via $kick_x [pad_y kick1 1] 1 3
via $kick_x [pad_y kick2 1] 1 3
set y [expr {$na_y + 1.7}]
via [dx kick1 0] $y 1 2
via $core2n_x $y 2 3
across $y $core2n_x [dx kick1 0]

# Xkickp's gate to vss
set y [pad_y kickp -1]
via [gx kickp 0] $y 1 2
across $y [gx kickp 0] $x_vss
via $x_vss $y 2 3

# pcas from Xpcasn up to the cascode bar, and over to Xkick2
set pcas_x [dx nb 6]
up $pcas_x [expr {[geo nb y] + 1}] $pcas_bar
via $pcas_x [expr {[geo nb y] + 1}] 1 3
via $pcas_x $pcas_bar 1 3
set y [expr {$na_y - 1.0}]
via $pcas_x $y 2 3
via [dx kick2 0] $y 1 2
across $y $pcas_x [dx kick2 0]

# ncas from Xncasp2 down the right side, the Xncasn diode beside it
set ncas_x [dx ncasc 1]
set nc_y [geo nc y]
put ncasn bias_ncas_n n ncas_n 1 [expr {$ncas_x - 6}] $nc_y
diode ncasn 0 1 1
ring_tie ncasn 0
via [dx ncasn 1] $nc_y 1 2
via $ncas_x $nc_y 2 3
across $nc_y [dx ncasn 1] $ncas_x
set y [pad_y core2n -1]
gates core2n 0 1 -1
via [gx core2n 1] $y 1 2
via $ncas_x $y 2 3
across $y [gx core2n 1] $ncas_x
up $ncas_x [expr {$cas_y - 3}] $y

# Xprefn2 left of the B rows, pref_n up from Xprefn1
put prefn2 bias_cas_n n cas_n 2 -48 $na_y
set prefn_x [dx nb 2]
set y [track prefn2 {0 2} 2]
via $prefn_x [expr {[geo nb y] + 1}] 1 3
up $prefn_x [expr {[geo nb y] + 1}] $y
via $prefn_x $y 2 3
across $y $prefn_x [dx prefn2 2]
set y [pad_y prefn2 1]
gates prefn2 0 1 1
stack [gx prefn2 0] $y 1 4
via $ncas_x $y 3 4
across $y [gx prefn2 0] $ncas_x m4

# vss rails on the ring bottoms, to the trunk on the right
foreach key {na nb nc} {
    set y [rim_y $key -1]
    foreach x [list [expr {[rim_x $key -1] + 1}] [geo $key x] [expr {[rim_x $key 1] - 1}]] {via $x $y 1 2}
    across $y [expr {[rim_x $key -1] + 1}] $x_vss
    via $x_vss $y 2 3
}
across [rim_y na -1] [expr {[geo prefn2 x] + 0.8}] [rim_x na -1]
foreach key {prefn2 core2n} x [list [expr {[geo prefn2 x] + 0.8}] 41.0] {
    via $x [rim_y $key -1] 1 2
    vbar m2 $x [rim_y na -1] [rim_y $key -1] 0.34
}
# The kick rings reach the rail on m1, under the ncas wire on m2.
set x [expr {[rim_x kick1 1] + 0.3}]
foreach y [list [rim_y kick1 -1] [rim_y kick2 -1]] {hbar m1 $y [geo kick1 x] $x 0.23}
vbar m1 $x [rim_y na -1] [rim_y kick1 -1] 0.3
via $x [rim_y na -1] 1 2
set x [expr {[geo ncasn x] + 0.8}]
via $x [rim_y ncasn -1] 1 2
vbar m2 $x [rim_y nc -1] [rim_y ncasn -1] 0.34
set x [expr {[geo kickp x] + 1.0}]
via $x [rim_y kickp 1] 1 2
vbar m2 $x [rim_y kickp 1] $vdd_cas 0.34

# ------------------------------------------------------------------------------
# Core resistor and VCM replica resistor
# ------------------------------------------------------------------------------

# Xrcore and Xrcm lie across the cell, each between two dummies of its own
# width, in one tap ring. The n-diffusion part of the core resistor is one
# straight body below them, because the generator's bends would not match
# the schematic's length.
set res_top    [expr {[rim_y nc -1] - 2.5}]
set res_y      [expr {$res_top - 5.5}]
set rcore_pitch [expr {[w rcore] + 0.48}]
set rcm_pitch   [expr {[w rcm] + 0.48}]
set rtop_x     [dx na 2]
set rcore_pad  [expr {[l rcore] / 2.0 + 1.0}]
set rcm_pad    [expr {[l rcm] / 2.0 + 1.0}]
set rcore_x    [expr {$rtop_x - $rcore_pad}]
set rcore_end  [expr {[l rcore] / 2.0 + 2.08 + 0.75}]
set rcm_end    [expr {[l rcm] / 2.0 + 2.08 + 0.75}]
set rcm_x      [expr {$rcore_x + $rcore_end + 1.5 + $rcm_end}]
foreach k {-1 0 1} {
    place bias_rcore $rcore_x [expr {$res_y + $k * $rcore_pitch}] 90
    place bias_rcm $rcm_x [expr {$res_y + $k * $rcm_pitch}] 90
}
set ring_y [expr {$rcore_pitch + [w rcore] / 2.0 + 0.75}]
tap_ring p [expr {$rcore_x - $rcore_end}] [expr {$res_y - $ring_y}] \
    [expr {$rcm_x + $rcm_end}] [expr {$res_y + $ring_y}]

# dummy ends onto the ring above or below them, and the vss end of Xrcm
foreach k {-1 1} {
    set edge [expr {$res_y + $k * $ring_y}]
    foreach x [list [expr {$rcore_x - $rcore_pad}] [expr {$rcore_x + $rcore_pad}]] {
        set y [expr {$res_y + $k * $rcore_pitch}]
        rect li [expr {$x - 0.5}] [expr {min($y, $edge) - 0.085}] [expr {$x + 0.5}] [expr {max($y, $edge) + 0.085}]
    }
    foreach x [list [expr {$rcm_x - $rcm_pad}] [expr {$rcm_x + $rcm_pad}]] {
        set y [expr {$res_y + $k * $rcm_pitch}]
        rect li [expr {$x - 0.3}] [expr {min($y, $edge) - 0.085}] [expr {$x + 0.3}] [expr {max($y, $edge) + 0.085}]
    }
}
set x [expr {$rcm_x + $rcm_pad}]
rect li [expr {$x - 0.085}] [expr {$res_y - 0.3}] [expr {$rcm_x + $rcm_end + 0.085}] [expr {$res_y + 0.3}]

# rtop from the B rows' straps to Xrcore
up $rtop_x $rtop(na) $res_y
foreach y [list $rtop(na) $rtop(nc)] {via $rtop_x $y 2 3}
via $rtop_x $res_y 1 3

# n-diffusion resistor, rcore_m at its left end and vss at its right end
set rnd_pad [expr {[l rcnd] / 2.0 + 0.27}]
set rnd_y   [expr {$res_y - $ring_y - 1.2 - 1.61}]
set rnd_x   7.0
place bias_rcnd $rnd_x $rnd_y 90
set x [expr {$rcore_x - $rcore_pad}]
set rcore_m_x [expr {$rnd_x - $rnd_pad}]
via $x $res_y 1 2
via $rcore_m_x $rnd_y 1 2
across $res_y $rcore_m_x $x
vbar m2 $rcore_m_x $rnd_y $res_y 0.34
set x [expr {$rnd_x + $rnd_pad}]
via $x $rnd_y 1 2
across $rnd_y $x $x_vss
via $x_vss $rnd_y 2 3
rect li $x [expr {$rnd_y - 0.3}] [expr {$x + 0.9}] [expr {$rnd_y + 0.3}]

# vss of the resistor ring to the right side
set x [expr {$rcm_x + $rcm_pad}]
via $x $res_y 1 2
across $res_y $x $x_vss
via $x_vss $res_y 2 3

# ------------------------------------------------------------------------------
# Leg mirrors
# ------------------------------------------------------------------------------

# One row of 40/4 mirrors on pref, reference in the middle, then the pcode
# mirrors with their reference among them and Xrepp1's single finger last.
# Every mirror has its cascode right below its drain.
set legs_pref  {cmf1 ica1 in mid pref nref buf ica2 dac cmf2}
set legs_pcode {ibn1 pcode ncode ibn2}
set legs_y [expr {$rnd_y - 1.61 - 2.6 - [fw leg_p] / 2.0 - 0.83}]
put legs bias_legs_p p leg_p 31 5 $legs_y
dummy legs 0
dummy legs 1
ring_tie legs 0
gates legs 1 20 1
gates legs 21 29 -1
set vdd_legs [rim_y legs 1]
across $vdd_legs $x_vdd [rim_x legs 1]
foreach x {-40 0 40} {via $x $vdd_legs 1 2}
via $x_vdd $vdd_legs 2 3
set odd {}
for {set j 1} {$j < 31} {incr j 2} {lappend odd $j}
track legs $odd -8.5

set legs_cas_y [expr {$legs_y - [fw leg_p] / 2.0 - 0.83 - 2.0 - [fw cas_p] / 2.0 - 0.83}]
set out_y      [expr {$legs_cas_y - [fw cas_p] / 2.0 - 0.83 - 2.5}]
set vdd_lc     [expr {$legs_cas_y + [fw cas_p] / 2.0 + 0.83}]
set legs_bar   [pad_y legs 1]
set pcode_bar  [pad_y legs -1]
set i 0
foreach name [concat $legs_pref $legs_pcode] {
    set j [expr {2 + 2 * $i}]
    set x [dx legs $j]
    put lc_$name bias_cas_p p cas_p 2 [expr {$x + 0.79}] $legs_cas_y
    via $x [expr {$legs_y - 7}] 1 3
    set y [track lc_$name {0 2} 3]
    via $x $y 2 3
    up $x [expr {$legs_y - 7}] $y
    set out($name) [dx lc_$name 1]
    via $out($name) [expr {$legs_cas_y - 3}] 1 3
    via [geo lc_$name x] $vdd_lc 1 2
    incr i
}
put lc_rep bias_rep_cas p rep_cas 1 [expr {[dx legs 30] + 0.395}] $legs_cas_y
via [dx legs 30] [expr {$legs_y - 7}] 1 3
via [dx lc_rep 0] [expr {$legs_cas_y + 3}] 1 3
up [dx legs 30] [expr {$legs_y - 7}] [expr {$legs_cas_y + 3}]
set out(rep) [dx lc_rep 1]
via $out(rep) [expr {$legs_cas_y - 3}] 1 3
via [geo lc_rep x] $vdd_lc 1 2
set legs_cas_bar [pad_y lc_cmf1 1]
hbar m1 $legs_cas_bar [gx lc_cmf1 0] [gx lc_rep 0] 0.23
across $vdd_lc $x_vdd [rim_x lc_rep 1]
via $x_vdd $vdd_lc 2 3

# pref and pcode back onto their gate bars
up $out(pref) [expr {$legs_cas_y - 3}] $legs_bar
via $out(pref) $legs_bar 1 3
up $out(pcode) [expr {$legs_cas_y - 3}] $pcode_bar
via $out(pcode) $pcode_bar 1 3

# pref from Xprefn2, pcas down onto the cascode bar
set pref_x [dx prefn2 1]
via $pref_x [expr {$na_y - 2}] 1 3
up $pref_x [expr {$na_y - 2}] $legs_bar
via $pref_x $legs_bar 1 3
up $pcas_x $pcas_bar $legs_cas_bar
via $pcas_x $legs_cas_bar 1 3

# outputs of the fixed legs
foreach name {ica1 in mid buf ica2 ibn1 ibn2} port {ica1 ib_in ib_mid ib_buf ica2 ibn1 ibn2} {
    up $out($name) [expr {$legs_cas_y - 3}] $out_y
    label_at $port m3 $out($name) $out_y
}

# ------------------------------------------------------------------------------
# DAC stage gm1, pfet units and cascodes
# ------------------------------------------------------------------------------

set dac1_x   -24.0
set dac1a_y  [expr {$out_y - 3.7 - [fw dac_p] / 2.0 - 0.83}]
set dac1b_y  [expr {$dac1a_y - [fw dac_p] - 1.66 - 1.0}]
set exit(i)  17.4
set exit(o)  18.3
set exit(s)  19.2
set dac1_line 20.1
set dy(i)    1.5
set dy(o)    0.5
set dy(s)   -0.5
unit_row d1a bias_d1a p dac_p $dac1_x $dac1a_y $d1a_nets
unit_row d1b bias_d1b p dac_p $dac1_x $dac1b_y $d1b_nets

put d1ic bias_dcas_p p dcas_p 2 24.5 $dac1b_y
put d1oc bias_dcas_p p dcas_p 2 28.5 $dac1b_y
put d1sc bias_dcas_p p dcas_p 2 32.5 $dac1b_y
foreach group {i o s} key {d1ic d1oc d1sc} {
    set ya [unit_track d1a $d1a_nets $group $dy($group) $exit($group)]
    set yb [unit_track d1b $d1b_nets $group $dy($group) [dx $key 0]]
    track $key {0 2} $dy($group)
    via $exit($group) $ya 2 3
    via $exit($group) $yb 2 3
    up $exit($group) $ya $yb
    via [dx $key 1] [expr {$dac1b_y - 2}] 1 2
}
foreach key {d1a d1b} nets [list $d1a_nets $d1b_nets] {
    set y [unit_track $key $nets V -4 $x_vdd]
    via $x_vdd $y 2 3
    set y [rim_y $key 1]
    across $y $x_vdd [rim_x $key 1]
    via $x_vdd $y 2 3
    foreach x {-50 -24 2} {via $x $y 1 2}
}

# dac1 on both gate bars and Xd1ic's drain
foreach key {d1a d1b} {
    set k [expr {[geo $key nf] - 2}]
    set y [pad_y $key 1]
    via [gx $key $k] $y 1 2
    via $dac1_line $y 2 3
    across $y [gx $key $k] $dac1_line
}
set y [expr {$dac1b_y - 2}]
via $dac1_line $y 2 3
across $y $dac1_line [dx d1ic 1]
up $dac1_line [pad_y d1a 1] $y

# pcas bar of the cascodes, from the legs' cascode bar
set y [pad_y d1ic 1]
set pcas_dac 34.5
hbar m1 $y [gx d1ic 0] $pcas_dac 0.23
via $pcas_dac $y 1 3
via $pcas_dac $legs_cas_bar 1 3
up $pcas_dac $legs_cas_bar $y
foreach key {d1ic d1oc d1sc} {via [geo $key x] [rim_y $key 1] 1 2}
set vdd_dac [rim_y d1ic 1]
across $vdd_dac [geo d1ic x] 40.2
stack [geo d1ic x] $vdd_dac 2 4
via $x_vdd $vdd_dac 3 4
across $vdd_dac $x_vdd [geo d1ic x] m4

# gm1 switch and its inverter's pfet
put d1sw bias_sw_p p sw_p 1 36.5 [expr {$dac1b_y - 1.5}]
put gm1p bias_inv_p p inv_p 1 39.5 [expr {$dac1b_y - 1.5}]
set y [expr {$dac1b_y - 2}]
via [dx d1sw 0] $y 1 2
across $y [dx d1sc 1] [dx d1sw 0]
via [dx d1sw 1] [expr {$dac1b_y - 1.0}] 1 3
foreach key {d1sw gm1p} x {36.5 40.2} {
    via $x [rim_y $key 1] 1 2
    vbar m2 $x [rim_y $key 1] $vdd_dac 0.34
}

# ------------------------------------------------------------------------------
# Channel between the pfet and nfet halves
# ------------------------------------------------------------------------------

# m4 crossings, one level each
set lane(dac0)  [expr {[rim_y d1b -1] - 0.8}]
set lane(dac1)  [expr {$lane(dac0) - 0.8}]
set lane(nref)  [expr {$lane(dac1) - 0.8}]
set lane(pcode) [expr {$lane(nref) - 0.8}]
set lane(dac2)  [expr {$lane(pcode) - 0.8}]
set band4 [expr {$lane(dac2) - 1.2}]

# ------------------------------------------------------------------------------
# DAC stages gm2 and gm0, nfet units
# ------------------------------------------------------------------------------

set dac_pitch [expr {[fw dac_n] + 1.57 + 1.0}]
set d2a_y [expr {$band4 - [fw dac_n] / 2.0 - 0.785}]
set d2b_y [expr {$d2a_y - $dac_pitch}]
set d0a_y [expr {$d2b_y - $dac_pitch}]
set d0b_y [expr {$d0a_y - $dac_pitch}]
unit_row d2a bias_d2a n dac_n $dac1_x $d2a_y $d2a_nets
unit_row d2b bias_d2b n dac_n $dac1_x $d2b_y $d2b_nets
unit_row d0a bias_d0a n dac_n $dac1_x $d0a_y $d0a_nets
unit_row d0b bias_d0b n dac_n $dac1_x $d0b_y $d0b_nets

set ndy(i)  0.9
set ndy(o)  0.3
set ndy(s) -0.3
set ndy(d) -0.9
set x_vss_left $x_vdd

foreach stage {2 0} first {d2a d0a} second {d2b d0b} ex {18.5 10.0} line {21.0 12.4} \
    cells {{25.0 29.0 33.0} {24.0 27.5 31.0}} sw {38.0 35.0} {
    set nets_a [set ${first}_nets]
    set nets_b [set ${second}_nets]
    foreach group {i o s} x $cells {
        put d${stage}${group}c bias_dcas_n n dcas_n 2 $x [geo $second y]
    }
    put d${stage}sw bias_sw_n n sw_n 1 $sw [expr {[geo $second y] + $ndy(d) + 0.3}]
    set k 0
    foreach group {i o s} {
        set xe [expr {$ex + 0.8 * $k}]
        set key d${stage}${group}c
        set ya [unit_track $first $nets_a $group $ndy($group) $xe]
        set yb [unit_track $second $nets_b $group $ndy($group) [dx $key 0]]
        across $yb $xe [dx $key 0]
        track $key {0 2} $ndy($group)
        via $xe $ya 2 3
        via $xe $yb 2 3
        up $xe $ya $yb
        incr k
    }
    set yd [expr {[geo $second y] + $ndy(d)}]
    foreach group {i o s} {via [dx d${stage}${group}c 1] $yd 1 2}

    # gate line of the stage, onto the input cascode's drain
    foreach key [list $first $second] {
        set kk [expr {[geo $key nf] - 2}]
        set y [pad_y $key 1]
        via [gx $key $kk] $y 1 2
        via $line $y 2 3
        across $y [gx $key $kk] $line
    }
    via $line $yd 2 3
    across $yd $line [dx d${stage}ic 1]
    up $line [pad_y $first 1] $yd

    # switched group through the switch
    via [dx d${stage}sw 0] $yd 1 2
    across $yd [dx d${stage}sc 1] [dx d${stage}sw 0]

    # supply straps and rails to the left trunk
    foreach key [list $first $second] nets [list $nets_a $nets_b] {
        unit_track $key $nets V -1.5
        set y [rim_y $key -1]
        across $y $x_vss_left [rim_x $key 1]
        via $x_vss_left $y 2 3
        foreach x {-50 -24 2} {via $x $y 1 2}
    }

    # ncas bar of the stage's cascodes
    set y [pad_y d${stage}ic 1]
    hbar m1 $y [gx d${stage}ic 0] 34.0 0.23
    set ncas_bar($stage) $y
    foreach key [list d${stage}ic d${stage}oc d${stage}sc] {via [geo $key x] [rim_y $key -1] 1 2}
    set y [rim_y d${stage}ic -1]
    set tap [expr {$stage == 2 ? 15.0 : 4.0}]
    across $y $tap [expr {$stage == 2 ? 40.2 : $sw}]
    via $sw [rim_y d${stage}sw -1] 1 2
    vbar m2 $tap $y [rim_y $second -1] 0.34
}

# switch outputs, the switch gates as ports
foreach key {d2sw d0sw} {via [dx $key 1] [expr {[geo $key y] + 0.3}] 1 3}
foreach stage {2 0} {
    set y [pad_y d${stage}sw 1]
    set x [expr {[gx d${stage}sw 0] - 1.2}]
    hbar m1 $y $x [gx d${stage}sw 0] 0.23
    via $x $y 1 2
    label_at gm$stage m2 $x $y
    pad_fill d${stage}sw -1
}
pad_fill d1sw -1
pad_fill gm1p 1

# dac2 from Xdacp2 into the gm2 line
via $out(dac) [expr {$legs_cas_y - 3}] 1 3
up $out(dac) [expr {$legs_cas_y - 3}] $lane(dac2)
via $out(dac) $lane(dac2) 3 4
via 21.0 $lane(dac2) 3 4
across $lane(dac2) 21.0 $out(dac) m4
up 21.0 $lane(dac2) [pad_y d2a 1]

# dac1 from Xd1ic to Xd2oc and the gm2 switch
via $dac1_line $lane(dac1) 3 4
up $dac1_line [expr {$dac1b_y - 2}] $lane(dac1)
set yd [expr {$d2b_y + $ndy(d)}]
foreach x [list [dx d2oc 1] [dx d2sw 1]] y [list $yd [expr {[geo d2sw y] + 0.3}]] {
    via $x $y 1 3
    up $x $y $lane(dac1)
    via $x $lane(dac1) 3 4
}
across $lane(dac1) $dac1_line [dx d2sw 1] m4

# dac0 from Xd1oc and the gm1 switch to the gm0 line
via [dx d1oc 1] [expr {$dac1b_y - 2}] 2 3
set xs [dx d1sw 1]
up [dx d1oc 1] [expr {$dac1b_y - 2}] $lane(dac0)
up $xs [expr {$dac1b_y - 1.0}] $lane(dac0)
foreach x [list [dx d1oc 1] $xs 12.4] {via $x $lane(dac0) 3 4}
across $lane(dac0) 12.4 $xs m4
up 12.4 $lane(dac0) [pad_y d0a 1]

# pcode from Xpcodp2 to Xd0oc and the gm0 switch
set yd [expr {$d0b_y + $ndy(d)}]
foreach x [list [dx d0oc 1] [dx d0sw 1]] y [list $yd [expr {[geo d0sw y] + 0.3}]] {
    via $x $y 1 3
    up $x $y $lane(pcode)
    via $x $lane(pcode) 3 4
}
up $out(pcode) [expr {$legs_cas_y - 3}] $lane(pcode)
via $out(pcode) $lane(pcode) 3 4
across $lane(pcode) [dx d0oc 1] $out(pcode) m4

# ncas onto both cascode bars
foreach stage {2 0} {
    stack 34.0 $ncas_bar($stage) 1 4
    via $ncas_x $ncas_bar($stage) 3 4
    across $ncas_bar($stage) 34.0 $ncas_x m4
}

# ------------------------------------------------------------------------------
# gm1 inverter
# ------------------------------------------------------------------------------

set gm1n_y [expr {$band4 - 0.21 - 0.785}]
put gm1n bias_inv_n n inv_n 1 [geo gm1p x] $gm1n_y
ring_tie gm1n 0
ring_tie gm1p 0
pad_fill gm1n -1
set xg [gx gm1p 0]
via $xg [pad_y gm1p -1] 1 2
via $xg [pad_y gm1n 1] 1 2
vbar m2 $xg [pad_y gm1n 1] [pad_y gm1p -1] 0.26
label_at gm1 m2 $xg [expr {([pad_y gm1n 1] + [pad_y gm1p -1]) / 2.0}]
set xn [dx gm1p 1]
via $xn [expr {[geo gm1p y] + 0.2}] 1 3
via $xn [expr {$gm1n_y - 0.1}] 1 3
up $xn [pad_y d1sw 1] [expr {$gm1n_y - 0.1}]
via 40.2 [rim_y gm1n -1] 1 2
vbar m2 40.2 [rim_y d2ic -1] [rim_y gm1n -1] 0.34
set y [pad_y d1sw 1]
via [gx d1sw 0] $y 1 2
via $xn $y 2 3
across $y [gx d1sw 0] $xn

# ------------------------------------------------------------------------------
# ncode and nref legs
# ------------------------------------------------------------------------------

set ncode_y [expr {$band4 - [fw code_n] / 2.0 - 0.785}]
set lk_y    [expr {$ncode_y - [fw code_n] / 2.0 - 0.785 - 1.5 - [fw cas_n] / 2.0 - 0.785}]
set nref_y  [expr {$lk_y - [fw cas_n] / 2.0 - 0.785 - 1.5 - [fw ref_n] / 2.0 - 0.785}]
set lr_y    [expr {$nref_y - [fw ref_n] / 2.0 - 0.785 - 1.5 - [fw cas_n] / 2.0 - 0.785}]
unit_row ncr bias_ncode n code_n 62.0 $ncode_y $ncode_nets
unit_row nrr bias_nref n ref_n 60.0 $nref_y $nref_nets
foreach row {ncr nrr} nets [list $ncode_nets $nref_nets] prefix {lk lr} cy [list $lk_y $lr_y] \
    names {{p1 n p2} {a n b}} {
    unit_track $row $nets V -[expr {[geo $row fw] / 2.0 - 0.6}]
    foreach name $names {
        set j [expr {2 + 2 * [lsearch $names $name]}]
        set x [dx $row $j]
        put ${prefix}_$name bias_cas_n n cas_n 2 [expr {$x + 0.79}] $cy
        set y [expr {[geo $row y] - [geo $row fw] / 2.0 + 1.2}]
        via $x $y 1 3
        set yc [track ${prefix}_$name {0 2} 1.5]
        via $x $yc 2 3
        up $x $y $yc
        via [dx ${prefix}_$name 1] [expr {$cy - 1.5}] 1 3
    }
    set y [pad_y ${prefix}_[lindex $names 0] 1]
    set last ${prefix}_[lindex $names end]
    hbar m1 $y [gx ${prefix}_[lindex $names 0] 0] [expr {max($ncas_x, [gx $last 1])}] 0.23
    via $ncas_x $y 1 3
    set y [rim_y $row -1]
    across $y [rim_x $row -1] $x_vss
    via $x_vss $y 2 3
    set y [rim_y ${prefix}_[lindex $names 0] -1]
    across $y [geo ${prefix}_[lindex $names 0] x] $x_vss
    via $x_vss $y 2 3
    foreach name $names {via [geo ${prefix}_$name x] $y 1 2}
}
foreach x [list [expr {[rim_x ncr -1] + 1}] [expr {[rim_x ncr 1] - 1}]] {via $x [rim_y ncr -1] 1 2}
foreach x [list [expr {[rim_x nrr -1] + 1}] [expr {[rim_x nrr 1] - 1}]] {via $x [rim_y nrr -1] 1 2}
gates ncr 1 6 1
gates nrr 1 6 1

# ncode from Xncodp2 and Xncodn2, nref from Xnrefp2 and Xnrefn2
up $out(ncode) [expr {$legs_cas_y - 3}] [pad_y ncr 1]
via $out(ncode) [pad_y ncr 1] 1 3
set x [dx lk_n 1]
up $x [expr {$lk_y - 1.5}] [pad_y ncr 1]
via $x [pad_y ncr 1] 1 3
via $out(nref) [expr {$legs_cas_y - 3}] 1 3
up $out(nref) [expr {$legs_cas_y - 3}] $lane(nref)
set nref_x 58.0
via $out(nref) $lane(nref) 3 4
via $nref_x $lane(nref) 3 4
across $lane(nref) $out(nref) $nref_x m4
up $nref_x $lane(nref) [pad_y nrr 1]
via $nref_x [pad_y nrr 1] 1 3
set x [dx lr_n 1]
up $x [expr {$lr_y - 1.5}] [pad_y nrr 1]
via $x [pad_y nrr 1] 1 3

# sink leg outputs
foreach key {lk_p1 lk_p2 lr_a lr_b} port {ibp1 ibp2 icb1 icb2} {
    set x [dx $key 1]
    set y [expr {[geo $key y] - 1.5}]
    up $x $y [expr {$y - 2.5}]
    label_at $port m3 $x [expr {$y - 2.5}]
}

# ncas down the right side
up $ncas_x [pad_y core2n -1] [pad_y lr_a 1]

# ------------------------------------------------------------------------------
# VCM replica and its filter MIM
# ------------------------------------------------------------------------------

# vcm_s from Xrcm, Xcmfp2 and Xcmfp4 on one m4 line under the leg cascodes
set vcms_x [expr {$rcm_x - $rcm_pad}]
set vcms_y [expr {$out_y - 0.9}]
via $vcms_x $res_y 1 3
foreach x [list $out(cmf1) $out(cmf2)] {
    up $x [expr {$legs_cas_y - 3}] $vcms_y
    via $x $vcms_y 3 4
}
via $vcms_x $vcms_y 3 4
across $vcms_y $out(cmf1) $out(cmf2) m4

# four units in a row under the DAC, top plates joined on m4 and bottom
# plates merged on m3, kept 1.34 um clear of every other m3
set ccm_pitch [expr {$ccm_side + 1.67}]
set ccm_half  [expr {$ccm_side / 2.0}]
set ccm_x [expr {$x_vdd + 4.05 + 0.2 + $ccm_half}]
set ccm_y [expr {[rim_y d0b -1] - 1.9 - $ccm_half}]
for {set i 0} {$i < 4} {incr i} {
    place_mim bias_ccm $ccm_side [expr {$ccm_x + $i * $ccm_pitch}] $ccm_y
}
set ccm_end [expr {$ccm_x + 3 * $ccm_pitch}]
hbar m4 $ccm_y $ccm_x $ccm_end 1.0
hbar m3 $ccm_y $x_vss_left $ccm_x 1.0

# Xrep beside the MIMs, its source on vcm_s, drain and gate on vcm
set rep_y [expr {$ccm_y + $ccm_half - 1.0}]
put rep bias_rep n rep_n 1 [expr {$ccm_end + $ccm_half + 1.66 + 3.0}] $rep_y
diode rep 0 1 1
set jog_y [expr {[rim_y d0b -1] - 0.3}]
via $vcms_x $jog_y 3 4
via [dx rep 0] $jog_y 3 4
across $jog_y $vcms_x [dx rep 0] m4
up $vcms_x $res_y $jog_y
via [dx rep 0] [expr {$rep_y + 0.3}] 1 3
up [dx rep 0] $jog_y [expr {$rep_y + 0.3}]
set vcm_x [dx rep 1]
via $vcm_x [expr {$rep_y - 0.3}] 1 3
hbar m4 $ccm_y $ccm_end $vcm_x 1.0
via $vcm_x $ccm_y 3 4

# Xrep's ring onto the bottom plates
set y [rim_y rep -1]
set x [expr {$ccm_end + $ccm_half + 1.66 - 0.25}]
via [geo rep x] $y 1 2
via $x $y 2 3
across $y $x [geo rep x]

# vcm from Xrepp2 round the right side and under the cell
set bottom [expr {$ccm_y - $ccm_half - 0.2 - 1.5}]
set vcm_lane [expr {$bottom + 0.5}]
up $out(rep) [expr {$legs_cas_y - 3}] $vcm_lane
via $out(rep) $vcm_lane 3 4
via $vcm_x $vcm_lane 3 4
across $vcm_lane $vcm_x $out(rep) m4
up $vcm_x [expr {$rep_y - 0.3}] $vcm_lane
label_at vcm m3 $vcm_x [expr {$vcm_lane + 1.0}]

# ------------------------------------------------------------------------------
# Supply trunks and wells
# ------------------------------------------------------------------------------

set vss_bottom [expr {$bottom - 0.5}]
up $x_vdd $vdd_top [expr {[geo d1b y] - 4}]
up $x_vss [pad_y kickp -1] $vss_bottom
up $x_vss_left $vss_bottom [rim_y d2a -1]
across $vss_bottom $x_vss_left $x_vss
foreach x [list $x_vss_left $x_vss] {via $x $vss_bottom 2 3}
label_at vdd m3 $x_vdd 0
label_at vss m3 $x_vss [geo nb y]

rect nwell [expr {[rim_x cp1 -1] - 0.3}] [expr {[rim_y corec1 -1] - 0.3}] \
    [expr {[rim_x np1 1] + 0.3}] [expr {$vdd_top + 0.3}]
rect nwell [expr {[rim_x d1a -1] - 0.3}] [expr {[rim_y d1b -1] - 0.3}] \
    [expr {[rim_x legs 1] + 0.3}] [expr {$vdd_legs + 0.3}]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/arita_bias.gds
quit -noprompt
