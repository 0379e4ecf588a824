# ==============================================================================
# arita_tank.tcl   Layout of the ARITA active-inductor tank core
# ==============================================================================

source layout/common.tcl
set top arita_tank

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Total width, length and finger width in um. Each source half and the load
# must keep an even finger count, so their outer diffusions stay on vdd.
#                  w      l      finger
array set size {
    pair        {  10     1      10    }
    tail        {  80     0.5    10    }
    load        { 200     0.35   20    }
    load_cas    { 100     0.18   20    }
    source      { 960     0.35   20    }
    source_cas  { 480     0.18   20    }
    m4          {  40     0.15   20    }
    m3          {  20     0.15   10    }
    switch      {  10     0.15   10    }
    pullup      {   0.42  8       0.42 }
}

# MIM sides in um
array set mim {
    c1     10.2
    cff     4.5
    fixed  12.0
    unit    5.5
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

# Contacts and metal cover only part of each source and drain, around the
# height where its strap lands, so that the sensitive nets' strips face their
# neighbours over a few um rather than the whole finger. In the source row the
# odd diffusions keep their metal low (+) and the even ones high (-).
nmos tank_pair   pair       6             diffcov 40 viadrn 30 viasrc 30
nmos tank_tail   tail       [nf tail]     diffcov 40 viadrn 30 viasrc 30
nmos tank_m3     m3         [nf m3]       diffcov 40 viadrn 30 viasrc 30
nmos tank_m4     m4         [nf m4]       diffcov 30 viadrn 0  viasrc 20
pmos tank_source source     $row_nf                  viadrn -40 viasrc +40
pmos tank_cas    source_cas $half_cas     diffcov 40 viadrn 30 viasrc 30
pmos tank_lcas   load_cas   [nf load_cas] diffcov 40 viadrn 30 viasrc 30
pmos tank_pullup pullup     1

# Switch fingers are drawn at the pitch of L=0.35 so that every finger takes
# both gate contacts.
set sw_eff 0.35
foreach g {0 1 2 3} {
    nmos tank_switch$g switch [expr {1 << $g}] min_effl $sw_eff min_allc 0
}
foreach {cell side} [list tank_c1 $mim(c1) tank_cff $mim(cff) tank_fixed $mim(fixed) \
                         tank_unit $mim(unit) tank_dummy $mim(unit)] {
    device $cell sky130_fd_pr__cap_mim_m3_1 w $side l $side
}

# The generator lifts the bottom plate to m4 at its right edge. A used bank
# unit loses that contact so that m4 is free for the tank, and its bottom
# plate is taken down to m2 instead. A dummy keeps it and shorts both plates.
set unit_right [expr {$mim(unit) / 2.0 - 0.73}]
load tank_unit
box values [expr {$unit_right + 1.1}]um -4um [expr {$unit_right + 1.7}]um 4um
erase m4
erase via3
load tank_dummy
rect m4 [expr {$unit_right - 0.5}] -1 [expr {$unit_right + 1.4}] 1

load $top

# ------------------------------------------------------------------------------
# Pair, tail, M3 and M4 on one axis
# ------------------------------------------------------------------------------

# one finger per pair device, ABBA between two dummies
set pair_nf 6
set pair_l  [l pair]
set pair_r  [ring $pair_nf $pair_l]
set tail_nf [nf tail]
set tail_l  [l tail]
set tail_r  [ring $tail_nf $tail_l]
set gap     0.8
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

place tank_pair 0 0
place tank_tail $tail_x 0
place tank_m3 $m3_x 0
place tank_m4 $m4_x 0

# pair diffusions: dummy, vdd, tail, n1, tail, vdd, dummy
foreach j {1 5} {via [sd 0 $pair_nf $pair_l $j] 1 1 2}
hbar m2 1 [sd 0 $pair_nf $pair_l 1] [sd 0 $pair_nf $pair_l 5] 0.26
foreach j {2 4} {via [sd 0 $pair_nf $pair_l $j] -1 1 2}
foreach {j k} {0 1 6 5} {
    tie [sd 0 $pair_nf $pair_l $j] [sd 0 $pair_nf $pair_l $k] -0.5 0.5
}
via 0 0 1 3

# pair gates ABBA
set a1 [gate 0 $pair_nf $pair_l 1]
set a2 [gate 0 $pair_nf $pair_l 4]
via $a1 $pair_pad 1 2
via $a2 $pair_pad 1 3
hbar m2 $pair_pad $a1 $a2
set b1 [gate 0 $pair_nf $pair_l 2]
set b2 [gate 0 $pair_nf $pair_l 3]
hbar m1 -$pair_pad [expr {$b1 - $pair_l / 2.0 + 0.15}] [expr {$b2 + $pair_l / 2.0 - 0.15}] 0.23
label_at vref m1 0 -$pair_pad
# Dummy gates go to their own outer diffusion (vdd), so that every terminal
# but the body is one net and LVS drops them.
foreach k {0 5} j {0 6} {
    set x [sd 0 $pair_nf $pair_l $j]
    set edge [expr {$x + ($j == 0 ? 0.4 : -0.4)}]
    rect li [expr {min($x, $edge) - 0.085}] [expr {-$pair_pad - 0.085}] \
        [expr {max($x, $edge) + 0.085}] -1.5
}

# tail: vss on even diffusions, tail net on odd ones
tie [sd $tail_x $tail_nf $tail_l 0] [expr {$tail_x - $tail_r}] -1.5 1.5
tie [sd $tail_x $tail_nf $tail_l $tail_nf] [expr {$tail_x + $tail_r}] -1.5 1.5
for {set j 2} {$j < $tail_nf} {incr j 2} {via [sd $tail_x $tail_nf $tail_l $j] 1 1 2}
hbar m2 1 [sd $tail_x $tail_nf $tail_l 2] [sd $tail_x $tail_nf $tail_l [expr {$tail_nf - 2}]]
via [sd $tail_x $tail_nf $tail_l 2] $n_ring 1 2
vbar m2 [sd $tail_x $tail_nf $tail_l 2] 1 $n_ring 0.28
for {set j 1} {$j < $tail_nf} {incr j 2} {via [sd $tail_x $tail_nf $tail_l $j] -1 1 2}
hbar m2 -1 [sd 0 $pair_nf $pair_l 2] [sd $tail_x $tail_nf $tail_l [expr {$tail_nf - 1}]] 0.26
hbar m1 $pair_pad [expr {[gate $tail_x $tail_nf $tail_l 0] - $tail_l / 2.0 + 0.02}] \
    [expr {[gate $tail_x $tail_nf $tail_l [expr {$tail_nf - 1}]] + $tail_l / 2.0 - 0.02}] 0.23
label_at ngate m1 $tail_x $pair_pad

# M3 and M4: the kit's generator contacts every diffusion and cannot mix two
# widths in one row, so the cascode node is the middle diffusion of each
# device, joined by 3 um of m2 over both guard rings. M4's sources need no
# metal, as li ties them to its ring.
set c3 [sd $m3_x [nf m3] [l m3] 1]
set c4 [sd $m4_x [nf m4] [l m4] 1]
via $c3 -1 1 2
via $c4 -1 1 2
hbar m2 -1 $c4 $c3 0.26
tie [sd $m4_x [nf m4] [l m4] 0] [expr {$m4_x - $m4_r}] -2.5 2.5
tie [sd $m4_x [nf m4] [l m4] 2] [expr {$m4_x + $m4_r}] -2.5 2.5

# M3 drains to the tank
set m3_drop [expr {-$pair_r + 0.24}]
foreach j {0 2} {via [sd $m3_x [nf m3] [l m3] $j] 1 1 2}
hbar m2 1 [sd $m3_x [nf m3] [l m3] 0] $m3_drop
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

place tank_lcas 0 $cas_y
place tank_cas -$cas_x $cas_y
place tank_cas $cas_x $cas_y
place tank_source 0 $src_y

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

# n1 rises from the pair's middle drain to the load cascode
vbar m3 0 0 $n1_y
via 0 $n1_y 2 3

# M4 gates: top contact from the n1 line, bottom one round M4's outer side
set n1_x [expr {$m4_x - $m4_r - 0.6}]
set g40 [gate $m4_x [nf m4] [l m4] 0]
set g41 [gate $m4_x [nf m4] [l m4] 1]
via $g41 $m4_pad 1 2
via $g40 -$m4_pad 1 2
hbar m2 $m4_pad $n1_x 0 0.26
hbar m2 -$m4_pad $n1_x $g40 0.26
via 0 $m4_pad 2 3
via $n1_x $m4_pad 2 3
via $n1_x -$m4_pad 2 3
vbar m3 $n1_x -$m4_pad $m4_pad

# C1, mirrored so that its bottom-plate contact faces away from n1
set c1_half [expr {$mim(c1) / 2.0}]
set c1_x [expr {$n1_x - 1.61 - $c1_half}]
place_mim tank_c1 $mim(c1) $c1_x 0 h
set c1_plate [expr {$c1_x + $c1_half - 0.195}]
rect m4 [expr {$c1_plate - 0.5}] -1 [expr {$n1_x + 0.165}] 1
via $n1_x 0 3 4

# Cff between the tank line and n1, its bottom plate on the n1 riser
set tank_y [expr {$n_ring + 1.1}]
set cff_half [expr {$mim(cff) / 2.0}]
set cff_x [expr {0.3 + $cff_half}]
set cff_y [expr {$tank_y + 0.16 + 1.4 + $cff_half}]
place_mim tank_cff $mim(cff) $cff_x $cff_y
rect m4 [expr {$cff_x - 0.5}] $tank_y [expr {$cff_x + 0.5}] $cff_y

# ------------------------------------------------------------------------------
# Tank line
# ------------------------------------------------------------------------------

set tank_right [expr {$cas_x + 1.5}]
hbar m4 $tank_y -$cas_x $tank_right 0.5
foreach x [list -$cas_x $tank_right] {
    via $x $tank_y 3 4
    vbar m3 $x $tank_y $tk_y
    via $x $tk_y 2 3
}
via $m3_drop $tank_y 3 4
vbar m3 $m3_drop 1 $tank_y
via $a2 $tank_y 3 4
vbar m3 $a2 $pair_pad $tank_y

# ------------------------------------------------------------------------------
# Supplies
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
set pair_vdd [sd 0 $pair_nf $pair_l 1]
via $pair_vdd 1 2 3
vbar m3 $pair_vdd 1 [expr {$cas_y - $cas_ring}]
via $pair_vdd [expr {$cas_y - $cas_ring}] 1 3

# vss: nfet ring bottoms
set vss_y -$n_ring
set m4_tap [expr {$m4_x + 0.5}]
foreach x [list $m3_x 0 $tail_x] {via $x $vss_y 1 2}
via $m4_tap -$m4_ring 1 2
vbar m2 $m4_tap -$m4_ring $vss_y 0.28
hbar m2 $vss_y $m4_tap $tail_x 0.26
label_at vss m2 [expr {$tail_x - 1}] $vss_y

# C1 bottom plate and the vss rail to the capacitors and switches
set rail_y [expr {-$m4_ring - 1.2}]
vbar m3 $c1_x -$c1_half $rail_y
via $m4_tap $rail_y 2 3
vbar m2 $m4_tap $rail_y -$m4_ring 0.28

# ------------------------------------------------------------------------------
# Bank, fixed MIM and tank spine
# ------------------------------------------------------------------------------

set bank_y [expr {$rail_y - 0.21 - 1.34 - $mim(unit) / 2.0 - 5 * $pitch_y - 0.1}]
set unit_half [expr {$mim(unit) / 2.0}]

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
            place_mim tank_dummy $mim(unit) $x $y
            continue
        }
        # The inner dummy's shorted plates go to the tank bar, because a
        # floating net leaves the extracted netlist singular.
        if {$unit($k,$i) eq "d"} {
            place_mim tank_dummy $mim(unit) $x $y
            rect m4 [expr {$x - 0.5}] [expr {min($y, $bar_y($k))}] \
                [expr {$x + 0.5}] [expr {max($y, $bar_y($k))}]
            continue
        }
        set group $unit($k,$i)
        place_mim tank_unit $mim(unit) $x $y
        set plate $x
        rect m4 [expr {$plate - 0.5}] [expr {min($y, $bar_y($k))}] \
            [expr {$plate + 0.5}] [expr {max($y, $bar_y($k))}]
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

