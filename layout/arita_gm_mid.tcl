# ==============================================================================
# arita_gm_mid.tcl   Layout of the ARITA interstage transconductor
# ==============================================================================

source layout/common.tcl
set top arita_gm_mid

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Total width, length and finger width in um. One finger is one schematic unit.
#                  w      l      finger
array set size {
    unit_n      {  1.25   0.35   1.25  }
    cas_n       {  1      0.15   1     }
    unit_p      {  5      0.5    5     }
    cas_p       {  2.5    0.15   2.5   }
    ref_n       {  0.625  0.7    0.625 }
    diode_n     {  0.42   0.15   0.42  }
    diode_p     {  0.625  0.15   0.625 }
}

# res_high_po body lengths and MIM sides in um
array set res {
    bias   122
    gate   40
}
array set mim {
    cin    16
    c1     16
    c2     22
    c3     12
    c4     12
}

# unit counts of the transconductor, the pfet mirror input and the ib diode
set n_gm  22
set n_ref 4

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# input row: ib dummy, Xn1, Xn5 units, Xn2 units, vss dummy
set in_nf [expr {$n_gm + $n_ref + 3}]
nmos gmm_in   unit_n $in_nf

# Cascode rows, Xn1c, Xn5c, Xn2c and Xp3c, Xp4c. Each diffusion keeps its
# metal only at the end where its line lands, so that the out strips face
# the source strips on li alone. The kit's generator counts even diffusions
# as drains.
nmos gmm_ncas1 cas_n 1      viadrn +50 viasrc -50
nmos gmm_ncas5 cas_n $n_ref viadrn +50 viasrc -50
nmos gmm_ncas2 cas_n $n_gm  viadrn +50 viasrc -50
pmos gmm_pcas3 cas_p $n_ref viadrn -40 viasrc +40
pmos gmm_pcas4 cas_p $n_gm  viadrn -40 viasrc +40

# pfet source row: Xp3 and Xp4 units between two dummies
set src_nf [expr {$n_gm + $n_ref + 2}]
pmos gmm_src  unit_p $src_nf

# local bias: Xp6, Xp7, Xn7, Xn6
pmos gmm_diode_p diode_p 1
nmos gmm_diode_n diode_n 1
nmos gmm_ref_n   ref_n 1

# Xr6, Xr7 and Xr8 between two dummies, Xrg between two dummies
device gmm_rbias sky130_fd_pr__res_high_po_0p35 l $res(bias) nx 5 viagt 100 viagb 100
device gmm_rgate sky130_fd_pr__res_high_po_0p35 l $res(gate) nx 3 viagt 100 viagb 100

foreach name [array names mim] {
    device gmm_$name sky130_fd_pr__cap_mim_m3_1 w $mim($name) l $mim($name)
}

load $top

# ------------------------------------------------------------------------------
# Input row
# ------------------------------------------------------------------------------

set in_l    [l unit_n]
set in_pad  [pad_dy n [fw unit_n]]
set in_ring [ring_dy n [fw unit_n]]
set in_r    [ring $in_nf $in_l]
set up_y    0.32
set dn_y    -0.32
proc in_sd {j} {sd 0 $::in_nf $::in_l $j}
proc in_gate {k} {gate 0 $::in_nf $::in_l $k}

place gmm_in 0 0

# diffusions: rep_n 0 1, vss even from 2, rep_c 3 5, src_n 7 to last odd
set first_gm [expr {2 + $n_ref}]
set last_d   $in_nf
foreach j {0 1} {via [in_sd $j] $up_y 1 2}
hbar m2 $up_y [in_sd 0] [in_sd 1] 0.26
for {set j 3} {$j < $first_gm + 1} {incr j 2} {via [in_sd $j] $up_y 1 2}
hbar m2 $up_y [in_sd 3] [in_sd [expr {$first_gm - 1}]] 0.26
for {set j [expr {$first_gm + 1}]} {$j < $last_d - 1} {incr j 2} {via [in_sd $j] $up_y 1 2}
hbar m2 $up_y [in_sd [expr {$first_gm + 1}]] [in_sd [expr {$last_d - 2}]] 0.26
for {set j 2} {$j < $last_d} {incr j 2} {via [in_sd $j] $dn_y 1 2}
via [in_sd $last_d] $dn_y 1 2
hbar m2 $dn_y [in_sd 2] [in_sd $last_d] 0.26
tie [in_sd $last_d] $in_r -0.5 0.5

