# ==============================================================================
# arita_tank_lin.tcl   Layout of the ARITA linear second tank
# ==============================================================================

source layout/common.tcl
set top arita_tank_lin

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Total width, length and finger width in um. The source row holds Xp_sa and
# Xp_sb as one run of fingers, so its count is even on each side of the load.
#                  w      l      finger
array set size {
    pair        {  10     1      10    }
    tail        {  80     0.5    10    }
    load        { 200     0.35   20    }
    load_cas    { 100     0.18   20    }
    source      {1600     0.35   20    }
    source_cas  { 800     0.18   20    }
    m4          {  66     0.15   33    }
    m3          {  33     0.15   16.5  }
    switch      {   5     0.15   5     }
    pullup      {   0.42  8       0.42 }
    deg1        {   2     0.15   2     }
    deg2        {   2     0.15   2     }
    deg3        {   4     0.15   4     }
}

# res_high_po body lengths in um, 0.35 um wide
array set res {
    d0     4.63
    d1    35.70
    d2    17.70
    d3     8.20
    n1   199.0
}

# MIM sides in um
array set mim {
    c1      6.6
    cff     2.7
    unit    3.9
    ngate  22.0
    shunt  16.0
    pcas   22.0
}

# bank units, top row first: binary group or d for a dummy
set bank_map {
    {2 3 3 2}
    {3 d 1 3}
    {3 1 0 3}
    {2 3 3 2}
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

set half_source [expr {[nf source] / 2}]
set half_cas    [expr {[nf source_cas] / 2}]
set row_nf      [expr {[nf source] + [nf load]}]

# Each pair device has a cell and ring of its own, because the split sources
# leave no diffusion that two neighbouring fingers could share.
nmos tank_lin_pair   pair       1             diffcov 40 viadrn 40 viasrc 40
nmos tank_lin_tail   tail       [nf tail]     diffcov 40 viadrn 40 viasrc 40
nmos tank_lin_m3     m3         [nf m3]       diffcov 40 viadrn 30 viasrc 30
nmos tank_lin_m4     m4         [nf m4]       diffcov 30 viadrn 0  viasrc 20
pmos tank_lin_source source     $row_nf                  viadrn -40 viasrc +40
pmos tank_lin_cas    source_cas $half_cas     diffcov 40 viadrn 30 viasrc 30
pmos tank_lin_lcas   load_cas   [nf load_cas] diffcov 40 viadrn 30 viasrc 30
pmos tank_lin_pullup pullup     1

set sw_eff 0.35
foreach g {0 1 2 3} {
    nmos tank_lin_switch$g switch [expr {1 << $g}] min_effl $sw_eff min_allc 0
}
foreach k {1 2 3} {nmos tank_lin_dsw$k deg$k 1}

# Each degeneration segment is one cell with its two halves side by side and
# a dummy either side.
foreach k {0 1 2 3} {
    device tank_lin_r_d$k sky130_fd_pr__res_high_po_0p35 l $res(d$k) nx 4 viagt 100 viagb 100
}
device tank_lin_r_n1 sky130_fd_pr__res_high_po_0p35 l $res(n1) nx 3 viagt 100 viagb 100

foreach name {c1 cff ngate shunt pcas} {
    device tank_lin_$name sky130_fd_pr__cap_mim_m3_1 w $mim($name) l $mim($name)
}
device tank_lin_unit sky130_fd_pr__cap_mim_m3_1 w $mim(unit) l $mim(unit)
device tank_lin_dummy sky130_fd_pr__cap_mim_m3_1 w $mim(unit) l $mim(unit)

# A used bank unit loses the generator's m4 bottom-plate contact so that m4
# is free for the tank. A dummy keeps it and shorts both plates.
set unit_right [expr {$mim(unit) / 2.0 - 0.73}]
load tank_lin_unit
box values [expr {$unit_right + 1.1}]um -4um [expr {$unit_right + 1.7}]um 4um
erase m4
erase via3
load tank_lin_dummy
rect m4 [expr {$unit_right - 0.5}] -1 [expr {$unit_right + 1.4}] 1

load $top

# two MIMs in a column at x, top plates joined on m4 down the centre and
# bottom plates joined on m3 across the gap; returns that m3 bar's x, from
# which the caller routes the bottom plates
proc mim_pair {cell side x y1 y2} {
    place_mim $cell $side $x $y1
    place_mim $cell $side $x $y2
    vbar m4 $x $y1 $y2 1.0
    set bottom_x [expr {$x - 6.0}]
    vbar m3 $bottom_x [expr {min($y1, $y2) + $side / 2.0}] \
        [expr {max($y1, $y2) - $side / 2.0}] 1.0
    return $bottom_x
}

# ------------------------------------------------------------------------------
# Pair, tail, M3 and M4 on one axis
# ------------------------------------------------------------------------------

# pair ABBA: Xn_m1a, Xn_m2a, Xn_m2b, Xn_m1b
set gap        0.8
set pair_l     [l pair]
set pair_cell  [ring1 $pair_l]
set pair_pitch [expr {2 * $pair_cell + $gap}]
set pair_r     [expr {1.5 * $pair_pitch + $pair_cell}]
foreach k {0 1 2 3} {set px($k) [expr {($k - 1.5) * $pair_pitch}]}

set tail_nf [nf tail]
set tail_l  [l tail]
set tail_r  [ring $tail_nf $tail_l]
set tail_x  [expr {$pair_r + $gap + $tail_r}]
set m3_r    [ring [nf m3] [l m3]]
set m3_x    [expr {-$pair_r - $gap - $m3_r}]
set m4_r    [ring [nf m4] [l m4]]
set m4_x    [expr {$m3_x - $m3_r - $gap - $m4_r}]
set pair_pad [pad_dy n [fw pair]]
set m4_pad   [pad_dy n [fw m4]]
set m3_pad   [pad_dy n [fw m3]]
set n_ring   [ring_dy n [fw pair]]
set m4_ring  [ring_dy n [fw m4]]

foreach k {0 1 2 3} {place tank_lin_pair $px($k) 0}
place tank_lin_tail $tail_x 0
place tank_lin_m3 $m3_x 0
place tank_lin_m4 $m4_x 0

# source drops to the degeneration network, right of the tail
set src_a_x [expr {$tail_x + $tail_r + 0.7}]
set src_b_x [expr {$src_a_x + 1.0}]
set vdd_bar   1.0
set n1_bar    0.0
set src_b_bar -0.6
set src_a_bar -1.2

# pair diffusions
set vdd_l [sd1 $px(0) $pair_l 0]
set vdd_r [sd1 $px(3) $pair_l 1]
foreach x [list $vdd_l $vdd_r] {via $x $vdd_bar 1 2}
hbar m2 $vdd_bar $vdd_l $vdd_r 0.26
foreach x [list [sd1 $px(1) $pair_l 1] [sd1 $px(2) $pair_l 0]] {via $x $n1_bar 1 2}
hbar m2 $n1_bar [sd1 $px(1) $pair_l 1] [sd1 $px(2) $pair_l 0] 0.26
via 0 $n1_bar 2 3
foreach x [list [sd1 $px(1) $pair_l 0] [sd1 $px(2) $pair_l 1]] {via $x $src_b_bar 1 2}
foreach x [list [sd1 $px(0) $pair_l 1] [sd1 $px(3) $pair_l 0]] {via $x $src_a_bar 1 2}

# pair gates: A on m2 over the top, B on m2 under the bottom
set a1 $px(0)
set a2 $px(3)
via $a1 $pair_pad 1 2
via $a2 $pair_pad 1 3
hbar m2 $pair_pad $a1 $a2 0.26
foreach k {1 2} {via $px($k) -$pair_pad 1 2}
hbar m2 -$pair_pad $px(1) $px(2) 0.26
label_at vref m2 0 -$pair_pad

# tail: vss on even diffusions, src_a on the left odd ones, src_b on the right
tie [sd $tail_x $tail_nf $tail_l 0] [expr {$tail_x - $tail_r}] -1.5 1.5
tie [sd $tail_x $tail_nf $tail_l $tail_nf] [expr {$tail_x + $tail_r}] -1.5 1.5
for {set j 2} {$j < $tail_nf} {incr j 2} {via [sd $tail_x $tail_nf $tail_l $j] 1 1 2}
hbar m2 1 [sd $tail_x $tail_nf $tail_l 2] [sd $tail_x $tail_nf $tail_l [expr {$tail_nf - 2}]] 0.26
via [sd $tail_x $tail_nf $tail_l 2] $n_ring 1 2
vbar m2 [sd $tail_x $tail_nf $tail_l 2] 1 $n_ring 0.28
for {set j 1} {$j < $tail_nf} {incr j 2} {
    set y [expr {$j < $tail_nf / 2 ? $src_a_bar : $src_b_bar}]
    via [sd $tail_x $tail_nf $tail_l $j] $y 1 2
}
hbar m2 $src_a_bar [sd1 $px(0) $pair_l 1] $src_a_x 0.26
hbar m2 $src_b_bar [sd1 $px(1) $pair_l 0] $src_b_x 0.26
via $src_a_x $src_a_bar 2 3
via $src_b_x $src_b_bar 2 3

set tail_g0 [gate $tail_x $tail_nf $tail_l 0]
set tail_g7 [gate $tail_x $tail_nf $tail_l [expr {$tail_nf - 1}]]
hbar m1 $pair_pad [expr {$tail_g0 - $tail_l / 2.0 + 0.02}] [expr {$tail_g7 + $tail_l / 2.0 - 0.02}] 0.23
label_at ngate m1 $tail_x $pair_pad

# M3 and M4, the cascode node on the middle diffusion of each
set c3 [sd $m3_x [nf m3] [l m3] 1]
set c4 [sd $m4_x [nf m4] [l m4] 1]
via $c3 -1 1 2
via $c4 -1 1 2
hbar m2 -1 $c4 $c3 0.26
tie [sd $m4_x [nf m4] [l m4] 0] [expr {$m4_x - $m4_r}] -2.5 2.5
tie [sd $m4_x [nf m4] [l m4] 2] [expr {$m4_x + $m4_r}] -2.5 2.5

# M3 drains to the tank, rising between M3 and the pair
set m3_drop [expr {-$pair_r - $gap / 2.0}]
foreach j {0 2} {via [sd $m3_x [nf m3] [l m3] $j] 1 1 2}
hbar m2 1 [sd $m3_x [nf m3] [l m3] 0] $m3_drop 0.26
via $m3_drop 1 2 3

# M3 gates (ncas), contacted on alternate ends
set g30 [gate $m3_x [nf m3] [l m3] 0]
set g31 [gate $m3_x [nf m3] [l m3] 1]
via $g30 -$m3_pad 1 3
via $g31 $m3_pad 1 3
rect m3 [expr {$g30 - 0.19}] -$m3_pad [expr {$g31 + 0.19}] $m3_pad
label_at ncas m3 $m3_x 0

# ------------------------------------------------------------------------------
# pfet load and source rows
# ------------------------------------------------------------------------------

set cas_l   [l source_cas]
set src_l   [l source]
set cas_w   [fw source_cas]
set src_w   [fw source]
set lcas_nf [nf load_cas]
set lcas_r  [ring $lcas_nf $cas_l]
set cas_r   [ring $half_cas $cas_l]
set cas_x   [expr {$lcas_r + $gap + $cas_r}]
set cas_y   [expr {$m4_ring + 0.2 + 2.0 + $cas_w / 2.0 + 0.83}]
set src_y   [expr {$cas_y + $cas_w / 2.0 + $src_w / 2.0 + 1.66 + $gap}]
set src_r   [ring $row_nf $src_l]
set cas_pad [expr {$cas_w / 2.0 + 0.32}]
set src_pad [expr {$src_w / 2.0 + 0.32}]

place tank_lin_lcas 0 $cas_y
place tank_lin_cas -$cas_x $cas_y
place tank_lin_cas $cas_x $cas_y
place tank_lin_source 0 $src_y

# source row: vdd on even diffusions, load in the middle
tie [sd 0 $row_nf $src_l 0] -$src_r [expr {$src_y - 9}] [expr {$src_y + 9}]
tie [sd 0 $row_nf $src_l $row_nf] $src_r [expr {$src_y - 9}] [expr {$src_y + 9}]
set strap_y [expr {$src_y + 6}]
for {set j 2} {$j < $row_nf} {incr j 2} {via [sd 0 $row_nf $src_l $j] $strap_y 1 2}
hbar m2 $strap_y [sd 0 $row_nf $src_l 2] [sd 0 $row_nf $src_l [expr {$row_nf - 2}]]
foreach j [list 2 [expr {$row_nf - 2}]] {
    set x [sd 0 $row_nf $src_l $j]
    via $x [expr {$src_y + $src_w / 2.0 + 0.83}] 1 2
    vbar m2 $x $strap_y [expr {$src_y + $src_w / 2.0 + 0.83}] 0.28
}
set tp_y [expr {$src_y - 4}]
set np_y [expr {$src_y - 7}]
for {set j 1} {$j < $row_nf} {incr j 2} {
    set x [sd 0 $row_nf $src_l $j]
    if {$j > $half_source && $j < $half_source + [nf load]} {
        via $x $np_y 1 2
    } else {
        via $x $tp_y 1 2
    }
}
hbar m2 $tp_y [sd 0 $row_nf $src_l 1] [sd 0 $row_nf $src_l [expr {$row_nf - 1}]]
hbar m2 $np_y [sd 0 $row_nf $src_l [expr {$half_source + 1}]] \
    [sd 0 $row_nf $src_l [expr {$half_source + [nf load] - 1}]]
foreach y [list [expr {$src_y + $src_pad}] [expr {$src_y - $src_pad}]] {
    hbar m1 $y [gate 0 $row_nf $src_l 0] [gate 0 $row_nf $src_l [expr {$row_nf - 1}]] 0.23
}
label_at pgate m1 0 [expr {$src_y + $src_pad}]

# cascode row: load cascode in the middle (n1 on even diffusions), source
# cascode halves either side (tank on odd diffusions)
set n1_y [expr {$cas_y - 1.5}]
set np2_y [expr {$cas_y + 0.8}]
for {set j 0} {$j <= $lcas_nf} {incr j} {
    set x [sd 0 $lcas_nf $cas_l $j]
    if {$j % 2 == 0} {via $x $n1_y 1 2} else {via $x $np2_y 1 2}
}
hbar m2 $n1_y [sd 0 $lcas_nf $cas_l 0] [sd 0 $lcas_nf $cas_l [expr {$lcas_nf - $lcas_nf % 2}]] 0.26
hbar m2 $np2_y [sd 0 $lcas_nf $cas_l 1] [sd 0 $lcas_nf $cas_l [expr {$lcas_nf - 1 + $lcas_nf % 2}]]
set np_x 0.5
via $np_x $np2_y 2 3
via $np_x $np_y 2 3
vbar m3 $np_x $np2_y $np_y

set tk_y [expr {$cas_y - 1.5}]
set tp2_y [expr {$cas_y + 2.2}]
foreach side {-1 1} {
    set x0 [expr {$side * $cas_x}]
    for {set j 0} {$j <= $half_cas} {incr j} {
        set x [sd $x0 $half_cas $cas_l $j]
        if {$j % 2} {via $x $tk_y 1 2} else {via $x $tp2_y 1 2}
    }
    hbar m2 $tk_y [sd $x0 $half_cas $cas_l 1] [sd $x0 $half_cas $cas_l [expr {$half_cas - 1}]]
    via $x0 $tp2_y 2 3
    via $x0 $tp_y 2 3
    vbar m3 $x0 $tp2_y $tp_y
}
hbar m2 $tp2_y [sd -$cas_x $half_cas $cas_l 0] [sd $cas_x $half_cas $cas_l $half_cas]

# cascode gates (pcas) alternate ends, joined beyond the row's right side
set pc_x [expr {$cas_x + $cas_r + 0.8}]
foreach y [list [expr {$cas_y + $cas_pad}] [expr {$cas_y - $cas_pad}]] sign {1 -1} {
    foreach x0 [list -$cas_x 0 $cas_x] n [list $half_cas $lcas_nf $half_cas] {
        set first [expr {$sign > 0 ? 1 : 0}]
        for {set k $first} {$k < $n} {incr k 2} {via [gate $x0 $n $cas_l $k] $y 1 2}
    }
    hbar m2 $y [gate -$cas_x $half_cas $cas_l 0] $pc_x 0.26
    via $pc_x $y 2 3
}
vbar m3 $pc_x [expr {$cas_y - $cas_pad}] [expr {$cas_y + $cas_pad}]
label_at pcas m3 $pc_x $cas_y

# ------------------------------------------------------------------------------
# Node 1, C1 and Cff
# ------------------------------------------------------------------------------

# n1 rises from the pair's drains to the load cascode
vbar m3 0 $n1_bar $n1_y
via 0 $n1_y 2 3

# M4 gates: top contact from the n1 line, bottom one round M4's outer side
set n1_x [expr {$m4_x - $m4_r - 0.6}]
set g40 [gate $m4_x [nf m4] [l m4] 0]
set g41 [gate $m4_x [nf m4] [l m4] 1]
via $g41 $m4_pad 1 2
via $g40 -$m4_pad 1 2
hbar m2 -$m4_pad $n1_x $g40 0.26
via 0 $m4_pad 2 3
via $n1_x $m4_pad 2 3
via $n1_x -$m4_pad 2 3
vbar m3 $n1_x -$m4_pad $m4_pad

# C1, mirrored so that its bottom-plate contact faces away from n1
set c1_half [expr {$mim(c1) / 2.0}]
set c1_x [expr {$n1_x - 1.61 - $c1_half}]
place_mim tank_lin_c1 $mim(c1) $c1_x 0 h
set c1_plate [expr {$c1_x + $c1_half - 0.195}]
rect m4 [expr {$c1_plate - 0.5}] -1 [expr {$n1_x + 0.165}] 1
via $n1_x 0 3 4

# Cff between the tank line and n1, its bottom plate on the n1 riser
set tank_y [expr {$n_ring + 1.1}]
set cff_half [expr {$mim(cff) / 2.0}]
set cff_x [expr {0.3 + $cff_half}]
set cff_y [expr {$tank_y + 0.16 + 1.4 + $cff_half}]
place_mim tank_lin_cff $mim(cff) $cff_x $cff_y
rect m4 [expr {$cff_x - 0.5}] $tank_y [expr {$cff_x + 0.5}] $cff_y

# ------------------------------------------------------------------------------
# Tank line
# ------------------------------------------------------------------------------

# The left riser is M3's drain line, clear of the ncas plate.
set tank_right [expr {$cas_x + 1.5}]
hbar m4 $tank_y $m3_drop $tank_right 0.5
vbar m3 $m3_drop 1 $tank_y
foreach x [list $m3_drop $tank_right] {
    via $x $tank_y 3 4
    vbar m3 $x $tank_y $tk_y
    via $x $tk_y 2 3
}
via $a2 $tank_y 3 4
vbar m3 $a2 $pair_pad $tank_y

# ------------------------------------------------------------------------------
# Supplies over the axis
# ------------------------------------------------------------------------------

# bank grid, tank spine and the supply trunks left of the bank
set pitch_x [expr {$mim(unit) + 3.07}]
set pitch_y [expr {$mim(unit) + 1.67}]
set spine_x 2.9
set bank_x  [expr {$spine_x - 5 * $pitch_x - 5.2}]
set vss_x   [expr {$bank_x - $mim(unit) / 2.0 - 1.34 - 0.5}]
set vdd_x   [expr {$vss_x - 1.0}]

# one nwell over each pfet group
set cas_ring [expr {$cas_w / 2.0 + 0.83}]
set src_ring [expr {$src_w / 2.0 + 0.83}]
rect nwell [expr {-$src_r - 0.5}] [expr {$cas_y - $cas_ring - 0.5}] \
    [expr {$src_r + 0.5}] [expr {$src_y + $src_ring + 0.5}]

# vdd: cascode ring tops, source ring bottom, pair drains
set vdd_y [expr {$cas_y + $cas_ring}]
foreach x [list -$cas_x 0 $cas_x] {via $x $vdd_y 1 2}
hbar m2 $vdd_y $vdd_x $cas_x 0.26
label_at vdd m2 [expr {-$cas_x - 1}] $vdd_y
foreach x [list -$cas_x $cas_x] {
    via $x [expr {$src_y - $src_ring}] 1 2
    vbar m2 $x $vdd_y [expr {$src_y - $src_ring}] 0.28
}
via $vdd_l $vdd_bar 2 3
vbar m3 $vdd_l $vdd_bar [expr {$cas_y - $cas_ring}]
via $vdd_l [expr {$cas_y - $cas_ring}] 1 3

# vss: nfet ring bottoms
set vss_y -$n_ring
set m4_tap [expr {$m4_x + 0.5}]
foreach x [list $m3_x $px(0) $px(1) $px(2) $px(3) $tail_x] {via $x $vss_y 1 2}
via $m4_tap -$m4_ring 1 2
vbar m2 $m4_tap -$m4_ring $vss_y 0.28
hbar m2 $vss_y $m4_tap $tail_x 0.26
label_at vss m2 [expr {$tail_x - 1}] $vss_y

# C1 bottom plate and the vss rail under the axis
set rail_y [expr {-$m4_ring - 1.2}]
vbar m3 $c1_x -$c1_half $rail_y
via $m4_tap $rail_y 2 3
vbar m2 $m4_tap $rail_y -$m4_ring 0.28

# ------------------------------------------------------------------------------
# Degeneration network
# ------------------------------------------------------------------------------

# Segments run along x with src_a and src_b on their right heads, which line
# up on one column next to the source drops. Each switch sits left of its
# segment, between the two halves' left heads.
set head_r   [expr {$src_a_x - 3.0}]
set deg_ring [expr {1.5 * 0.83 + 0.74}]
set deg_y0   [expr {$rail_y - 1.3 - $deg_ring}]
set deg_step 6.0
set ring_r   [ring_side_x [expr {$head_r - 1.0}] 0 1]

foreach k {0 3 2 1} i {0 1 2 3} {
    set length $res(d$k)
    set x [expr {$head_r - $length / 2.0 - 1.0}]
    set y [expr {$deg_y0 - $i * $deg_step}]
    set deg_x($k) $x
    set deg_y($k) $y
    place tank_lin_r_d$k $x $y 90
    foreach s {0 3} {
        foreach side {-1 1} {tie_head $x $length [segment_y $y 4 $s] $side}
    }
    set ya [segment_y $y 4 1]
    set yb [segment_y $y 4 2]

    # right heads to the source drops
    set hx [expr {$head_r - 0.4}]
    via $hx $ya 1 2
    via $hx $yb 1 2
    hbar m2 $ya $hx $src_a_x 0.26
    hbar m2 $yb $hx $src_b_x 0.26
    via $src_a_x $ya 2 3
    via $src_b_x $yb 2 3

    # left heads: joined for the base, through the switch for the others
    set left [head_x $x $length -1]
    if {$k == 0} {
        rect m1 [expr {$left - 0.8}] [expr {$ya - 0.125}] [expr {$left + 0.8}] [expr {$yb + 0.125}]
        continue
    }
    set sw_l  [l deg$k]
    set ring_l [ring_side_x $x $length -1]
    set dx [expr {$ring_l - $gap - [ring1 $sw_l]}]
    place tank_lin_dsw$k $dx $y
    set ja [sd1 $dx $sw_l 0]
    set jb [sd1 $dx $sw_l 1]
    via [expr {$left + 0.4}] $ya 1 2
    via [expr {$left + 0.4}] $yb 1 2
    via $ja $ya 1 2
    via $jb $yb 1 2
    hbar m2 $ya $ja [expr {$left + 0.4}] 0.26
    hbar m2 $yb $jb [expr {$left + 0.4}] 0.26

    # gate pin and the switch's ring to the segment's ring
    set pad_y [expr {$y + [pad_dy n [fw deg$k]]}]
    pad_m1 $dx $pad_y
    pad_m1 $dx [expr {$y - [pad_dy n [fw deg$k]]}]
    label_at gm[expr {$k - 1}] m1 $dx $pad_y
    hbar m1 [expr {$y - 1.7}] [expr {$dx + [ring1 $sw_l]}] $ring_l 0.23
}
set deg_bottom [expr {$deg_y(1) - $deg_ring}]

# source drops, and the rings' right sides on one m1 line up to the vss rail
vbar m3 $src_a_x $src_a_bar [segment_y $deg_y(1) 4 1] 0.42
vbar m3 $src_b_x $src_b_bar [segment_y $deg_y(1) 4 2] 0.42
vbar m1 $ring_r [expr {$deg_y(0) + $deg_ring}] $deg_bottom 0.23
via $ring_r [expr {$deg_y(0) + $deg_ring}] 1 3
vbar m3 $ring_r [expr {$deg_y(0) + $deg_ring}] $rail_y 0.42

# ------------------------------------------------------------------------------
# Tail gate capacitors
# ------------------------------------------------------------------------------

# two 1 pF units right of the axis, top plates on ngate, bottom plates to the
# degeneration rings
set ng_half [expr {$mim(ngate) / 2.0}]
set ng_x    [expr {$src_b_x + 2.5 + $ng_half}]
set ng_y1   $pair_pad
set ng_y2   [expr {$ng_y1 - $mim(ngate) - 2.2}]
set ng_vss  [mim_pair tank_lin_ngate $mim(ngate) $ng_x $ng_y1 $ng_y2]

set ng_via [expr {$src_b_x + 0.2}]
via $tail_g7 $pair_pad 1 2
hbar m2 $pair_pad $tail_g7 $ng_via 0.26
via $ng_via $pair_pad 2 4
m3_patch $ng_via $pair_pad
hbar m4 $pair_pad $ng_via $ng_x 1.0

vbar m3 $ng_vss [expr {$ng_y2 - $ng_half}] $deg_bottom 1.0
via $ng_vss $deg_bottom 3 4
hbar m4 $deg_bottom $ring_r $ng_vss 0.6
via $ring_r $deg_bottom 1 4
m3_patch $ring_r $deg_bottom

# ------------------------------------------------------------------------------
# Cascode gate capacitors
# ------------------------------------------------------------------------------

# two 1 pF units right of the pfet rows, top plates on pcas, bottom plates to
# the top of the source row's ring, whose sides carry no m1
set pm_half [expr {$mim(pcas) / 2.0}]
set pm_x    [expr {$src_r + 2.0 + $pm_half}]
set pm_y1   $cas_y
set pm_y2   [expr {$pm_y1 + $mim(pcas) + 2.2}]
set pm_vdd  [mim_pair tank_lin_pcas $mim(pcas) $pm_x $pm_y1 $pm_y2]

via $pc_x $cas_y 3 4
hbar m4 $cas_y $pc_x $pm_x 1.0

set pm_tap [expr {$src_r - 0.3}]
set pm_top [expr {$src_y + $src_ring}]
stack $pm_tap $pm_top 1 3
hbar m3 $pm_top $pm_tap $pm_vdd 0.42

# ------------------------------------------------------------------------------
# Bank and tank spine
# ------------------------------------------------------------------------------

set unit_half [expr {$mim(unit) / 2.0}]
set bank_top  [expr {$deg_bottom - 0.8 - 1.65 - $unit_half}]
set bank_y    [expr {$bank_top - 5 * $pitch_y}]

proc unit_xy {i k} {
    list [expr {$::bank_x + $i * $::pitch_x}] [expr {$::bank_y + $k * $::pitch_y}]
}

# groups of each inner column, for the bottom-plate slots
for {set i 1} {$i <= 4} {incr i} {set column($i) {}}
for {set r 0} {$r < 4} {incr r} {
    set row [lindex $bank_map [expr {3 - $r}]]
    for {set c 0} {$c < 4} {incr c} {
        set group [lindex $row $c]
        set i [expr {$c + 1}]
        set unit([expr {$r + 1}],$i) $group
        if {$group ne "d" && $group ni $column($i)} {lappend column($i) $group}
    }
}

set bar_y(1) [expr {$bank_y + 1.5 * $pitch_y}]
set bar_y(2) $bar_y(1)
set bar_y(3) [expr {$bank_y + 3.5 * $pitch_y}]
set bar_y(4) $bar_y(3)
set bus_top [expr {$bank_y - $unit_half - 1.34 - 0.3}]
proc bus_y {g} {expr {$::bus_top - $g * 0.9}}
array set bus_x {}

for {set i 0} {$i < 6} {incr i} {
    for {set k 0} {$k < 6} {incr k} {
        lassign [unit_xy $i $k] x y
        if {![info exists unit($k,$i)]} {
            place_mim tank_lin_dummy $mim(unit) $x $y
            continue
        }
        # The inner dummy's shorted plates go to the tank bar, because a
        # floating net leaves the extracted netlist singular.
        if {$unit($k,$i) eq "d"} {
            place_mim tank_lin_dummy $mim(unit) $x $y
            rect m4 [expr {$x - 0.5}] [expr {min($y, $bar_y($k))}] \
                [expr {$x + 0.5}] [expr {max($y, $bar_y($k))}]
            continue
        }
        set group $unit($k,$i)
        place_mim tank_lin_unit $mim(unit) $x $y
        rect m4 [expr {$x - 0.5}] [expr {min($y, $bar_y($k))}] \
            [expr {$x + 0.5}] [expr {max($y, $bar_y($k))}]
        set slot [expr {$x + $unit_half + 0.47 + 0.5 * [lsearch [lsort $column($i)] $group]}]
        via $slot $y 2 3
        vbar m2 $slot $y [bus_y $group] 0.28
        via $slot [bus_y $group] 2 3
        lappend bus_x($group) $slot
    }
}

# ring dummies joined on m3 and taken to the vss rail
foreach k {0 5} {
    lassign [unit_xy 0 $k] x y
    rect m3 $x [expr {$y - 0.5}] [expr {$x + 5 * $pitch_x}] [expr {$y + 0.5}]
}
foreach i {0 5} {
    lassign [unit_xy $i 0] x y
    rect m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y + 5 * $pitch_y}]
}
vbar m3 $bank_x [expr {$bank_y + 5 * $pitch_y}] $rail_y 1.0

