* ==============================================================================
* arita_tank_lin.spice   Linear active-inductor tank for stage 2
* ==============================================================================

.subckt arita_tank_lin tank vref ngate pgate ncas pcas c3 c2 c1 c0 gm2 gm1 gm0 vdd vss

* ------------------------------------------------------------------------------
* Positive transconductor, degenerated
* ------------------------------------------------------------------------------

* pair as in tank 1, so its gm follows the shared code alike
Xn_m1a  vdd     tank    src_a   vss  sky130_fd_pr__nfet_01v8 w=10   l=1    ad=2.9    as=1.45   pd=20.58  ps=10.29
Xn_m1b  vdd     tank    src_a   vss  sky130_fd_pr__nfet_01v8 w=10   l=1    ad=2.9    as=1.45   pd=20.58  ps=10.29
Xn_m2a  n1      vref    src_b   vss  sky130_fd_pr__nfet_01v8 w=10   l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
Xn_m2b  n1      vref    src_b   vss  sky130_fd_pr__nfet_01v8 w=10   l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29

* each side on its own half of tank 1's tail
Xn_t1   src_a   ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=5.8    pd=20.29  ps=40.58
Xn_t2   src_a   ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=2.9    pd=20.29  ps=20.29
Xn_t3   src_b   ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=2.9    pd=20.29  ps=20.29
Xn_t4   src_b   ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=5.8    pd=20.29  ps=40.58

* Side a's source swings near the tank voltage and couples into the tail gate,
* which side b's tail then hands to node 1. This holds the gate still above a
* few MHz, so that path stays in phase.
Xc_ng1  ngate   vss     sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF each
Xc_ng2  ngate   vss     sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Degeneration between the sources, carrying no DC. Its conductance follows
* the pair's source conductance over the gm code, so that g R stays between
* 5.9 and 6.2 and the source-node lag and the Cff lead scale alike. The
* segments add on the three gm pins, fitted to g within 3%. Every switch sits
* mid-segment, where only the common mode swings. Lengths include each half's
* 0.96 kohm of heads.
Xr_d0a  src_a   deg0    vss     sky130_fd_pr__res_high_po w=0.35 l=4.63 $ base, 11.1 kohm
Xr_d0b  deg0    src_b   vss     sky130_fd_pr__res_high_po w=0.35 l=4.63

Xr_d1a  src_a   deg1a   vss     sky130_fd_pr__res_high_po w=0.35 l=35.70 $ gm0, 73.3 kohm with the switch
Xn_d1   deg1a   gm0     deg1b   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
Xr_d1b  deg1b   src_b   vss     sky130_fd_pr__res_high_po w=0.35 l=35.70

Xr_d2a  src_a   deg2a   vss     sky130_fd_pr__res_high_po w=0.35 l=17.70 $ gm1, 37.4 kohm
Xn_d2   deg2a   gm1     deg2b   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
Xr_d2b  deg2b   src_b   vss     sky130_fd_pr__res_high_po w=0.35 l=17.70

Xr_d3a  src_a   deg3a   vss     sky130_fd_pr__res_high_po w=0.35 l=8.20  $ gm2, 18.4 kohm
Xn_d3   deg3a   gm2     deg3b   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
Xr_d3b  deg3b   src_b   vss     sky130_fd_pr__res_high_po w=0.35 l=8.20

* node 1 load, half the tail
Xp_l    n1_p    pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=200  l=0.35 ad=29     as=29     pd=200.58 ps=200.58 $ 5 units, 50 uA
Xp_lc   n1      pcas    n1_p    vdd  sky130_fd_pr__pfet_01v8 w=100  l=0.18 ad=14.5   as=14.5   pd=100.29 ps=100.29 $ 0.5 uA/um

* AC-coupled shunt on node 1. The source-node lag and the Cff lead nearly
* cancel, and a few percent of g R moves the inductor's real part by tens of
* ohms, so this adds a floor of G/(gm1 gm2), about 10 ohm, above a few MHz.
* Without it the real part fell to 2.3 ohm at ss_1v7_m20.
Xr_n1   n1      n1_r    vss     sky130_fd_pr__res_high_po w=0.35 l=199 $ 200 kohm
Xc_n1   n1_r    vss     sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, corner near 1.6 MHz

* C1 sets L near 740 nH at gm code 3 with the node's own devices, which
* carry about 60% of it.
Xc_1    n1      vss     sky130_fd_pr__cap_mim_m3_1 w=6.6  l=6.6

* The degenerated gm1 is a quarter of tank 1's, so a small Cff gives the lead
* that cancels the lag of the source, cascode and tail-gate paths. At 2.5 um
* the real part went negative near 150 MHz at gm codes 3 to 5, and each step
* larger costs Q at low gm codes.
Xc_ff   tank    n1      sky130_fd_pr__cap_mim_m3_1 w=2.7  l=2.7

* ------------------------------------------------------------------------------
* Negative transconductor
* ------------------------------------------------------------------------------

* M4 at tank 1's density, with 400 uA at gm code 4, so that the inductor
* current at 126 mV on the tank stays near a third of its bias
Xn_m4   casc    n1      vss     vss  sky130_fd_pr__nfet_01v8 w=66   l=0.15 ad=6.6    as=19.14  pd=66.2   ps=132.58
Xn_m3   tank    ncas    casc    vss  sky130_fd_pr__nfet_01v8 w=33   l=0.15 ad=4.79   as=3.3    pd=33.29  ps=33.2   $ half of M4, as in tank 1

* The kit's bins stop short of 1600 um, so the source is two devices.
Xp_sa   tank_p  pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=800  l=0.35 ad=116    as=116    pd=800.58 ps=800.58 $ 20 units each, 400 uA in all
Xp_sb   tank_p  pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=800  l=0.35 ad=116    as=116    pd=800.58 ps=800.58
Xp_sc   tank    pcas    tank_p  vdd  sky130_fd_pr__pfet_01v8 w=800  l=0.18 ad=116    as=116    pd=800.58 ps=800.58 $ 0.5 uA/um

* The pcas pin is held by 0.5 pF in arita_tank_bias behind 21 kohm, about
* as much as the cascodes' own gate capacitance here, so alone it follows the
* tank and the real part went negative at ss and 85 C. 2 pF at the gate
* holds it still.
Xc_pc1  pcas    vdd     sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF each
Xc_pc2  pcas    vdd     sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* Tank capacitance
* ------------------------------------------------------------------------------

* Bank units are half of tank 1's in area, in step with the tank capacitance,
* which the larger L about halves. The bank then spans about +-12% in f0.
Xc_b0   tank    bank0   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b1a  tank    bank1   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b1b  tank    bank1   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b2a  tank    bank2   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b2b  tank    bank2   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b2c  tank    bank2   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b2d  tank    bank2   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b3a  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b3b  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b3c  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b3d  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b3e  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b3f  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b3g  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9
Xc_b3h  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=3.9  l=3.9

* bank switches, 5 um per unit, halved with the unit
Xn_s0   bank0   c0      vss     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58
Xn_s1   bank1   c1      vss     vss  sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
Xn_s2   bank2   c2      vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58
Xn_s3   bank3   c3      vss     vss  sky130_fd_pr__nfet_01v8 w=40   l=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58

* weak pull-ups as in tank 1
Xp_u0   bank0   c0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42
Xp_u1   bank1   c1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42
Xp_u2   bank2   c2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42
Xp_u3   bank3   c3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42

.ends arita_tank_lin