# dummies: gate of the first to rep_n, of the last to vss
gate_tie [in_sd 0] [in_gate 0] $in_pad 1
gate_tie [in_sd $last_d] [in_gate [expr {$in_nf - 1}]] -$in_pad -1

# gate lines on both contact rows, one for the Xn2 units (gate) and one
# for Xn1 and Xn5 (ib)
set gm_k0 [expr {$first_gm}]
set gm_k1 [expr {$in_nf - 2}]
foreach y [list $in_pad -$in_pad] {
    hbar m1 $y [in_gate $gm_k0] [in_gate $gm_k1] 0.23
    hbar m1 $y [in_gate 1] [in_gate [expr {$first_gm - 1}]] 0.23
}
foreach k [list 0 [expr {$in_nf - 1}]] {
    foreach y [list $in_pad -$in_pad] {pad_m1 [in_gate $k] $y}
}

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
set xb      [expr {$xa + $ra + $gap + $rb}]
set xc      [expr {$xb + $rb + $gap + $rc}]
set cn_src  [expr {$cn_y - 0.25}]
set cn_drn  [expr {$cn_y + 0.25}]

place gmm_ncas1 $xa $cn_y
place gmm_ncas5 $xb $cn_y
place gmm_ncas2 $xc $cn_y

# sources low, drains high
via [sd1 $xa $cn_l 0] $cn_src 1 2
via [sd1 $xa $cn_l 1] $cn_drn 1 2
strap_row $xb $n_ref $cn_l $cn_src $cn_drn 0.26
strap_row $xc $n_gm  $cn_l $cn_src $cn_drn 0.26

# rep_n, rep_c and src_n rise from the input row
set rep_n_x [in_sd 0]
vbar m2 $rep_n_x $up_y $cn_src 0.28
hbar m2 $cn_src [sd1 $xa $cn_l 0] $rep_n_x 0.26
set rep_c_x [sd $xb $n_ref $cn_l 0]
vbar m2 $rep_c_x $up_y $cn_src 0.28
set src_n_x [sd $xc $n_gm $cn_l 2]
vbar m2 $src_n_x $up_y $cn_src 0.28

# cascode gates (cas_n) on both ends, joined right of the widest row,
# which is the pfet source row
set edge    [expr {max($in_r, $row_w / 2.0, [ring $src_nf [l unit_p]])}]
set cas_n_x [expr {$edge + 0.6}]
foreach y [list [expr {$cn_y + $cn_pad}] [expr {$cn_y - $cn_pad}]] {
    hbar m1 $y $xa $cas_n_x 0.23
}
vbar m1 $cas_n_x [expr {$cn_y - $cn_pad}] [expr {$cn_y + $cn_pad}] 0.23

