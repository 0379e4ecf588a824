# ==============================================================================
# arita_gm_in.tcl   Layout of the ARITA input transconductor
# ==============================================================================

source layout/common.tcl
set top arita_gm_in

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Total width, length and finger width in um. An input or source finger is
# one schematic unit, a cascode unit is two fingers.
#                  w      l      finger
array set size {
    unit_n      {  3      0.5    3     }
    cas_n       {  2      0.25   2     }
    unit_p      {  5      0.5    5     }
    cas_p       {  2.5    0.25   2.5   }
}

# res_high_po body lengths and MIM sides in um; Xcin and Xc2 are four units
array set res {
    bias   30
    gate   50
}
array set mim {
    cin    19
    c1     22
    c2     16
    c3     16
    c4     16
}

# unit counts of the transconductor and of the pfet mirror input, which is
# also the cascode finger count of each
set n_gm  36
set n_ref 9

# drain pairs that belong to Xn5 in the input row and to Xp3 in the source
# row, spread about the centre
set ref_pairs {1 7 12 18}

# ------------------------------------------------------------------------------
# Local helpers
# ------------------------------------------------------------------------------

# m1 from a single finger's drain strip at xd to its gate contact at (xg, y)
proc diode_join {xd xg yc y} {
    rect m1 [expr {$xd - 0.115}] $yc [expr {$xd + 0.115}] [expr {$y + 0.115}]
    rect m1 [expr {min($xd, $xg)}] [expr {$y - 0.115}] [expr {max($xd, $xg) + 0.115}] [expr {$y + 0.115}]
}

