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
    r2     { 1.41   52    }
}

# MIM sides in um
array set mim {
    vq      20
    stagger 7.0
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
# vq MIM grid
# ------------------------------------------------------------------------------

# two columns of units for vq1, then two for vq2, bottom plates merged on m3
set unit_pitch [expr {$mim(vq) + 1.67}]
set unit_half  [expr {$mim(vq) / 2.0}]
set unit_gap   [expr {$unit_pitch - $mim(vq)}]
set grid_x     $unit_half
set grid_y     $unit_half
set grid_top   [expr {$grid_y + $unit_pitch + $unit_half}]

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

# The stagger MIM and the resistor ring share a strip above the grid, the MIM
# at its left end. Everything to the right follows its side.
set strip_y      [expr {$grid_top + $unit_gap}]
set stagger_half [expr {$mim(stagger) / 2.0}]
set stagger_x    $stagger_half
set stagger_y    [expr {$strip_y + $stagger_half}]
place_mim loads_stagger $mim(stagger) $stagger_x $stagger_y

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# Rows along x from the grid up: R1's dummy, R1, R2, R2's dummy, all centred
# on one line, each dummy of its own resistor's length.
set res_w     [w r1]
set res_pitch [expr {$res_w + 0.48}]
set res_cells {loads_r1 loads_r1 loads_r2 loads_r2}
set res_names {r1 r1 r2 r2}
set ring_hx   [expr {max([l r1], [l r2]) / 2.0 + 2.08 + 0.75}]
set ring_hy   [expr {1.5 * $res_pitch + $res_w / 2.0 + 0.75}]
set ring_x1   [expr {$stagger_x + $stagger_half + 0.2 + 1.66 + 1.0}]
set ring_x2   [expr {$ring_x1 + 2 * $ring_hx}]
set ring_y1   $strip_y
set ring_y2   [expr {$ring_y1 + 2 * $ring_hy}]
set res_x     [expr {$ring_x1 + $ring_hx}]
for {set i 0} {$i < 4} {incr i} {
    set res_y($i) [expr {$ring_y1 + $ring_hy + ($i - 1.5) * $res_pitch}]
    place [lindex $res_cells $i] $res_x $res_y($i) 90
    set pad($i) [expr {[l [lindex $res_names $i]] / 2.0 + 1.0}]
}
tap_ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2

# dummy ends on the ring below or above them
foreach i {0 3} edge [list $ring_y1 $ring_y2] {
    foreach x [list [expr {$res_x - $pad($i)}] [expr {$res_x + $pad($i)}]] {
        rect li [expr {$x - 0.3}] [expr {min($res_y($i), $edge) - 0.085}] \
            [expr {$x + 0.3}] [expr {max($res_y($i), $edge) + 0.085}]
    }
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# t1 at the right end of R1
set x [expr {$res_x + $pad(1)}]
via $x $res_y(1) 1 2
label_at t1 m2 $x $res_y(1)

# t2 at the left end of R2, on to the stagger MIM's top plate
set x [expr {$res_x - $pad(2)}]
stack $x $res_y(2) 1 4
hbar m4 $res_y(2) $stagger_x $x 1.0
vbar m4 $stagger_x $res_y(2) $stagger_y 1.0
label_at t2 m4 $x $res_y(2)

# vq1 from the left end of R1 and vq2 from the right end of R2, along the
# gap above the grid to the frame's outer column of each node. A drop straight
# into the grid could end in the gap between two units, as the ring moves
# with the stagger MIM's side, and leave an m4 notch.
set jog_y [expr {$grid_top + $unit_gap / 2.0}]
foreach i {1 2} side {-1 1} column {1 3} {
    set x [expr {$res_x + $side * $pad($i)}]
    lassign [unit_xy $column 1] xu yu
    stack $x $res_y($i) 1 4
    vbar m4 $x $res_y($i) $jog_y 1.0
    hbar m4 $jog_y $x $xu 1.0
    vbar m4 $xu $jog_y $yu 1.0
}

# vss from the tap ring and the stagger MIM's bottom plate down to the grid
contact $res_x $ring_y1 3
vbar m3 $res_x $grid_top $ring_y1 1.0
label_at vss m3 $res_x [expr {($grid_top + $ring_y1) / 2.0}]
vbar m3 $stagger_x $grid_top $strip_y 2.0

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/arita_loads.gds
quit -noprompt