foreach k {1 3} {hbar m4 $bar_y($k) [expr {$bank_x + $pitch_x - 1}] $spine_x 0.6}
vbar m4 $spine_x $bar_y(1) $tank_y 1.0
label_at tank m4 $spine_x [expr {$rail_y + 1}]
hbar m3 $rail_y $vss_x $ring_r 0.42

# ------------------------------------------------------------------------------
# Switches and pull-ups under the bank
# ------------------------------------------------------------------------------

set sw_w    [fw switch]
set sw_y    [expr {[bus_y 3] - 1.2 - $sw_w / 2.0 - 0.9}]
set sw_pad  [expr {$sw_w / 2.0 + 0.275}]
set sw_ring [expr {$sw_w / 2.0 + 0.785}]
set sw_tap  [expr {$sw_w / 2.0 - 0.5}]
set pu_y    [expr {$sw_y - $sw_ring - 4.5}]

# one switch under each inner column, clear of the bottom-plate wires
foreach g {0 1 2 3} {
    set n [expr {1 << $g}]
    set r [ring $n $sw_eff]
    set x [expr {$bank_x + ($g + 1) * $pitch_x - 0.5}]
    set sw_x($g) $x
    place tank_lin_switch$g $x $sw_y
    set sd_x {}
    for {set j 0} {$j <= $n} {incr j} {lappend sd_x [sd $x $n $sw_eff $j]}
    tie [lindex $sd_x 0] [expr {$x - $r}] [expr {$sw_y - $sw_tap}] [expr {$sw_y + $sw_tap}]
    if {$n % 2 == 0} {
        tie [lindex $sd_x end] [expr {$x + $r}] [expr {$sw_y - $sw_tap}] [expr {$sw_y + $sw_tap}]
    }
    for {set j 1} {$j <= $n} {incr j 2} {via [lindex $sd_x $j] [expr {$sw_y + 1.5}] 1 2}
    hbar m2 [expr {$sw_y + 1.5}] [lindex $sd_x 1] [lindex $sd_x [expr {$n - 1 + $n % 2}]]
    set riser [lindex $sd_x 1]
    vbar m2 $riser [expr {$sw_y + 1.5}] [bus_y $g] 0.28
    via $riser [bus_y $g] 2 3
    lappend bus_x($g) $riser
    if {$n > 2} {
        for {set j 2} {$j < $n} {incr j 2} {via [lindex $sd_x $j] [expr {$sw_y - 1.5}] 1 2}
        hbar m2 [expr {$sw_y - 1.5}] [lindex $sd_x 2] [lindex $sd_x [expr {$n - 2}]]
        via [lindex $sd_x 2] [expr {$sw_y - $sw_ring}] 1 2
        vbar m2 [lindex $sd_x 2] [expr {$sw_y - 1.5}] [expr {$sw_y - $sw_ring}] 0.28
    }
    set g0 [gate $x $n $sw_eff 0]
    set g1 [gate $x $n $sw_eff [expr {$n - 1}]]
    foreach y [list [expr {$sw_y + $sw_pad}] [expr {$sw_y - $sw_pad}]] {
        hbar m1 $y [expr {$g0 - 0.2}] [expr {$g1 + 0.2}] 0.23
    }
    label_at c$g m1 [expr {$g0 - 0.25}] [expr {$sw_y - $sw_pad}]
    set gate_x($g) $g1
}

