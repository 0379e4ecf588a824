# ==============================================================================
# arita_loads.tcl   Layout of the tank Q resistors and MIMs
# ==============================================================================

source layout/common.tcl
set top arita_loads

# ------------------------------------------------------------------------------
# Local helpers
# ------------------------------------------------------------------------------

# li to m1 contact, then the via stack up to metal level to
proc contact {x y {to 1}} {
    box values [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
    if {$to > 1} {stack $x $y 1 $to}
}

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# res_high_po width and body length in um
#              w      l
array set size {
    r1     { 1.41   32.1  }
    r2     { 1.41   25.85 }
}

# MIM sides in um
array set mim {
    vq      20
    stagger 14.7
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

foreach name {r1 r2} {
    device loads_$name sky130_fd_pr__res_high_po_1p41 w [w $name] l [l $name] guard 0
}
foreach name {vq stagger} {
    device loads_$name sky130_fd_pr__cap_mim_m3_1 w $mim($name) l $mim($name)
    free_mim loads_$name $mim($name)
}

load $top

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# R1 and R2 side by side, each with a dummy of its own length outside it
set res_w     [w r1]
set res_pitch [expr {$res_w + 0.48}]
set res_cells {loads_r1 loads_r1 loads_r2 loads_r2}
set res_names {r1 r1 r2 r2}
for {set i 0} {$i < 4} {incr i} {
    set res_x($i) [expr {$i * $res_pitch}]
    place [lindex $res_cells $i] $res_x($i) 0
    set pad($i) [expr {[l [lindex $res_names $i]] / 2.0 + 1.0}]
}

set ring_x1 [expr {-$res_w / 2.0 - 0.75}]
set ring_x2 [expr {$res_x(3) + $res_w / 2.0 + 0.75}]
set ring_y  [expr {[l r1] / 2.0 + 2.08 + 0.75}]
tap_ring p $ring_x1 -$ring_y $ring_x2 $ring_y

# dummy ends on the ring
foreach i {0 3} edge [list $ring_x1 $ring_x2] {
    foreach y [list $pad($i) -$pad($i)] {
        rect li [expr {min($res_x($i), $edge) - 0.085}] [expr {$y - 0.3}] \
            [expr {max($res_x($i), $edge) + 0.085}] [expr {$y + 0.3}]
    }
}

# ------------------------------------------------------------------------------
# vq MIM grid
# ------------------------------------------------------------------------------

# two columns of units for vq1, then two for vq2, bottom plates merged on m3
set unit_pitch [expr {$mim(vq) + 1.67}]
set unit_half  [expr {$mim(vq) / 2.0}]
set grid_x     [expr {$ring_x2 + 4.0 + $unit_half}]
set grid_y     [expr {-$unit_pitch / 2.0}]

proc unit_xy {column row} {
    list [expr {$::grid_x + $column * $::unit_pitch}] [expr {$::grid_y + $row * $::unit_pitch}]
}

for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 2} {incr row} {
        lassign [unit_xy $column $row] x y
        place_mim loads_vq $mim(vq) $x $y
    }
}
lassign [unit_xy 0 0] x0 y0
lassign [unit_xy 3 1] x1 y1
rect m3 [expr {$x0 - $unit_half - 0.2}] $y0 [expr {$x1 + $unit_half + 1.66}] $y1

# top plates of each node joined on m4
foreach first {0 2} {
    lassign [unit_xy $first 0] xa ya
    lassign [unit_xy [expr {$first + 1}] 1] xb yb
    foreach y [list $ya $yb] {rect m4 $xa [expr {$y - 0.5}] $xb [expr {$y + 0.5}]}
    foreach x [list $xa $xb] {rect m4 [expr {$x - 0.5}] $ya [expr {$x + 0.5}] $yb}
}

# ------------------------------------------------------------------------------
# Stagger MIM
# ------------------------------------------------------------------------------

set stagger_half [expr {$mim(stagger) / 2.0}]
set stagger_x    [expr {$ring_x1 - 0.085 - 0.5 - 1.66 - $stagger_half}]
set stagger_y    $pad(2)
place_mim loads_stagger $mim(stagger) $stagger_x $stagger_y

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# t1 at the top of R1
via $res_x(1) $pad(1) 1 2
label_at t1 m2 $res_x(1) $pad(1)

# t2 at the top of R2, on to the stagger MIM's top plate
stack $res_x(2) $pad(2) 1 4
hbar m4 $pad(2) $stagger_x $res_x(2) 1.0
label_at t2 m4 $res_x(2) $pad(2)

# vq1 from the foot of R1 into the nearest unit
set lift_x [expr {$ring_x2 + 1.5}]
lassign [unit_xy 0 0] x y
via $res_x(1) -$pad(1) 1 2
hbar m2 -$pad(1) $res_x(1) $lift_x
stack $lift_x -$pad(1) 2 4
hbar m4 -$pad(1) $lift_x $x 1.0

# vq2 from the foot of R2, under the grid to its own units
set bus_y [expr {$grid_y - $unit_half - 1.2}]
lassign [unit_xy 2 0] x2 y
lassign [unit_xy 3 0] x3 y
vbar m1 $res_x(2) -$pad(2) $bus_y 0.5
stack $res_x(2) $bus_y 1 4
hbar m4 $bus_y $res_x(2) $x3 1.0
foreach x [list $x2 $x3] {rect m4 [expr {$x - 0.5}] $bus_y [expr {$x + 0.5}] $y}

# vss from the tap ring to the bottom plates
contact $ring_x2 0 3
hbar m3 0 $ring_x2 [expr {$grid_x - $unit_half}] 1.0
label_at vss m3 $lift_x 0
set stagger_foot [expr {$stagger_y - $stagger_half + 0.5}]
contact $ring_x1 $stagger_foot 3
hbar m3 $stagger_foot [expr {$stagger_x + $stagger_half}] $ring_x1 1.0

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/arita_loads.gds
quit -noprompt