# rings of both nfet rows joined at the ends
foreach y [list [expr {$cn_y - $cn_ring}] [expr {$cn_y + $cn_ring}]] {
    hbar m1 $y [expr {$xa - $ra}] [expr {$xc + $rc}] 0.23
}
foreach x [list [expr {$xa - $ra + 0.4}] [expr {$xc + $rc - 0.4}]] {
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

place gmm_pcas3 $xb $cp_y
place gmm_pcas4 $xc $cp_y

strap_row $xb $n_ref $cp_l $cp_src $cp_drn 0.26
strap_row $xc $n_gm  $cp_l $cp_src $cp_drn 0.26

# mirror_p and out drop to the nfet cascodes
set mirror_x [sd $xb $n_ref $cn_l 1]
vbar m2 $mirror_x $cn_drn $cp_drn 0.28
set out_x [sd $xc $n_gm $cn_l 3]
vbar m2 $out_x $cn_drn $cp_drn 0.28

# cascode gates (cas_p), joined right of the row
set cas_p_x [expr {$cas_n_x + 0.57}]
foreach y [list [expr {$cp_y + $cp_pad}] [expr {$cp_y - $cp_pad}]] {
    hbar m1 $y [gate $xb $n_ref $cp_l 0] $cas_p_x 0.23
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

place gmm_src 0 $sp_y

# drain pairs of Xp3 (R) spread evenly and symmetrically among those of
# Xp4 (P), as PPPP R PPP R PPPP; vdd on odd diffusions and on both outer ones
set pairs   [expr {($n_gm + $n_ref) / 2}]
set r_pairs [expr {$n_ref / 2}]
set r_at    {}
for {set k 0} {$k < $r_pairs} {incr k} {
    lappend r_at [expr {$k + round(($k + 1) * ($pairs - $r_pairs) / double($r_pairs + 1))}]
}
set p_list {}
set r_list {}
for {set i 0} {$i < $pairs} {incr i} {
    set j [expr {2 + 2 * $i}]
    if {$i in $r_at} {lappend r_list $j} else {lappend p_list $j}
}
foreach j $p_list {via [sp_sd $j] $srcp_y 1 2}
hbar m2 $srcp_y [sp_sd [lindex $p_list 0]] [sp_sd [lindex $p_list end]] 0.26
foreach j $r_list {via [sp_sd $j] $repp_y 1 2}
hbar m2 $repp_y [sp_sd [lindex $r_list 0]] [sp_sd [lindex $r_list end]] 0.26
for {set j 1} {$j < $src_nf} {incr j 2} {via [sp_sd $j] $vddp_y 1 2}
foreach j [list 0 $src_nf] {via [sp_sd $j] $vddp_y 1 2}
hbar m2 $vddp_y [sp_sd 0] [sp_sd $src_nf] 0.26
tie [sp_sd 0] -$sp_r [expr {$sp_y + 0.5}] [expr {$sp_y + 2}]
tie [sp_sd $src_nf] $sp_r [expr {$sp_y + 0.5}] [expr {$sp_y + 2}]
gate_tie [sp_sd 0] [sp_gate 0] [expr {$sp_y + $sp_pad}] 1
gate_tie [sp_sd $src_nf] [sp_gate [expr {$src_nf - 1}]] [expr {$sp_y + $sp_pad}] 1

# mirror_p gate line on the bottom contacts
hbar m1 [expr {$sp_y - $sp_pad}] [sp_gate 1] [sp_gate [expr {$src_nf - 2}]] 0.23

# src_p rises on m2 from the P drain right of the last R, within Xp4c's
# source line; rep_p and mirror_p cross the src_p line on m3
set srcp_x [sp_sd [expr {[lindex $r_list end] + 2}]]
vbar m2 $srcp_x $cp_src $srcp_y 0.28
set repp_x [sd $xb $n_ref $cp_l 0]
hbar m2 $repp_y $repp_x [sp_sd [lindex $r_list 0]] 0.38
via $repp_x $cp_src 2 3
via $repp_x $repp_y 2 3
vbar m3 $repp_x $cp_src $repp_y 0.3
set mirror_up_x [sd $xb $n_ref $cp_l 3]
via $mirror_up_x $cp_drn 2 3
via $mirror_up_x [expr {$sp_y - $sp_pad}] 1 3
vbar m3 $mirror_up_x $cp_drn [expr {$sp_y - $sp_pad}] 0.3

# pfet rings joined, one nwell over both rows
hbar m1 [expr {$cp_y + $cp_ring}] [expr {$xb - $rb}] [expr {$xc + $rc}] 0.23
foreach x [list [expr {$xb - $rb + 0.4}] [expr {$xc + $rc - 0.4}]] {
    vbar m1 $x [expr {$cp_y + $cp_ring}] [expr {$sp_y - $sp_ring}] 0.23
}
set nw_bot [expr {$cp_y - $cp_ring - 0.5}]
set nw_top [expr {$sp_y + $sp_ring + 0.5}]
rect nwell [expr {-$sp_r - 0.5}] $nw_bot [expr {$sp_r + 0.5}] $nw_top

# ------------------------------------------------------------------------------
# Local bias row
# ------------------------------------------------------------------------------

# Xp6 and Xp7 share one nwell left, Xn7 and Xn6 right
set dp_l    [l diode_p]
set dn_l    [l diode_n]
set rn_l    [l ref_n]
set dp_r    [ring1 $dp_l]
set dn_r    [ring1 $dn_l]
set rn_r    [ring1 $rn_l]
set dp_pad  [pad_dy p [fw diode_p]]
set dp_ring [ring_dy p [fw diode_p]]
set dn_pad  [pad_dy n [fw diode_n]]
set dn_ring [ring_dy n [fw diode_n]]
set rn_pad  [pad_dy n [fw ref_n]]
set rn_ring [ring_dy n [fw ref_n]]
set bias_y  -5.0
set p6_x    -4.0
set p7_x    [expr {$p6_x + 2 * $dp_r + $gap}]
set n7_x    1.6
set n6_x    [expr {$n7_x + $dn_r + $gap + $rn_r}]
set casn_y  -2.3
set casp_y  -3.0

place gmm_diode_p $p6_x $bias_y
place gmm_diode_p $p7_x $bias_y
place gmm_diode_n $n7_x $bias_y
place gmm_ref_n   $n6_x $bias_y
rect nwell [expr {$p6_x - $dp_r - 0.5}] [expr {$bias_y - $dp_ring - 0.5}] \
    [expr {$p7_x + $dp_r + 0.5}] [expr {$bias_y + $dp_ring + 0.5}]

# cascode gate lines
hbar m3 $casp_y [sd1 $p6_x $dp_l 1] $cas_p_x 0.3
hbar m3 $casn_y [expr {$p7_x + $dp_r + 0.28}] $cas_n_x 0.3
vbar m1 $cas_p_x $casp_y [expr {$cp_y - $cp_pad}] 0.23
vbar m1 $cas_n_x $casn_y [expr {$cn_y - $cn_pad}] 0.23
via $cas_p_x $casp_y 1 3
via $cas_n_x $casn_y 1 4

# Xp6, diode on cas_p
set x [sd1 $p6_x $dp_l 1]
rect m1 [expr {$x - 0.115}] $bias_y [expr {$x + 0.115}] [expr {$bias_y + $dp_pad + 0.115}]
via $p6_x [expr {$bias_y + $dp_pad}] 1 2
vbar m2 $p6_x [expr {$bias_y + $dp_pad}] $casp_y 0.28
via $p6_x $casp_y 2 3
via [expr {[sd1 $p6_x $dp_l 0] - 0.02}] $bias_y 1 2
pad_m1 $p6_x [expr {$bias_y - $dp_pad}]

# Xp7, gate on cas_p, drain to cas_n through m1 across its ring
via $p7_x [expr {$bias_y + $dp_pad}] 1 2
vbar m2 $p7_x [expr {$bias_y + $dp_pad}] $casp_y 0.28
via $p7_x $casp_y 2 3
set drop_x [expr {$p7_x + $dp_r + 0.28}]
hbar m1 $bias_y [sd1 $p7_x $dp_l 1] $drop_x 0.23
via $drop_x $bias_y 1 2
vbar m2 $drop_x $bias_y $casn_y 0.28
via $drop_x $casn_y 2 3
via [expr {[sd1 $p7_x $dp_l 0] - 0.02}] $bias_y 1 2
pad_m1 $p7_x [expr {$bias_y - $dp_pad}]

# Xn7, diode on cas_n
set x [sd1 $n7_x $dn_l 1]
rect m1 [expr {$x - 0.115}] $bias_y [expr {$x + 0.115}] [expr {$bias_y + $dn_pad + 0.115}]
via $n7_x [expr {$bias_y + $dn_pad}] 1 2
vbar m2 $n7_x [expr {$bias_y + $dn_pad}] $casn_y 0.28
via $n7_x $casn_y 2 3
via [expr {[sd1 $n7_x $dn_l 0] - 0.02}] [expr {$bias_y - 0.05}] 1 2
pad_m1 $n7_x [expr {$bias_y - $dn_pad}]

# Xn6, gate on ib, drain on cas_p, source to its ring
set x [sd1 $n6_x $rn_l 1]
via $x $bias_y 1 2
vbar m2 $x $bias_y $casp_y 0.28
via $x $casp_y 2 3
tie [sd1 $n6_x $rn_l 0] [expr {$n6_x - $rn_r}] [expr {$bias_y - 0.25}] [expr {$bias_y + 0.25}]

# ------------------------------------------------------------------------------
# Bias resistors and gate resistor
# ------------------------------------------------------------------------------

# Both groups hang from one ring line, which also carries vss from the
# input row to the bias nfets and the decoupling MIMs.
set ring_top  -8.0
set res_pitch 0.83
set rb_x      -2.0
set rb_y      [expr {$ring_top - $res(bias) / 2.0 - 2.645}]
set rg_y      [expr {$ring_top - $res(gate) / 2.0 - 2.645}]
set jog_y     -7.0

# ib runs down right of the rows, Xcin beside it and Xrg under the landing
# of the gate on Xcin's plate
set ib_x      [expr {$cas_p_x + 0.62}]
set cin_x     [expr {$ib_x + 0.64 + 1.66 + $mim(cin) / 2.0}]
set cin_y     1.0
set rg_x      [expr {$cin_x - $mim(cin) / 2.0 - 0.58}]

place gmm_rbias $rb_x $rb_y
place gmm_rgate $rg_x $rg_y

# dummies tied to the ring at both ends, Xr8 at its far end
foreach k {0 4} {
    foreach end {1 -1} {res_tie [expr {$rb_x + ($k - 2) * $res_pitch}] $rb_y $res(bias) $end}
}
res_tie [expr {$rb_x + $res_pitch}] $rb_y $res(bias) -1
foreach k {0 2} {
    foreach end {1 -1} {res_tie [expr {$rg_x + ($k - 1) * $res_pitch}] $rg_y $res(gate) $end}
}

# near ends: deg_p, deg_a and deg_n up to their diodes' sources
set near_y [contact_y $rb_y $res(bias) 1]
foreach k {1 2 3} target [list [sd1 $p6_x $dp_l 0] [sd1 $p7_x $dp_l 0] [sd1 $n7_x $dn_l 0]] {
    set x [expr {$rb_x + ($k - 2) * $res_pitch}]
    via $x $near_y 1 2
    vbar m2 $x $near_y $jog_y 0.28
    hbar m2 $jog_y $x $target 0.28
    vbar m2 $target $jog_y $bias_y 0.28
}

# far ends of Xr6 and Xr7 on vdd
set far_y [contact_y $rb_y $res(bias) -1]
set r6_x  [expr {$rb_x - $res_pitch}]
rect li [expr {$r6_x - 0.085}] [expr {$far_y - 0.3}] [expr {$rb_x + 0.085}] [expr {$far_y + 0.3}]
via $r6_x $far_y 1 2

# vss ring line
set vss_x [expr {-$in_r + 0.2}]
set line_end [expr {$rg_x + 3.4}]
hbar m1 $ring_top $vss_x $line_end 0.23
vbar m1 $vss_x $ring_top -$in_ring 0.23
foreach x [list $n7_x $n6_x] r [list $dn_ring $rn_ring] {
    vbar m1 $x $ring_top [expr {$bias_y - $r}] 0.23
}

# ------------------------------------------------------------------------------
# Input coupling, gate and ib
# ------------------------------------------------------------------------------

# Xcin is mirrored so that its bottom plate (gate) faces the row. The gate
# leaves the Xn2 line on m2 and lands on the plate, which runs on down to
# Xrg's near end.
set gate_x  $rg_x
place_mim gmm_cin $mim(cin) $cin_x $cin_y h
via [in_gate $gm_k1] $in_pad 1 2
hbar m2 $in_pad [in_gate $gm_k1] $gate_x 0.28
via $gate_x $in_pad 2 3
set gate_end [contact_y $rg_y $res(gate) 1]
vbar m3 $gate_x [expr {$cin_y - $mim(cin) / 2.0}] $gate_end 0.3
via $gate_x $gate_end 1 3

# ib from the Xn1c drain and the Xn1 and Xn5 gates down the right side
set ib_top [sd1 $xa $cn_l 1]
via $ib_top $cn_drn 2 3
via $ib_top -$in_pad 2 3
vbar m3 $ib_top $cn_drn -$in_pad 0.3
via [in_gate [expr {$first_gm - 1}]] -$in_pad 1 2
hbar m2 -$in_pad $ib_top $ib_x 0.28
set ib_end [contact_y $rg_y $res(gate) -1]
vbar m2 $ib_x -$in_pad $ib_end 0.28
via $rg_x $ib_end 1 2
hbar m2 $ib_end $ib_x $rg_x 0.28
via $n6_x [expr {$bias_y - $rn_pad}] 1 2
hbar m2 [expr {$bias_y - $rn_pad}] $n6_x $ib_x 0.28

# ------------------------------------------------------------------------------
# Decoupling MIMs
# ------------------------------------------------------------------------------

# Xc1 (ib) and Xc3 (cas_n) below Xcin on vss, Xc2 (mirror_p) over the
# pfet rows and Xc4 (cas_p) above Xcin on vdd. Xc4 shares Xcin's right edge
# to keep 1.34 um clear of the m3 landing on the cas_p riser.
set c1_x [expr {$rg_x + 2.7 + $mim(c1) / 2.0}]
set c1_y [expr {$cin_y - $mim(cin) / 2.0 - 1.6 - $mim(c1) / 2.0}]
set c3_x [expr {$rg_x + 2.7 + $mim(c3) / 2.0}]
set c3_y [expr {$c1_y - $mim(c1) / 2.0 - 1.6 - $mim(c3) / 2.0}]
set c2_x 0
set c2_y [expr {$nw_top + 0.7 + $mim(c2) / 2.0}]
set c4_x [expr {$cin_x + ($mim(cin) - $mim(c4)) / 2.0}]
set c4_y [expr {$cin_y + $mim(cin) / 2.0 + 1.6 + $mim(c4) / 2.0}]
place_mim gmm_c1 $mim(c1) $c1_x $c1_y
place_mim gmm_c3 $mim(c3) $c3_x $c3_y
place_mim gmm_c2 $mim(c2) $c2_x $c2_y
place_mim gmm_c4 $mim(c4) $c4_x $c4_y

# ib
via $ib_x $c1_y 2 4
m3_patch $ib_x $c1_y
hbar m4 $c1_y $ib_x [expr {$c1_x - $mim(c1) / 2.0 + 1}] 0.6

# cas_n
hbar m4 $casn_y [expr {$cas_n_x - 0.2}] [expr {$cas_n_x + 0.2}] 0.6
vbar m4 $cas_n_x $casn_y $c3_y 0.6
hbar m4 $c3_y $cas_n_x [expr {$c3_x - $mim(c3) / 2.0 + 1}] 0.6

# cas_p
vbar m1 $cas_p_x [expr {$cp_y + $cp_pad}] $c4_y 0.23
via $cas_p_x $c4_y 1 4
m3_patch $cas_p_x $c4_y
hbar m4 $c4_y $cas_p_x [expr {$c4_x - $mim(c4) / 2.0 + 1}] 0.6

# mirror_p
set via3_y [expr {$c2_y - $mim(c2) / 2.0 - 1.6}]
vbar m3 $mirror_up_x [expr {$sp_y - $sp_pad}] $via3_y 0.3
via $mirror_up_x $via3_y 3 4
vbar m4 $mirror_up_x $via3_y [expr {$c2_y - $mim(c2) / 2.0 + 1}] 0.6

# bottom plates
set c1_bot [expr {$c1_y - $mim(c1) / 2.0 - 0.2}]
set c3_top [expr {$c3_y + $mim(c3) / 2.0 + 0.2}]
set plate_x [expr {$rg_x + 2.7 - 0.1}]
rect m3 [expr {$plate_x - 0.3}] $c3_top [expr {$plate_x + 0.3}] $c1_bot
set plate_y [expr {$c1_y + $mim(c1) / 2.0 - 1}]
set tap_x   [expr {$plate_x - 0.2}]
vbar m1 $tap_x $ring_top $plate_y 0.23
via $tap_x $plate_y 1 3
rect m3 [expr {$tap_x - 0.2}] [expr {$plate_y - 0.3}] [expr {$plate_x + 0.1}] [expr {$plate_y + 0.3}]

# Xc4's plate reaches Xc2's through m2, because m3 between them would sit
# within 1.34 um of a MIM
set join_y [expr {$c2_y - $mim(c2) / 2.0 + 2}]
set c2_via [expr {$c2_x + $mim(c2) / 2.0 + 0.58}]
set c4_via [expr {$c4_x + $mim(c4) / 2.0 + 0.58}]
foreach x [list $c2_via $c4_via] {via $x $join_y 2 3}
hbar m2 $join_y $c2_via $c4_via 0.28

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# vdd: source row ring up to Xc2's plate at both ends, and a trunk from the
# plate down over the rows to the bias pfets and the far ends of Xr6 and Xr7.
# The trunk leaves the plate from underneath, because m3 beside a MIM must
# keep 1.34 um from it and the source row is wider than Xc2.
set c2_bot [expr {$c2_y - $mim(c2) / 2.0}]
set vdd_x  [expr {-$sp_r + 2}]
foreach x [list $vdd_x [expr {$sp_r - 2}]] {
    via $x [expr {$sp_y + $sp_ring}] 1 3
    vbar m3 $x [expr {$sp_y + $sp_ring}] $c2_bot 0.42
}
vbar m3 $vdd_x $c2_bot $far_y 0.6
hbar m1 [expr {$bias_y + $dp_ring}] $p6_x $p7_x 0.23
set x [expr {$p6_x - 0.5}]
via $x [expr {$bias_y + $dp_ring}] 1 2
hbar m2 [expr {$bias_y + $dp_ring}] $x $vdd_x 0.28
via $vdd_x [expr {$bias_y + $dp_ring}] 2 3
hbar m2 $far_y $r6_x $vdd_x 0.28
via $vdd_x $far_y 2 3

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

rect m4 [expr {$cin_x - 1}] [expr {$cin_y - 1}] [expr {$cin_x + 1}] [expr {$cin_y + 1}]
label_at in   m4 $cin_x $cin_y
label_at out  m2 $out_x [expr {($cn_drn + $cp_drn) / 2.0}]
label_at ib   m2 $ib_x [expr {$ring_top - 4}]
label_at vdd  m3 $vdd_x [expr {$ring_top - 4}]
label_at vss  m1 $vss_x [expr {$ring_top + 1}]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/arita_gm_mid.gds
quit -noprompt
