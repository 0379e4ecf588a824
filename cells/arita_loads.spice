* ==============================================================================
* arita_loads.spice   Tank Q resistors and stagger capacitor
* ==============================================================================

.subckt arita_loads t1 t2 vss

* ------------------------------------------------------------------------------
* Tank 1
* ------------------------------------------------------------------------------

* R1, about 7.7 kohm, sets the damping of stage 1 with the 38 fF Cff of the tank
Xrq1  t1  vq1 vss sky130_fd_pr__res_high_po w=1.41 l=32.1
* AC ground of R1, about 3.2 pF (250 ohm at 200 MHz)
* as four 20 um units in parallel, because the MIM generator stops at 30 um
Xcq1a vq1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcq1b vq1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcq1c vq1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcq1d vq1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* Tank 2
* ------------------------------------------------------------------------------

* R2, about 12.5 kohm, holds stage 2's Q near 8.4 with arita_tank_lin's L
Xrq2  t2  vq2 vss sky130_fd_pr__res_high_po w=1.41 l=52
* four 20 um units, as for vq1
Xcq2a vq2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcq2b vq2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcq2c vq2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcq2d vq2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* stagger, about 0.1 pF, moves tank 2 down to 188 MHz
Xcst  t2  vss sky130_fd_pr__cap_mim_m3_1 w=7.0  l=7.0

.ends arita_loads
