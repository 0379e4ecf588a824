# ==============================================================================
# arita_tank_bias.tcl   Layout of the ARITA tank bias cell
# ==============================================================================

source layout/common.tcl
set top arita_tank_bias

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Total width, length and finger width in um. The pfets take the finger width
# of the tank's pfet rows, so that the mirror ratios hold finger for finger.
#                  w      l      finger
array set size {
    tail_diode  {   8     0.5    4    }
    ncas_diode  {   2     0.15   2    }
    source_diode {  40    0.35   20   }
    source_cas  {  20     0.18   20   }
    pcas_diode  {  20     0.18   20   }
}

# resistor lengths, 0.35 um wide, one segment each
array set res {
    pcas   20
    ncas   29
    ref    50
}

# Every MIM is one 16 um unit. The reference filter takes four of them.
set unit 16.0

# ------------------------------------------------------------------------------
# Local helpers
# ------------------------------------------------------------------------------

# A gate pad that no wire reaches is widened away from its device, to meet the
# minimum area of m1.
proc widen_pad {x y sign} {
    rect m1 [expr {$x - 0.145}] [expr {min($y - $sign * 0.115, $y + $sign * 0.23)}] \
        [expr {$x + 0.145}] [expr {max($y - $sign * 0.115, $y + $sign * 0.23)}]
}

