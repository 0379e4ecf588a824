* ==============================================================================
* arita_tank_bias.spice   Local bias voltages of one active-inductor tank
* ==============================================================================

.subckt arita_tank_bias vcm ibn ibp ica icb vref vdd vss

* ------------------------------------------------------------------------------
* Tail gate
* ------------------------------------------------------------------------------

* tail mirror input
Xn_td   ibn     ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 m=2 $ 1:10 of the tail by width, two fingers as drawn
Xc_ibn  ibn     vss     sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* ------------------------------------------------------------------------------
* pfet gate and cascode gates
* ------------------------------------------------------------------------------

* pfet source gate, coded current
Xp_sd   ibp_s   ibp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=40   l=0.35 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one unit, 0.25 uA/um keeps the ibp pin high
Xp_sdc  ibp     icb     ibp_s   vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.18 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ gives the diode the drain voltage of the sources
Xc_ibp  ibp     vdd     sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* The cascode gate sits one resistor drop below a diode at the density of the
* cascodes, so the drop is the drain voltage of the pfet sources. L=0.18 is the
* longest cascode that keeps the icb pin above 0.5 V at 1.7 V and -20 C.
Xp_cd   icb_d   icb_d   vdd     vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.18 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 0.5 uA/um like the cascodes
Xr_cd   icb_d   icb     vss     sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, 0.2 V
Xc_icb  icb     vdd     sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* nfet cascode gate, diode on a resistor
Xn_cd   ica     ica     ica_s   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 5 uA/um, Vgs a little under the cascode's
Xr_ca   ica_s   vss     vss     sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm, cascode node near 0.3 V
Xc_ica  ica     vss     sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* ------------------------------------------------------------------------------
* Reference gate
* ------------------------------------------------------------------------------

* filtered from the shared vcm, so no tank signal reaches the other tank
Xr_ref  vcm     vref    vss     sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm
* The 2 pF MIM would be 32 um a side, past the generator's 30 um, so it is
* four 16 um units of the same total area.
Xc_ref1 vref    vss     sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 2 pF in all
Xc_ref2 vref    vss     sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xc_ref3 vref    vss     sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xc_ref4 vref    vss     sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends arita_tank_bias