# pull-ups right of the switches, each gate on a track of its own
set pu_r [ring 1 [l pullup]]
set pu_s [expr {[l pullup] / 2.0 + 0.145}]
set pu_pad [pad_dy p [fw pullup]]
set pu_ring [ring_dy p [fw pullup]]
set pu_x0 [expr {$sw_x(3) + $r + $gap + $pu_r}]
foreach g {0 1 2 3} {
    set px_u [expr {$pu_x0 + $g * (2 * $pu_r + $gap)}]
    place tank_lin_pullup $px_u $pu_y
    tie [expr {$px_u - $pu_s}] [expr {$px_u - $pu_r}] [expr {$pu_y - 0.2}] [expr {$pu_y + 0.2}]
    via [expr {$px_u + $pu_s}] $pu_y 1 2
    vbar m2 [expr {$px_u + $pu_s}] $pu_y [bus_y $g] 0.28
    via [expr {$px_u + $pu_s}] [bus_y $g] 2 3
    lappend bus_x($g) [expr {$px_u + $pu_s}]
    set track [expr {$sw_y - $sw_ring - 0.7 - $g * 0.75}]
    via $gate_x($g) [expr {$sw_y - $sw_pad}] 1 2
    vbar m2 $gate_x($g) [expr {$sw_y - $sw_pad}] $track 0.28
    via $gate_x($g) $track 2 3
    set pin [expr {$px_u - 3}]
    hbar m3 $track $gate_x($g) $pin 0.42
    via $pin $track 2 3
    vbar m2 $pin $track [expr {$pu_y + $pu_pad}] 0.28
    via $pin [expr {$pu_y + $pu_pad}] 1 2
    via $px_u [expr {$pu_y - $pu_ring}] 1 2
}
rect nwell [expr {$pu_x0 - $pu_r - 0.5}] [expr {$pu_y - $pu_ring - 0.5}] \
    [expr {$px_u + $pu_r + 0.5}] [expr {$pu_y + $pu_ring + 0.5}]