# Four MIM units of one side in two columns at xa and xb, rows at y0 and y1,
# the right column turned so that both columns' top plates face the m4 strip
# between them; the top plates are joined on a bus above, whose height it
# returns.
proc mim_quad {cell side xa xb y0 y1} {
    set half [expr {$side / 2.0}]
    foreach y [list $y0 $y1] {
        place_mim $cell $side $xa $y
        place_mim $cell $side $xb $y h
    }
    rect m4 [expr {$xa + $half + 1.16}] [expr {$y0 - $half - 0.14}] \
        [expr {$xb - $half - 1.16}] [expr {$y1 + $half + 0.14}]
    set bus [expr {$y1 + $half + 1.2}]
    foreach x [list $xa $xb] {
        vbar m4 $x $y0 $bus 0.6
    }
    hbar m4 $bus $xa $xb 0.6
    return $bus
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# input row: rep_n dummy, Xn1, Xn2 and Xn5 units, rep_c dummy
set in_nf [expr {$n_gm + $n_ref + 3}]
nmos gmi_in    unit_n $in_nf

# Cascode rows. Each diffusion keeps its metal only at the end where its
# line lands, so that the out strips face the source strips on li alone.
# The kit's generator counts even diffusions as drains.
nmos gmi_ncas1 cas_n 1      viadrn +40 viasrc -40
nmos gmi_ncas2 cas_n $n_gm  viadrn +40 viasrc -40
nmos gmi_ncas5 cas_n $n_ref viadrn +40 viasrc -40
pmos gmi_pcas4 cas_p $n_gm  viadrn -40 viasrc +40
pmos gmi_pcas3 cas_p $n_ref viadrn -40 viasrc +40

# pfet source row: vdd dummy, Xp4 and Xp3 pairs, the odd Xp3 unit, rep_p dummy
set src_nf [expr {$n_gm + $n_ref + 2}]
pmos gmi_src   unit_p $src_nf

# local bias: Xp6 and Xp7, Xn7, Xn6
pmos gmi_diode_p cas_p 1
nmos gmi_diode_n cas_n 1
nmos gmi_ref_n   unit_n 1

# Xr6, Xr7 and Xr8 between two dummies, Xrg between two dummies
device gmi_rbias sky130_fd_pr__res_high_po_0p35 l $res(bias) nx 5 viagt 100 viagb 100
device gmi_rgate sky130_fd_pr__res_high_po_0p35 l $res(gate) nx 3 viagt 100 viagb 100

foreach name [array names mim] {
    device gmi_$name sky130_fd_pr__cap_mim_m3_1 w $mim($name) l $mim($name)
}

load $top

# ------------------------------------------------------------------------------
# Input row
# ------------------------------------------------------------------------------

set in_l    [l unit_n]
set in_pad  [pad_dy n [fw unit_n]]
set in_ring [ring_dy n [fw unit_n]]
set in_r    [ring $in_nf $in_l]
set sn_y    0.2
set rc_y    1.0
set vss_y   -1.0
set track   0.38
proc in_sd {j} {sd 0 $::in_nf $::in_l $j}
proc in_gate {k} {gate 0 $::in_nf $::in_l $k}

place gmi_in 0 0

# Fingers: rep_n dummy, Xn1, then pairs of Xn2 or Xn5 units, each pair on
# one drain, then Xn5's odd unit and the rep_c dummy. The Xn5 pairs take
# the places of Xp3's pairs in the source row, so that Xn2 and Xn5 share a
# centroid and a gradient along the row leaves the imbalance alone.
set n_pairs  [expr {($n_gm + $n_ref) / 2}]
set gm_drains  {}
set ref_drains {}
set gm_fingers {}
set ib_fingers {1}
for {set i 0} {$i < $n_pairs} {incr i} {
    set j [expr {3 + 2 * $i}]
    if {$i in $ref_pairs} {
        lappend ref_drains $j
        lappend ib_fingers [expr {$j - 1}] $j
    } else {
        lappend gm_drains $j
        lappend gm_fingers [expr {$j - 1}] $j
    }
}
set last_ref [expr {$in_nf - 2}]
lappend ib_fingers $last_ref
lappend ref_drains [expr {$in_nf - 1}] $in_nf

# drain lines: src_n and rep_n low, rep_c high; vss below them
foreach j {0 1} {via [in_sd $j] $sn_y 1 2}
hbar m2 $sn_y [in_sd 0] [in_sd 1] $track
foreach j $gm_drains {via [in_sd $j] $sn_y 1 2}
hbar m2 $sn_y [in_sd [lindex $gm_drains 0]] [in_sd [lindex $gm_drains end]] $track
foreach j $ref_drains {via [in_sd $j] $rc_y 1 2}
hbar m2 $rc_y [in_sd [lindex $ref_drains 0]] [in_sd [lindex $ref_drains end]] $track
for {set j 2} {$j <= $last_ref} {incr j 2} {via [in_sd $j] $vss_y 1 2}
hbar m2 $vss_y [in_sd 2] [in_sd $last_ref] $track

# The outer diffusions carry signals, so vss reaches the ring on m3.
foreach j [list 4 [expr {$last_ref - 2}]] {
    via [in_sd $j] $vss_y 2 3
    vbar m3 [in_sd $j] $vss_y -$in_ring 0.3
    via [in_sd $j] -$in_ring 1 3
}

# dummies: gates to their outer diffusions
gate_tie [in_sd 0] [in_gate 0] $in_pad 1
gate_tie [in_sd $in_nf] [in_gate [expr {$in_nf - 1}]] $in_pad 1

# Xn2 gates (gate) from the top contacts and Xn1 and Xn5 gates (ib) from
# the bottom ones, each on its own m2 line
foreach k $gm_fingers {via [in_gate $k] $in_pad 1 2}
foreach k $ib_fingers {via [in_gate $k] -$in_pad 1 2}

# ------------------------------------------------------------------------------
# nfet cascode row
# ------------------------------------------------------------------------------

set cn_l    [l cas_n]
set cn_pad  [pad_dy n [fw cas_n]]
set cn_ring [ring_dy n [fw cas_n]]
set gap     0.8
set cn_y    [expr {$in_ring + 0.085 + 0.735 + $cn_ring + 0.085}]
set ra      [ring1 $cn_l]
set rb      [ring $n_ref $cn_l]
set rc      [ring $n_gm $cn_l]
set row_w   [expr {2 * ($ra + $rb + $rc) + 2 * $gap}]
set xa      [expr {-$row_w / 2.0 + $ra}]
set xc      [expr {$xa + $ra + $gap + $rc}]
set xb      [expr {$xc + $rc + $gap + $rb}]
set cn_src  [expr {$cn_y - 0.5}]
set cn_drn  [expr {$cn_y + 0.5}]

place gmi_ncas1 $xa $cn_y
place gmi_ncas2 $xc $cn_y
place gmi_ncas5 $xb $cn_y

# sources low, drains high
via [sd1 $xa $cn_l 0] $cn_src 1 2
via [sd1 $xa $cn_l 1] $cn_drn 1 2
strap_row $xc $n_gm  $cn_l $cn_src $cn_drn $track
strap_row $xb $n_ref $cn_l $cn_src $cn_drn $track

# rep_n rises on m2 left of the gate line, src_n and rep_c cross it on m3
set rep_n_x [in_sd 0]
vbar m2 $rep_n_x $sn_y $cn_src 0.28
hbar m2 $cn_src $rep_n_x [sd1 $xa $cn_l 0] $track
foreach x [list $xc [sd $xb $n_ref $cn_l 4]] y [list $sn_y $rc_y] {
    via $x $y 2 3
    via $x $cn_src 2 3
    vbar m3 $x $y $cn_src 0.3
}

# cascode gates (cas_n) on alternate ends, joined right of the rows
set cas_n_x [expr {$in_r + 0.7}]
foreach y [list [expr {$cn_y + $cn_pad}] [expr {$cn_y - $cn_pad}]] {
    hbar m1 $y $xa $cas_n_x 0.23
}
vbar m1 $cas_n_x [expr {$cn_y - $cn_pad}] [expr {$cn_y + $cn_pad}] 0.23

# rings of both nfet rows joined
foreach y [list [expr {$cn_y - $cn_ring}] [expr {$cn_y + $cn_ring}]] {
    hbar m1 $y [expr {$xa - $ra}] [expr {$xb + $rb}] 0.23
}
foreach x [list [expr {$xa - $ra + 0.4}] [expr {$xb + $rb - 0.4}]] {
    vbar m1 $x $in_ring [expr {$cn_y - $cn_ring}] 0.23
}

# ------------------------------------------------------------------------------
# pfet cascode row
# ------------------------------------------------------------------------------

set cp_l    [l cas_p]
set cp_pad  [pad_dy p [fw cas_p]]
set cp_ring [ring_dy p [fw cas_p]]
set cp_y    [expr {$cn_y + $cn_ring + 0.085 + 1.4 + $cp_ring + 0.085}]
set cp_src  [expr {$cp_y + 0.6}]
set cp_drn  [expr {$cp_y - 0.6}]

place gmi_pcas4 $xc $cp_y
place gmi_pcas3 $xb $cp_y

strap_row $xc $n_gm  $cp_l $cp_src $cp_drn $track
strap_row $xb $n_ref $cp_l $cp_src $cp_drn $track

# mirror_p and out drop to the nfet cascodes
set mirror_x [sd $xb $n_ref $cn_l 1]
vbar m2 $mirror_x $cn_drn $cp_drn 0.28
set out_x [sd $xc $n_gm $cn_l [expr {$n_gm / 2 - 1}]]
vbar m2 $out_x $cn_drn $cp_drn 0.28

# cascode gates (cas_p), joined right of the rows
set cas_p_x [expr {$cas_n_x + 0.57}]
foreach y [list [expr {$cp_y + $cp_pad}] [expr {$cp_y - $cp_pad}]] {
    hbar m1 $y [gate $xc $n_gm $cp_l 0] $cas_p_x 0.23
}
vbar m1 $cas_p_x [expr {$cp_y - $cp_pad}] [expr {$cp_y + $cp_pad}] 0.23

# ------------------------------------------------------------------------------
# pfet source row
# ------------------------------------------------------------------------------

set sp_l    [l unit_p]
set sp_pad  [pad_dy p [fw unit_p]]
set sp_ring [ring_dy p [fw unit_p]]
set sp_r    [ring $src_nf $sp_l]
set sp_y    [expr {$cp_y + $cp_ring + $gap + $sp_ring}]
set srcp_y  [expr {$sp_y - 1.6}]
set repp_y  [expr {$sp_y - 0.6}]
set vddp_y  [expr {$sp_y + 1.2}]
proc sp_sd {j} {sd 0 $::src_nf $::sp_l $j}
proc sp_gate {k} {gate 0 $::src_nf $::sp_l $k}

place gmi_src 0 $sp_y

# Pairs of units share a drain, vdd on the odd diffusions and the first.
# Xp3's odd unit takes the last pair's place next to the rep_p dummy.
set p_list {}
set r_list {}
for {set i 0} {$i < $n_pairs} {incr i} {
    set j [expr {2 + 2 * $i}]
    if {$i in $ref_pairs} {lappend r_list $j} else {lappend p_list $j}
}
set last_d $src_nf
lappend r_list [expr {$last_d - 1}] $last_d
foreach j $p_list {via [sp_sd $j] $srcp_y 1 2}
hbar m2 $srcp_y [sp_sd [lindex $p_list 0]] [sp_sd [lindex $p_list end]] $track
foreach j $r_list {via [sp_sd $j] $repp_y 1 2}
hbar m2 $repp_y [sp_sd [lindex $r_list 0]] [sp_sd [lindex $r_list end]] $track
via [sp_sd 0] $vddp_y 1 2
for {set j 1} {$j < $last_d - 1} {incr j 2} {via [sp_sd $j] $vddp_y 1 2}
hbar m2 $vddp_y [sp_sd 0] [sp_sd [expr {$last_d - 2}]] $track
tie [sp_sd 0] -$sp_r [expr {$sp_y + 0.5}] [expr {$sp_y + 2}]
gate_tie [sp_sd 0] [sp_gate 0] [expr {$sp_y + $sp_pad}] 1
gate_tie [sp_sd $last_d] [sp_gate [expr {$src_nf - 1}]] [expr {$sp_y + $sp_pad}] 1

# mirror_p gate line on the bottom contacts
hbar m1 [expr {$sp_y - $sp_pad}] [sp_gate 1] [sp_gate [expr {$src_nf - 2}]] 0.23

# src_p rises on m2, rep_p and mirror_p cross the src_p line on m3
vbar m2 $xc $cp_src $srcp_y 0.28
set repp_x [sd $xb $n_ref $cp_l 0]
via $repp_x $cp_src 2 3
via $repp_x $repp_y 2 3
vbar m3 $repp_x $cp_src $repp_y 0.3
set mirror_up_x [sd $xb $n_ref $cp_l 3]
via $mirror_up_x $cp_drn 2 3
via $mirror_up_x [expr {$sp_y - $sp_pad}] 1 3
vbar m3 $mirror_up_x $cp_drn [expr {$sp_y - $sp_pad}] 0.3

# pfet rings joined, one nwell over both rows
hbar m1 [expr {$cp_y + $cp_ring}] [expr {$xc - $rc}] [expr {$xb + $rb}] 0.23
foreach x [list [expr {$xc - $rc + 0.4}] [expr {$xb + $rb - 0.4}]] {
    vbar m1 $x [expr {$cp_y + $cp_ring}] [expr {$sp_y - $sp_ring}] 0.23
}
set nw_bot [expr {$cp_y - $cp_ring - 0.5}]
set nw_top [expr {$sp_y + $sp_ring + 0.5}]
rect nwell [expr {-$sp_r - 0.5}] $nw_bot [expr {$sp_r + 0.5}] $nw_top

# ------------------------------------------------------------------------------
# Local bias row
# ------------------------------------------------------------------------------

# Xp6 and Xp7 share one nwell left, Xn7 and Xn6 right
set dp_r    [ring1 $cp_l]
set dn_r    [ring1 $cn_l]
set rn_r    [ring1 $in_l]
set rn_pad  $in_pad
set rn_ring $in_ring
set bias_y  -7.0
set p6_x    -16.0
set p7_x    [expr {$p6_x + 2 * $dp_r + $gap}]
set n7_x    [expr {$p7_x + $dp_r + 0.5 + 1.3 + $dn_r}]
set n6_x    [expr {$n7_x + $dn_r + $gap + $rn_r}]
set casn_y  -3.3
set casp_y  -4.0

place gmi_diode_p $p6_x $bias_y
place gmi_diode_p $p7_x $bias_y
place gmi_diode_n $n7_x $bias_y
place gmi_ref_n   $n6_x $bias_y
rect nwell [expr {$p6_x - $dp_r - 0.5}] [expr {$bias_y - $cp_ring - 0.5}] \
    [expr {$p7_x + $dp_r + 0.5}] [expr {$bias_y + $cp_ring + 0.5}]

# cascode gate lines
set drop_x [expr {$p7_x + $dp_r + 0.28}]
hbar m3 $casp_y $p6_x $cas_p_x 0.3
hbar m3 $casn_y $drop_x $cas_n_x 0.3
vbar m1 $cas_p_x $casp_y [expr {$cp_y - $cp_pad}] 0.23
vbar m1 $cas_n_x $casn_y [expr {$cn_y - $cn_pad}] 0.23
via $cas_p_x $casp_y 1 3
via $cas_n_x $casn_y 1 3

# Xp6, diode on cas_p
set top_y [expr {$bias_y + $cp_pad}]
diode_join [sd1 $p6_x $cp_l 1] $p6_x $bias_y $top_y
via $p6_x $top_y 1 2
vbar m2 $p6_x $top_y $casp_y 0.28
via $p6_x $casp_y 2 3
via [sd1 $p6_x $cp_l 0] $bias_y 1 2
pad_m1 $p6_x [expr {$bias_y - $cp_pad}]

# Xp7, gate on cas_p, drain to cas_n through m1 across its ring
via $p7_x $top_y 1 2
vbar m2 $p7_x $top_y $casp_y 0.28
via $p7_x $casp_y 2 3
hbar m1 $bias_y [sd1 $p7_x $cp_l 1] $drop_x 0.23
via $drop_x $bias_y 1 2
vbar m2 $drop_x $bias_y $casn_y 0.28
via $drop_x $casn_y 2 3
via [sd1 $p7_x $cp_l 0] $bias_y 1 2
pad_m1 $p7_x [expr {$bias_y - $cp_pad}]

# Xn7, diode on cas_n
set top_y [expr {$bias_y + $cn_pad}]
diode_join [sd1 $n7_x $cn_l 1] $n7_x $bias_y $top_y
via $n7_x $top_y 1 2
vbar m2 $n7_x $top_y $casn_y 0.28
via $n7_x $casn_y 2 3
via [sd1 $n7_x $cn_l 0] $bias_y 1 2
pad_m1 $n7_x [expr {$bias_y - $cn_pad}]

# Xn6, gate on ib, drain on cas_p, source to its ring
set x [sd1 $n6_x $in_l 1]
via $x $bias_y 1 2
vbar m2 $x $bias_y $casp_y 0.28
via $x $casp_y 2 3
tie [sd1 $n6_x $in_l 0] [expr {$n6_x - $rn_r}] [expr {$bias_y - 0.5}] [expr {$bias_y + 0.5}]

# ------------------------------------------------------------------------------
# Bias resistors and gate resistor
# ------------------------------------------------------------------------------

# Both groups hang from one ring line, which also carries vss from the
# input row to the bias nfets and the decoupling MIMs.
set ring_top  -12.0
set res_pitch 0.83
set rb_x      -12.5
set rb_y      [expr {$ring_top - $res(bias) / 2.0 - 2.645}]

place gmi_rbias $rb_x $rb_y

# dummies tied to the ring at both ends, Xr8 at its far end
foreach k {0 4} {
    foreach end {1 -1} {res_tie [expr {$rb_x + ($k - 2) * $res_pitch}] $rb_y $res(bias) $end}
}
res_tie [expr {$rb_x + $res_pitch}] $rb_y $res(bias) -1

# Near ends: deg_p, deg_a and deg_n up to their diodes' sources. Each jog
# runs on its own level so that no route crosses another.
set near_y [contact_y $rb_y $res(bias) 1]
foreach k {1 2 3} jog {-11.2 -10.6 -10.0} \
        target [list [sd1 $p6_x $cp_l 0] [sd1 $p7_x $cp_l 0] [sd1 $n7_x $cn_l 0]] {
    set x [expr {$rb_x + ($k - 2) * $res_pitch}]
    via $x $near_y 1 2
    vbar m2 $x $near_y $jog 0.28
    hbar m2 $jog $x $target 0.28
    vbar m2 $target $jog $bias_y 0.28
}

# far ends of Xr6 and Xr7 on vdd
set far_y [contact_y $rb_y $res(bias) -1]
set r6_x  [expr {$rb_x - $res_pitch}]
rect li [expr {$r6_x - 0.085}] [expr {$far_y - 0.3}] [expr {$rb_x + 0.085}] [expr {$far_y + 0.3}]
via $r6_x $far_y 1 2

# ------------------------------------------------------------------------------
# Input coupling, gate and ib
# ------------------------------------------------------------------------------

# Xcin is four units in two columns whose bottom plates (gate) meet on m4
# between the columns, the left column as drawn and the right one mirrored.
# The top plates (in) are joined within each column and over the top.
set ib_x    [expr {$cas_p_x + 0.62}]
set cin_a   [expr {$ib_x + 1.2 + $mim(cin) / 2.0}]
set cin_b   [expr {$cin_a + $mim(cin) + 3.8}]
set cin_y0  2.0
set cin_y1  [expr {$cin_y0 + $mim(cin) + 1.6}]
set half    [expr {$mim(cin) / 2.0}]
set bus_y   [mim_quad gmi_cin $mim(cin) $cin_a $cin_b $cin_y0 $cin_y1]

# The gate line runs on from the Xn2 contacts to the left column's plate
# and drops to Xrg's near end below it.
set rg_x    [expr {$cin_a + $half + 0.58}]
set rg_y    [expr {$ring_top - $res(gate) / 2.0 - 2.645}]
place gmi_rgate $rg_x $rg_y
foreach k {0 2} {
    foreach end {1 -1} {res_tie [expr {$rg_x + ($k - 1) * $res_pitch}] $rg_y $res(gate) $end}
}
hbar m2 $in_pad [in_gate [lindex $gm_fingers 0]] $rg_x 0.28
via $rg_x $in_pad 2 3
set gate_end [contact_y $rg_y $res(gate) 1]
vbar m2 $rg_x $in_pad $gate_end 0.28
via $rg_x $gate_end 1 2

# ib from the Xn1c drain and the Xn1 and Xn5 gates down the right side
set ib_top [sd1 $xa $cn_l 1]
via $ib_top $cn_drn 2 3
via $ib_top -$in_pad 2 3
vbar m3 $ib_top $cn_drn -$in_pad 0.3
hbar m2 -$in_pad [expr {min($ib_top, [in_gate 1])}] $ib_x 0.28
set ib_end [contact_y $rg_y $res(gate) -1]
vbar m2 $ib_x -$in_pad $ib_end 0.28
via $rg_x $ib_end 1 2
hbar m2 $ib_end $ib_x $rg_x 0.28
via $n6_x [expr {$bias_y - $rn_pad}] 1 2
hbar m2 [expr {$bias_y - $rn_pad}] $n6_x $ib_x 0.28

# ------------------------------------------------------------------------------
# Decoupling MIMs
# ------------------------------------------------------------------------------

# Xc2 (mirror_p) over the pfet rows as four units like Xcin, its bottom
# plates (vdd) on the source row's ring
set c2_a  [expr {-1.9 - $mim(c2) / 2.0}]
set c2_b  [expr {1.9 + $mim(c2) / 2.0}]
set c2_y0 [expr {$nw_top + 0.9 + $mim(c2) / 2.0}]
set c2_y1 [expr {$c2_y0 + $mim(c2) + 1.6}]
set half  [expr {$mim(c2) / 2.0}]
set top_y [mim_quad gmi_c2 $mim(c2) $c2_a $c2_b $c2_y0 $c2_y1]
set via3_y [expr {$c2_y0 - $half - 1.6}]
vbar m3 $mirror_up_x [expr {$sp_y - $sp_pad}] $via3_y 0.3
via $mirror_up_x $via3_y 3 4
vbar m4 $mirror_up_x $via3_y [expr {$c2_y0 - $half + 1}] 0.6
set c2_bot [expr {$c2_y0 - $half}]
foreach x {-10 10} {
    via $x [expr {$sp_y + $sp_ring}] 1 3
    vbar m3 $x [expr {$sp_y + $sp_ring}] $c2_bot 0.42
}

# Xc4 (cas_p, vdd) and Xc3 (cas_n, vss) below the bias row, Xc1 (ib, vss)
# right of Xrg. Xc3 is mirrored so that cas_n reaches its top plate clear of
# the bottom plate's m4 edge.
set c4_x [expr {$n6_x + $rn_r + 2.5 + $mim(c4) / 2.0}]
set c4_y [expr {$ring_top - 1.5 - $mim(c4) / 2.0}]
set c3_x $c4_x
set c3_y [expr {$c4_y - $mim(c4) / 2.0 - 1.6 - $mim(c3) / 2.0}]
set c1_x [expr {$rg_x + 3.0 + $mim(c1) / 2.0}]
set c1_y [expr {$cin_y0 - $mim(cin) / 2.0 - 1.6 - $mim(c1) / 2.0}]
place_mim gmi_c4 $mim(c4) $c4_x $c4_y
place_mim gmi_c3 $mim(c3) $c3_x $c3_y h
place_mim gmi_c1 $mim(c1) $c1_x $c1_y

# cas_p
via $c4_x $casp_y 3 4
vbar m4 $c4_x $casp_y [expr {$c4_y + $mim(c4) / 2.0 - 1}] 0.6

# cas_n
set casn_x [expr {$c4_x + $mim(c4) / 2.0 + 2.66}]
via $casn_x $casn_y 3 4
vbar m4 $casn_x $casn_y $c3_y 0.6
hbar m4 $c3_y $casn_x [expr {$c3_x + $mim(c3) / 2.0 - 1}] 0.6

# ib
via $ib_x $c1_y 2 4
m3_patch $ib_x $c1_y
hbar m4 $c1_y $ib_x [expr {$c1_x - $mim(c1) / 2.0 + 1}] 0.6

# bottom plates: Xc3 and Xc1 from the ring line, Xc4 to the vdd trunk
set strip_x [expr {$c3_x - $mim(c3) / 2.0 - 0.58}]
vbar m1 $strip_x $ring_top $c3_y 0.23
via $strip_x $c3_y 1 3
set plate_x [expr {$c1_x - $mim(c1) / 2.0 - 0.1}]
set plate_y [expr {$c1_y + $mim(c1) / 2.0 - 1}]
set tap_x   [expr {$plate_x - 0.2}]
vbar m1 $tap_x $ring_top $plate_y 0.23
via $tap_x $plate_y 1 3
rect m3 [expr {$tap_x - 0.2}] [expr {$plate_y - 0.3}] [expr {$plate_x + 0.1}] [expr {$plate_y + 0.3}]

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# vdd: a trunk from Xc2's plate down the left side to the bias pfets, Xc4
# and the far ends of Xr6 and Xr7
set vdd_x [expr {-$sp_r - 1.9}]
hbar m3 $c2_y0 $vdd_x [expr {$c2_a - $half}] 0.6
vbar m3 $vdd_x $c2_y0 $far_y 0.6
hbar m1 [expr {$bias_y + $cp_ring}] $p6_x $p7_x 0.23
set x [expr {$p6_x - 0.5}]
via $x [expr {$bias_y + $cp_ring}] 1 2
hbar m2 [expr {$bias_y + $cp_ring}] $x $vdd_x 0.28
via $vdd_x [expr {$bias_y + $cp_ring}] 2 3
hbar m2 $far_y $r6_x $vdd_x 0.28
via $vdd_x $far_y 2 3
set x [expr {$c4_x + $mim(c4) / 2.0 + 0.58}]
via $x $c4_y 2 3
hbar m2 $c4_y $x $vdd_x 0.28
via $vdd_x $c4_y 2 3

# vss: ring line from the input row's ring to both resistor rings, the bias
# nfets and the plates of Xc3 and Xc1
set vss_x [expr {-$in_r + 0.2}]
hbar m1 $ring_top $vss_x $tap_x 0.23
vbar m1 $vss_x $ring_top -$in_ring 0.23
foreach x [list $n7_x $n6_x] r [list $cn_ring $rn_ring] {
    vbar m1 $x $ring_top [expr {$bias_y - $r}] 0.23
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

rect m4 [expr {$cin_a - 1}] [expr {$cin_y0 - 1}] [expr {$cin_a + 1}] [expr {$cin_y0 + 1}]
label_at in   m4 $cin_a $cin_y0
label_at out  m2 $out_x [expr {($cn_drn + $cp_drn) / 2.0}]
label_at ib   m2 $ib_x [expr {$ring_top - 4}]
label_at vdd  m3 $vdd_x [expr {$ring_top - 4}]
label_at vss  m1 $vss_x [expr {$ring_top + 1}]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/arita_gm_in.gds
quit -noprompt