# fixed MIM, its top plate on the spine
set fixed_half [expr {$mim(fixed) / 2.0}]
set fixed_x [expr {$spine_x + 1.2 + $fixed_half}]
set fixed_y [expr {$rail_y - 0.21 - 1.5 - $fixed_half}]
place_mim tank_fixed $mim(fixed) $fixed_x $fixed_y
rect m4 $spine_x [expr {$fixed_y - 1}] $fixed_x [expr {$fixed_y + 1}]
vbar m3 $fixed_x [expr {$fixed_y + $fixed_half}] $rail_y
hbar m3 $rail_y $vss_x $fixed_x 0.42

# ------------------------------------------------------------------------------
# Switches and pull-ups under the bank
# ------------------------------------------------------------------------------

set sw_w   [fw switch]
set sw_y   [expr {[bus_y 3] - 1.2 - $sw_w / 2.0 - 0.9}]
set sw_pad [expr {$sw_w / 2.0 + 0.275}]
set sw_ring [expr {$sw_w / 2.0 + 0.785}]
set pu_y   [expr {$sw_y - $sw_ring - 4.5}]

# one switch under each inner column, clear of the bottom-plate wires
foreach g {0 1 2 3} {
    set n [expr {1 << $g}]
    set r [ring $n $sw_eff]
    set x [expr {$bank_x + ($g + 1) * $pitch_x - 0.5}]
    set sw_x($g) $x
    place tank_switch$g $x $sw_y
    set sd_x {}
    for {set j 0} {$j <= $n} {incr j} {lappend sd_x [sd $x $n $sw_eff $j]}
    tie [lindex $sd_x 0] [expr {$x - $r}] [expr {$sw_y - 3.5}] [expr {$sw_y + 3.5}]
    if {$n % 2 == 0} {
        tie [lindex $sd_x end] [expr {$x + $r}] [expr {$sw_y - 3.5}] [expr {$sw_y + 3.5}]
    }
    for {set j 1} {$j <= $n} {incr j 2} {via [lindex $sd_x $j] [expr {$sw_y + 2}] 1 2}
    hbar m2 [expr {$sw_y + 2}] [lindex $sd_x 1] [lindex $sd_x [expr {$n - 1 + $n % 2}]]
    set riser [lindex $sd_x 1]
    vbar m2 $riser [expr {$sw_y + 2}] [bus_y $g] 0.28
    via $riser [bus_y $g] 2 3
    lappend bus_x($g) $riser
    if {$n > 2} {
        for {set j 2} {$j < $n} {incr j 2} {via [lindex $sd_x $j] [expr {$sw_y - 2}] 1 2}
        hbar m2 [expr {$sw_y - 2}] [lindex $sd_x 2] [lindex $sd_x [expr {$n - 2}]]
        via [lindex $sd_x 2] [expr {$sw_y - $sw_ring}] 1 2
        vbar m2 [lindex $sd_x 2] [expr {$sw_y - 2}] [expr {$sw_y - $sw_ring}] 0.28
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
    set px [expr {$pu_x0 + $g * (2 * $pu_r + $gap)}]
    place tank_pullup $px $pu_y
    tie [expr {$px - $pu_s}] [expr {$px - $pu_r}] [expr {$pu_y - 0.2}] [expr {$pu_y + 0.2}]
    via [expr {$px + $pu_s}] $pu_y 1 2
    vbar m2 [expr {$px + $pu_s}] $pu_y [bus_y $g] 0.28
    via [expr {$px + $pu_s}] [bus_y $g] 2 3
    lappend bus_x($g) [expr {$px + $pu_s}]
    set track [expr {$sw_y - $sw_ring - 0.7 - $g * 0.75}]
    via $gate_x($g) [expr {$sw_y - $sw_pad}] 1 2
    vbar m2 $gate_x($g) [expr {$sw_y - $sw_pad}] $track 0.28
    via $gate_x($g) $track 2 3
    set pin [expr {$px - 3}]
    hbar m3 $track $gate_x($g) $pin 0.42
    via $pin $track 2 3
    vbar m2 $pin $track [expr {$pu_y + $pu_pad}] 0.28
    via $pin [expr {$pu_y + $pu_pad}] 1 2
    via $px [expr {$pu_y - $pu_ring}] 1 2
}
rect nwell [expr {$pu_x0 - $pu_r - 0.5}] [expr {$pu_y - $pu_ring - 0.5}] \
    [expr {$px + $pu_r + 0.5}] [expr {$pu_y + $pu_ring + 0.5}]
foreach g {0 1 2 3} {hbar m3 [bus_y $g] [tcl::mathfunc::min {*}$bus_x($g)] [tcl::mathfunc::max {*}$bus_x($g)] 0.42}

# supply trunks left of the bank
hbar m2 [expr {$pu_y - $pu_ring}] $vdd_x $px 0.26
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
# Write
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/arita_tank.gds
quit -noprompt