foreach g {0 1 2 3} {hbar m3 [bus_y $g] [tcl::mathfunc::min {*}$bus_x($g)] [tcl::mathfunc::max {*}$bus_x($g)] 0.42}

# supply trunks left of the bank
hbar m2 [expr {$pu_y - $pu_ring}] $vdd_x $px_u 0.26
via $vdd_x [expr {$pu_y - $pu_ring}] 2 3
via $vdd_x $vdd_y 2 3
vbar m3 $vdd_x [expr {$pu_y - $pu_ring}] $vdd_y
set sw_top [expr {$sw_y + $sw_ring}]
vbar m3 $vss_x $sw_top $rail_y
foreach g {0 1 2 3} {
    set r [ring [expr {1 << $g}] $sw_eff]
    via [expr {$sw_x($g) - $r + 0.4}] $sw_top 1 3
}
hbar m3 $sw_top $vss_x [expr {$sw_x(3) - $r + 0.4}] 0.42

# ------------------------------------------------------------------------------
# Node 1 shunt
# ------------------------------------------------------------------------------

# Xr_n1 runs down the left edge from the top of the cell, its n1 end on a
# line of its own beside the vdd trunk and its far end on the shunt MIM.
set n1_wire [expr {$vdd_x - 0.9}]
set rn_x    [expr {$n1_wire - 0.8 - 2 * 0.83 - 0.5}]
set rn_top  [expr {$src_y + $src_ring}]
set rn_y    [expr {$rn_top - $res(n1) / 2.0 - 2.645}]
place tank_lin_r_n1 $rn_x $rn_y
foreach s {0 2} {
    foreach end {1 -1} {res_tie [expr {$rn_x + ($s - 1) * 0.83}] $rn_y $res(n1) $end}
}

