# ==============================================================================
# arita_buffer.tcl   Layout of the ARITA output source follower
# ==============================================================================

source layout/common.tcl
set top arita_buffer

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Total width, length and finger width in um. The sink row holds the sink, Xn1
# and Xn2 at one finger width, so that the 40:1 mirror is drawn from equal
# fingers. Each drain diffusion serves two fingers, so Xn1 and Xn2 get two
# fingers of 1.25 um each.
#                  w      l      finger
array set size {
    sink        { 100     0.25   1.25 }
    reference   {   2.5   0.25   1.25 }
    follower    {  20     0.15   2.5  }
    mirror      {   4     0.5    2    }
    replica     {   0.5   0.15   0.5  }
}

# resistor segment lengths and counts, 0.35 um wide
#                  l      segments
array set res {
    gate_bias   {  40     5 }
    replica     {  52     1 }
}

# MIM sides in um
array set mim {
    coupling   16
    bias       16
    ib         16
    mirror     12
}

# ------------------------------------------------------------------------------
# Local helpers
# ------------------------------------------------------------------------------

# m1 joining two neighbouring heads, for segments in series
proc join_heads {x l y1 y2 side} {
    set hx [head_x $x $l $side]
    rect m1 [expr {$hx - 0.8}] [expr {min($y1, $y2) - 0.125}] \
        [expr {$hx + 0.8}] [expr {max($y1, $y2) + 0.125}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# one dummy finger at each end of the sink row
set row_nf [expr {[nf sink] + 2 * [nf reference] + 2}]

nmos buffer_sink     sink     $row_nf
nmos buffer_follower follower [nf follower]
pmos buffer_mirror   mirror   [nf mirror]
nmos buffer_replica  replica  1

foreach name {gate_bias replica} {
    lassign $res($name) length segments
    device buffer_r_$name sky130_fd_pr__res_high_po_0p35 l $length \
        nx [expr {$segments + 2}] viagt 100 viagb 100
}
foreach name {coupling bias ib mirror} {
    device buffer_c_$name sky130_fd_pr__cap_mim_m3_1 w $mim($name) l $mim($name)
}

load $top

# ------------------------------------------------------------------------------
# Sink row
# ------------------------------------------------------------------------------

# diffusions: vss at both ends and on every odd one, drains on the even ones,
# ib (Xn1) and mirror_p (Xn2) either side of the row centre
set sink_l    [l sink]
set sink_pad  [pad_dy n [fw sink]]
set sink_ring [ring_dy n [fw sink]]
set sink_r    [ring $row_nf $sink_l]
set ib_j      [expr {$row_nf / 2 - 1}]
set mirror_j  [expr {$row_nf / 2 + 1}]
set ib_x      [sd 0 $row_nf $sink_l $ib_j]
set mirror_x  [sd 0 $row_nf $sink_l $mirror_j]

place buffer_sink 0 0

# sources to the ring and the vss bar over it
for {set j 1} {$j < $row_nf} {incr j 2} {
    set x [sd 0 $row_nf $sink_l $j]
    via $x -0.3 1 2
    via $x -$sink_ring 1 2
    vbar m2 $x -0.3 -$sink_ring 0.26
}
hbar m2 -$sink_ring [sd 0 $row_nf $sink_l 1] [sd 0 $row_nf $sink_l [expr {$row_nf - 1}]] 0.26
foreach j [list 0 $row_nf] side {-1 1} {
    tie [sd 0 $row_nf $sink_l $j] [expr {$side * $sink_r}] -0.3 0.3
}
label_at vss m2 [sd 0 $row_nf $sink_l 1] -$sink_ring

# dummy gates to the outer diffusions
foreach k [list 0 [expr {$row_nf - 1}]] j [list 0 $row_nf] sign {-1 1} {
    set x [sd 0 $row_nf $sink_l $j]
    set g [gate 0 $row_nf $sink_l $k]
    set y [expr {$sign * $sink_pad}]
    set end [expr {$y + $sign * 0.085}]
    rect li [expr {$x - 0.085}] [expr {min($end, 0)}] [expr {$x + 0.085}] [expr {max($end, 0)}]
    rect li [expr {min($x, $g) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($x, $g) + 0.085}] [expr {$y + 0.085}]
    # widened for the minimum area of m1
    rect m1 [expr {$g - 0.145}] [expr {min($y - $sign * 0.115, $y + $sign * 0.2)}] \
        [expr {$g + 0.145}] [expr {max($y - $sign * 0.115, $y + $sign * 0.2)}]
}

# gates, odd fingers contacted at the top and even ones at the bottom, joined
# through the Xn1 drain
hbar m1 $sink_pad [gate 0 $row_nf $sink_l 1] [gate 0 $row_nf $sink_l [expr {$row_nf - 3}]] 0.23
hbar m1 -$sink_pad [gate 0 $row_nf $sink_l 2] [gate 0 $row_nf $sink_l [expr {$row_nf - 2}]] 0.23
rect m1 [expr {$ib_x - 0.115}] -$sink_pad [expr {$ib_x + 0.115}] $sink_pad

# out drains up to the strap
set strap_y 2.5
for {set j 2} {$j < $row_nf} {incr j 2} {
    if {$j == $ib_j || $j == $mirror_j} continue
    set x [sd 0 $row_nf $sink_l $j]
    via $x 0.3 1 2
    vbar m2 $x 0.3 $strap_y 0.26
}
hbar m2 $strap_y [sd 0 $row_nf $sink_l 2] [sd 0 $row_nf $sink_l [expr {$row_nf - 2}]] 1.2

# ib and mirror_p leave the row downwards on m3
set low_y -3.0
foreach x [list $ib_x $mirror_x] {
    via $x -0.3 1 3
    vbar m3 $x -0.3 $low_y 0.3
}

# ------------------------------------------------------------------------------
# Follower, pfet mirror and replica
# ------------------------------------------------------------------------------

# MIM row, left to right: ib, coupling, bias and mirror_p
set mim_gap 3.1
set x0 -34.0
foreach name {ib coupling bias mirror} {
    set mim_x($name) [expr {$x0 + $mim($name) / 2.0}]
    set x0 [expr {$x0 + $mim($name) + $mim_gap}]
}

set row_y   6.2
set fol_x   $mim_x(coupling)
set fol_nf  [nf follower]
set fol_l   [l follower]
set fol_pad [pad_dy n [fw follower]]
set fol_ring [ring_dy n [fw follower]]
set fol_r   [ring $fol_nf $fol_l]
set join_x  [expr {$fol_x - $fol_r - 0.6}]
set vdd_y   [expr {$row_y + 2.5}]
set pm_x    9.0
set pm_l    [l mirror]
set rep_x   19.8
set rep_l   [l replica]

place buffer_follower $fol_x $row_y
place buffer_mirror $pm_x $row_y
place buffer_replica $rep_x $row_y

# follower: vdd on even diffusions, out on odd ones
for {set j 0} {$j <= $fol_nf} {incr j} {
    set x [sd $fol_x $fol_nf $fol_l $j]
    if {$j % 2 == 0} {
        via $x [expr {$row_y + 0.6}] 1 2
        vbar m2 $x [expr {$row_y + 0.6}] $vdd_y 0.28
    } else {
        via $x [expr {$row_y - 0.6}] 1 2
        vbar m2 $x [expr {$row_y - 0.6}] $strap_y 0.28
    }
}
label_at out m2 [sd $fol_x $fol_nf $fol_l 1] $strap_y

# follower gates, both bars joined left of the ring
hbar m1 [expr {$row_y + $fol_pad}] $join_x [gate $fol_x $fol_nf $fol_l [expr {$fol_nf - 1}]] 0.23
hbar m1 [expr {$row_y - $fol_pad}] $join_x [gate $fol_x $fol_nf $fol_l [expr {$fol_nf - 2}]] 0.23
vbar m1 $join_x [expr {$row_y - $fol_pad}] [expr {$row_y + $fol_pad}] 0.3
via $join_x $row_y 1 3

# follower and replica rings to the sink ring
foreach x [list [expr {$fol_x - 1.5}] [expr {$fol_x + 1.5}]] {
    vbar m1 $x $sink_ring [expr {$row_y - $fol_ring}] 0.3
}
vbar m1 $rep_x $sink_ring [expr {$row_y - [fw replica] / 2.0 - 0.785}] 0.3

# pfet mirror: mirror_p, vdd, bias; Xp1 gate to its drain
set pm_d [sd $pm_x 2 $pm_l 0]
set pm_b [sd $pm_x 2 $pm_l 2]
set pm_pad [expr {$row_y + [fw mirror] / 2.0 + 0.32}]
rect m1 [expr {$pm_d - 0.115}] $row_y [expr {$pm_d + 0.115}] [expr {$pm_pad + 0.115}]
rect m1 [expr {$pm_d - 0.115}] [expr {$pm_pad - 0.115}] \
    [expr {[gate $pm_x 2 $pm_l 1] + 0.23}] [expr {$pm_pad + 0.115}]
via $pm_x [expr {$row_y + 0.5}] 1 2
via $pm_x [expr {$row_y + [fw mirror] / 2.0 + 0.83}] 1 2
vbar m2 $pm_x [expr {$row_y + 0.5}] $vdd_y 0.28

# replica: bias drain and gate on the left, rep_s on the right
set rep_d [sd $rep_x 1 $rep_l 0]
set rep_s [sd $rep_x 1 $rep_l 1]
set rep_pad [expr {$row_y + [fw replica] / 2.0 + 0.275}]
rect m1 [expr {$rep_d - 0.115}] $row_y [expr {$rep_d + 0.115}] [expr {$rep_pad + 0.115}]
rect m1 [expr {$rep_d - 0.115}] [expr {$rep_pad - 0.115}] \
    [expr {$rep_x + 0.145}] [expr {$rep_pad + 0.115}]
# bottom gate contact widened for the minimum area of m1
rect m1 [expr {$rep_x - 0.145}] [expr {2 * $row_y - $rep_pad - 0.2}] \
    [expr {$rep_x + 0.145}] [expr {2 * $row_y - $rep_pad + 0.115}]

# bias between the mirror and the replica
via $pm_b $row_y 1 2
via $rep_d $row_y 1 2
hbar m2 $row_y $pm_b $rep_d 0.26

# vdd bar
set vdd_right 24.0
hbar m2 $vdd_y [sd $fol_x $fol_nf $fol_l 0] $vdd_right 0.4
label_at vdd m2 $pm_x $vdd_y

# ------------------------------------------------------------------------------
# MIMs
# ------------------------------------------------------------------------------

# Other metal3 must keep 1.34 um from a MIM, so the top plates are reached
# on m4 from vias that far below the row.
set mim_y0   11.0
set access_y 9.3
foreach name {ib coupling bias mirror} {
    set mim_top($name) [expr {$mim_y0 + $mim($name)}]
    place_mim buffer_c_$name $mim($name) $mim_x($name) [expr {$mim_y0 + $mim($name) / 2.0}]
}

# top plates
foreach name {ib bias mirror} x [list $mim_x(ib) 12.0 $mim_x(mirror)] {
    set tap_x($name) $x
    vbar m4 $x $access_y [expr {$mim_y0 + 1}] 0.42
    via $x $access_y 3 4
}
set in_y [expr {$mim_y0 + $mim(coupling) / 2.0}]
rect m4 [expr {$mim_x(coupling) - 1}] [expr {$in_y - 1}] [expr {$mim_x(coupling) + 1}] [expr {$in_y + 1}]
label_at in m4 $mim_x(coupling) $in_y

# gate from the follower to the coupling MIM's bottom plate
vbar m3 $join_x $row_y [expr {$mim_y0 + 0.5}] 0.3

# Bottom plates: ib and bias to vss, mirror_p to vdd. The vss drops land on
# source stubs of the sink row, so that their m2 pads merge with the stubs.
foreach x [list [sd 0 $row_nf $sink_l 5] [sd 0 $row_nf $sink_l [expr {$row_nf - 31}]]] {
    vbar m3 $x [expr {$mim_y0 + 0.5}] -$sink_ring 0.3
    via $x -$sink_ring 2 3
}
vbar m3 $vdd_right [expr {$mim_y0 + 0.5}] $vdd_y 0.3
via $vdd_right $vdd_y 2 3

# ------------------------------------------------------------------------------
# Bias lines round the rows
# ------------------------------------------------------------------------------

# ib: left of the rows to its MIM and its port
set ib_channel -30.0
hbar m3 $low_y $ib_channel $ib_x 0.3
vbar m3 $ib_channel $low_y $access_y 0.3
hbar m3 $access_y $ib_channel $tap_x(ib) 0.3
label_at ib m3 $ib_channel 0

# mirror_p: right of the rows to its MIM and to Xp1
set mirror_channel 30.0
set mirror_y [expr {$row_y - 0.8}]
hbar m3 $low_y $mirror_x $mirror_channel 0.3
vbar m3 $mirror_channel $low_y $access_y 0.3
hbar m3 $access_y $tap_x(mirror) $mirror_channel 0.3
hbar m3 $mirror_y $pm_d $mirror_channel 0.3
via $pm_d $mirror_y 1 3

# bias up to its MIM
via $tap_x(bias) $row_y 2 3
vbar m3 $tap_x(bias) $row_y $access_y 0.3

# rep_s over the vdd bar, then on m2 under the MIMs
set rep_out [expr {$rep_x + 1.1}]
hbar m1 $row_y $rep_s $rep_out 0.23
via $rep_out $row_y 1 3
vbar m3 $rep_out $row_y $access_y 0.3
via $rep_out $access_y 2 3

# ------------------------------------------------------------------------------
# Resistors above the MIMs
# ------------------------------------------------------------------------------

lassign $res(replica) r1_l r1_n
lassign $res(gate_bias) rg_l rg_n
set r1_x [expr {$rep_out - ($r1_l / 2.0 + 1.0)}]
set r1_y [expr {$mim_y0 + $mim(ib) + 0.2 + 0.6 + 1.78}]
set rg_x 12.0
set rg_y [expr {$r1_y + 1.78 + 0.5 + 3.44}]
place buffer_r_replica $r1_x $r1_y 90
place buffer_r_gate_bias $rg_x $rg_y 90

# Xr1: rep_s on the right, vss on the left to the ib MIM's bottom plate
set r1_count [expr {$r1_n + 2}]
foreach k [list 0 [expr {$r1_count - 1}]] {
    foreach side {-1 1} {tie_head $r1_x $r1_l [segment_y $r1_y $r1_count $k] $side}
}
set r1_mid [segment_y $r1_y $r1_count 1]
tie_head $r1_x $r1_l $r1_mid -1
vbar m2 $rep_out $access_y $r1_mid 0.28
via $rep_out $r1_mid 1 2
set r1_vss [expr {[head_x $r1_x $r1_l -1] + 0.5}]
via $r1_vss $r1_mid 1 3
vbar m3 $r1_vss $r1_mid [expr {$mim_top(ib) - 0.5}] 0.3

# Xrg: five segments in series, gate on the left, bias on the right
set rg_count [expr {$rg_n + 2}]
foreach k [list 0 [expr {$rg_count - 1}]] {
    foreach side {-1 1} {tie_head $rg_x $rg_l [segment_y $rg_y $rg_count $k] $side}
}
for {set k 1} {$k < $rg_n} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    join_heads $rg_x $rg_l [segment_y $rg_y $rg_count $k] [segment_y $rg_y $rg_count [expr {$k + 1}]] $side
}
set gate_y [segment_y $rg_y $rg_count 1]
set gate_x [expr {[head_x $rg_x $rg_l -1] - 0.4}]
via $gate_x $gate_y 1 3
vbar m3 $gate_x $gate_y [expr {$mim_top(coupling) - 0.5}] 0.3
set bias_y [segment_y $rg_y $rg_count $rg_n]
set bias_x [expr {[head_x $rg_x $rg_l 1] - 0.4}]
via $bias_x $bias_y 1 4
rect m3 [expr {$bias_x - 0.3}] [expr {$bias_y - 0.3}] [expr {$bias_x + 0.3}] [expr {$bias_y + 0.3}]
set bias_drop 18.0
vbar m4 $bias_drop [expr {$mim_top(bias) - 1}] $bias_y 0.42
hbar m4 $bias_y $bias_drop $bias_x 0.42

# both resistor rings to vss
set r1_ring [ring_side_x $r1_x $r1_l 1]
set rg_ring [ring_side_x $rg_x $rg_l 1]
set ring_y [expr {$r1_y + 1.78 + 0.25}]
vbar m1 $r1_ring $r1_y $ring_y 0.23
hbar m1 $ring_y $r1_ring $rg_ring 0.23
vbar m1 $rg_ring $ring_y $rg_y 0.23

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/arita_buffer.gds
quit -noprompt