# via from m2 to m4 with enough m3 for its minimum area
proc lift {x y} {
    via $x $y 2 4
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

nmos tank_bias_td  tail_diode   [nf tail_diode]
nmos tank_bias_ncd ncas_diode   1
pmos tank_bias_psd source_diode [nf source_diode]
pmos tank_bias_psc source_cas   1
pmos tank_bias_pcd pcas_diode   1

foreach name {pcas ncas ref} {
    device tank_bias_r_$name sky130_fd_pr__res_high_po_0p35 l $res($name) nx 3 \
        viagt 100 viagb 100
}

# The bottom plate is taken on m3 only, so the generator's m4 contact at the
# right edge is removed and m4 can cross between units.
device tank_bias_mim sky130_fd_pr__cap_mim_m3_1 w $unit l $unit
set unit_right [expr {$unit / 2.0 - 0.73}]
box values [expr {$unit_right + 1.1}]um [expr {-$unit / 2.0 - 1}]um \
    [expr {$unit_right + 1.7}]um [expr {$unit / 2.0 + 1}]um
erase m4
erase via3

load $top

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# MIM columns; lower row ibn, ica, icb, ibp; upper row the reference filter
set pitch    [expr {$unit + 3.1}]
set low_y0   15.2
set high_y0  [expr {$low_y0 + $unit + 2.0}]
set access   13.5
set cross    12.5
for {set i 0} {$i < 4} {incr i} {set column($i) [expr {$i * $pitch}]}

foreach i {0 1 2 3} {
    place_mim tank_bias_mim $unit $column($i) [expr {$low_y0 + $unit / 2.0}]
    place_mim tank_bias_mim $unit $column($i) [expr {$high_y0 + $unit / 2.0}]
}

# device row under the MIMs
set td_x  0.0
set ncd_x 26.0
set pcd_x 36.0
set psc_x 39.0
set psd_x 42.4
place tank_bias_td  $td_x  0
place tank_bias_ncd $ncd_x 0
place tank_bias_pcd $pcd_x 0
place tank_bias_psc $psc_x 0
place tank_bias_psd $psd_x 0

# resistors below the devices (pcas, ncas) and above the MIMs (ref)
set res_y   -14.5
set ncas_x  12.0
set pcas_x  47.635
set ref_x   28.6
set ref_y   [expr {$high_y0 + $unit + 0.2 + 0.6 + 1.78}]
place tank_bias_r_ncas $ncas_x $res_y 90
place tank_bias_r_pcas $pcas_x $res_y 90
place tank_bias_r_ref  $ref_x  $ref_y 90

# ------------------------------------------------------------------------------
# Tail diode (ibn)
# ------------------------------------------------------------------------------

set td_l   [l tail_diode]
set td_pad [pad_dy n [fw tail_diode]]
set td_ring [ring_dy n [fw tail_diode]]
set g0 [gate $td_x 2 $td_l 0]
set g1 [gate $td_x 2 $td_l 1]

# vss outside, ibn in the middle up to both top gate contacts
tie [sd $td_x 2 $td_l 0] [expr {$td_x - [ring 2 $td_l]}] -1 1
tie [sd $td_x 2 $td_l 2] [expr {$td_x + [ring 2 $td_l]}] -1 1
rect m1 [expr {$td_x - 0.115}] 0 [expr {$td_x + 0.115}] $td_pad
foreach y [list $td_pad -$td_pad] {hbar m1 $y $g0 $g1 0.23}
via $td_x -1 1 2
vbar m2 $td_x -1 $access 0.28
lift $td_x $access
vbar m4 $td_x $access [expr {$low_y0 + 1}] 0.42
label_at ibn m2 $td_x [expr {$td_ring + 1}]

# ------------------------------------------------------------------------------
# Cascode diode (ica)
# ------------------------------------------------------------------------------

set ncd_l   [l ncas_diode]
set ncd_pad [pad_dy n [fw ncas_diode]]
set ncd_ring [ring_dy n [fw ncas_diode]]
set ncd_d [sd $ncd_x 1 $ncd_l 0]
set ncd_s [sd $ncd_x 1 $ncd_l 1]
set ncd_out [expr {$ncd_x + 1.1}]

rect m1 [expr {$ncd_d - 0.115}] 0 [expr {$ncd_d + 0.115}] [expr {$ncd_pad + 0.115}]
widen_pad $ncd_x -$ncd_pad -1
via $ncd_d 0 1 2
vbar m2 $ncd_d 0 $access 0.28
lift $ncd_d $access
vbar m4 $ncd_d $access [expr {$low_y0 + 1}] 0.42
label_at ica m2 $ncd_d [expr {$ncd_ring + 1}]

# ica_s out past the ring and down to its resistor
hbar m1 0 $ncd_s $ncd_out 0.23
via $ncd_out 0 1 2
vbar m2 $ncd_out 0 $res_y 0.28
via $ncd_out $res_y 1 2

# ------------------------------------------------------------------------------
# pfet diodes and cascode (ibp, icb)
# ------------------------------------------------------------------------------

set p_pad  [pad_dy p [fw source_diode]]
set p_ring [ring_dy p [fw source_diode]]
set psd_l  [l source_diode]
set psc_l  [l source_cas]
set pcd_l  [l pcas_diode]
set psd_g0 [gate $psd_x 2 $psd_l 0]
set psd_g1 [gate $psd_x 2 $psd_l 1]
set psc_s  [sd $psc_x 1 $psc_l 0]
set psc_d  [sd $psc_x 1 $psc_l 1]
set pcd_s  [sd $pcd_x 1 $pcd_l 0]
set pcd_d  [sd $pcd_x 1 $pcd_l 1]

rect nwell [expr {$pcd_x - 1.07}] [expr {-$p_ring - 0.265}] \
    [expr {$psd_x + 1.475}] [expr {$p_ring + 0.265}]

# vdd: outer diffusions tied to the rings, rings joined over the top
tie [sd $psd_x 2 $psd_l 0] [expr {$psd_x - [ring 2 $psd_l]}] -1 1
tie [sd $psd_x 2 $psd_l 2] [expr {$psd_x + [ring 2 $psd_l]}] -1 1
tie $pcd_s [expr {$pcd_x - [ring 1 $pcd_l]}] -1 1
hbar m1 $p_ring $pcd_x $psd_x 0.23

# Xp_cd: drain up to its gate, down to the pcas resistor
rect m1 [expr {$pcd_d - 0.115}] 0 [expr {$pcd_d + 0.115}] [expr {$p_pad + 0.115}]
widen_pad $pcd_x -$p_pad -1
via $pcd_d -9 1 2
vbar m2 $pcd_d -9 $res_y 0.28
via $pcd_d $res_y 1 2

# ibp_s between the source diode's drain and the cascode's source
via $psd_x 5 1 2
via $psc_s 5 1 2
hbar m2 5 $psc_s $psd_x 0.26

# ibp: cascode drain to the source diode's gates and the ibp MIM
set ibp_y -12.0
set ibp_x 50.0
foreach y [list $p_pad -$p_pad] {hbar m1 $y $psd_g0 $psd_g1 0.23}
via $psc_d -5 1 2
vbar m2 $psc_d -5 $ibp_y 0.28
hbar m2 $ibp_y $psc_d $ibp_x 0.28
via $psd_x -$p_pad 1 2
vbar m2 $psd_x -$p_pad $ibp_y 0.28
vbar m2 $ibp_x $ibp_y $access 0.28
lift $ibp_x $access
vbar m4 $ibp_x $access [expr {$low_y0 + 1}] 0.42
label_at ibp m2 $ibp_x 0

# icb: cascode gate to the icb MIM and the far end of the pcas resistor
set icb_x [expr {[head_x $pcas_x $res(pcas) 1] - 0.4}]
widen_pad $psc_x -$p_pad -1
via $psc_x $p_pad 1 2
vbar m2 $psc_x $p_pad $cross 0.28
via $psc_x $cross 2 4
vbar m4 $psc_x $cross [expr {$low_y0 + 1}] 0.42
hbar m3 $cross $psc_x $icb_x 0.3
vbar m3 $icb_x $cross $res_y 0.3
via $icb_x $res_y 1 3
label_at icb m3 $icb_x 0

# ------------------------------------------------------------------------------
# MIM plates
# ------------------------------------------------------------------------------

# lower row: ibn and ica on vss, icb and ibp on vdd
hbar m3 [expr {$low_y0 + $unit / 2.0}] $column(0) $column(1) 1.0
hbar m3 [expr {$low_y0 + $unit / 2.0}] $column(2) $column(3) 1.0

# upper row: four units in parallel, bottom plates to the vss pair below
hbar m3 [expr {$high_y0 + $unit / 2.0}] $column(0) $column(3) 1.0
hbar m4 [expr {$high_y0 + $unit / 2.0}] $column(0) $column(3) 2.0
vbar m3 $column(0) [expr {$low_y0 + $unit - 0.5}] [expr {$high_y0 + 0.5}] 1.0

# vss drops to the nfet rings, vdd drop to the pfet rings
set vss_x [expr {$td_x - 1.0}]
via $vss_x $td_ring 1 3
vbar m3 $vss_x $td_ring [expr {$low_y0 + 0.5}] 0.3
set ncd_vss [expr {$ncd_x + 0.7}]
via $ncd_vss $ncd_ring 1 3
vbar m3 $ncd_vss $ncd_ring [expr {$low_y0 + 0.5}] 0.3
label_at vss m3 $vss_x [expr {$td_ring + 2}]

set vdd_x [expr {$pcd_x - 0.5}]
via $vdd_x $p_ring 1 3
vbar m3 $vdd_x $p_ring [expr {$low_y0 + 0.5}] 0.3
label_at vdd m3 $vdd_x [expr {$p_ring + 1}]

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

foreach name {ncas pcas} x [list $ncas_x $pcas_x] {
    foreach k {0 2} {
        foreach side {-1 1} {tie_head $x $res($name) [segment_y $res_y 3 $k] $side}
    }
}
foreach k {0 2} {
    foreach side {-1 1} {tie_head $ref_x $res(ref) [segment_y $ref_y 3 $k] $side}
}

# ncas resistor to vss on its left, its ring to the tail diode's ring
tie_head $ncas_x $res(ncas) $res_y -1
set ncas_ring [ring_side_x $ncas_x $res(ncas) -1]
set ring_y -4.0
vbar m1 $ncas_ring $res_y $ring_y 0.23
hbar m1 $ring_y $ncas_ring $vss_x 0.23
vbar m1 $vss_x $ring_y -$td_ring 0.23
hbar m1 $res_y [ring_side_x $ncas_x $res(ncas) 1] [ring_side_x $pcas_x $res(pcas) -1] 0.23

# reference filter: vcm on the left, vref down to the upper MIM row
set vcm_x [expr {[head_x $ref_x $res(ref) -1] + 0.4}]
via $vcm_x $ref_y 1 2
hbar m2 $ref_y $vcm_x [expr {$vcm_x + 1}] 0.28
label_at vcm m2 $vcm_x $ref_y

set vref_x [expr {[head_x $ref_x $res(ref) 1] - 0.4}]
via $vref_x $ref_y 1 4
rect m3 [expr {$vref_x - 0.3}] [expr {$ref_y - 0.3}] [expr {$vref_x + 0.3}] [expr {$ref_y + 0.3}]
vbar m4 $vref_x $ref_y [expr {$high_y0 + $unit - 0.5}] 0.42
label_at vref m4 $vref_x [expr {$ref_y - 1}]

set ref_ring [ring_side_x $ref_x $res(ref) -1]
via $ref_ring $ref_y 1 3
vbar m3 $ref_ring $ref_y [expr {$high_y0 + $unit - 0.5}] 0.3

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/arita_tank_bias.gds
quit -noprompt