set n1_head [contact_y $rn_y $res(n1) 1]
via $rn_x $n1_head 1 2
hbar m2 $n1_head $rn_x $n1_wire 0.28
via $n1_wire $n1_head 2 3
vbar m3 $n1_wire $n1_head $m4_pad 0.42
via $n1_wire $m4_pad 2 3
hbar m2 $m4_pad $n1_wire 0 0.26

# ring to the vss rail
set rn_ring [expr {$rn_x + 0.83 + 0.74}]
via $rn_ring $rail_y 1 2
hbar m2 $rail_y $rn_ring $vss_x 0.28
via $vss_x $rail_y 2 3

# shunt MIM beside the far end, bottom plate on the vss trunk
set far_head [contact_y $rn_y $res(n1) -1]
set sh_half  [expr {$mim(shunt) / 2.0}]
set sh_x     [expr {$vss_x + $sh_half - 1.0}]
set sh_y     [expr {$far_head + 1.5 + $sh_half}]
place_mim tank_lin_shunt $mim(shunt) $sh_x $sh_y
via $rn_x $far_head 1 4
rect m3 [expr {$rn_x - 0.3}] [expr {$far_head - 0.3}] [expr {$rn_x + 0.3}] [expr {$far_head + 0.3}]
hbar m4 $far_head $rn_x $sh_x 1.0
vbar m4 $sh_x $far_head $sh_y 1.0
vbar m3 $vss_x [expr {$sh_y + $sh_half}] $sw_top 0.42

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/arita_tank_lin.gds
quit -noprompt
