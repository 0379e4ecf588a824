* ==============================================================================
* arita_tank.spice   Active-inductor tank with 4-bit capacitor bank
* ==============================================================================

.subckt arita_tank tank vref ngate pgate ncas pcas c3 c2 c1 c0 vdd vss

* ------------------------------------------------------------------------------
* Positive transconductor
* ------------------------------------------------------------------------------

* Common-centroid pair, fingers ABBA with every source diffusion shared, so the
* source node carries little junction capacitance.
Xn_m1a  vdd     tank    tail    vss  sky130_fd_pr__nfet_01v8 w=10   l=1    ad=2.9    as=1.45   pd=20.58  ps=10.29
Xn_m2a  n1      vref    tail    vss  sky130_fd_pr__nfet_01v8 w=10   l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
Xn_m2b  n1      vref    tail    vss  sky130_fd_pr__nfet_01v8 w=10   l=1    ad=1.45   as=1.45   pd=10.29  ps=10.29
Xn_m1b  vdd     tank    tail    vss  sky130_fd_pr__nfet_01v8 w=10   l=1    ad=2.9    as=1.45   pd=20.58  ps=10.29

* tail, fingers paired on shared drains, about 0.1 V of margin at 0.2 V
Xn_t1   tail    ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=5.8    pd=20.29  ps=40.58  $ W=80 in all
Xn_t2   tail    ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=2.9    pd=20.29  ps=20.29
Xn_t3   tail    ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=2.9    pd=20.29  ps=20.29
Xn_t4   tail    ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=5.8    pd=20.29  ps=40.58

* node 1 load, half the tail
Xp_l    n1_p    pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=200  l=0.35 ad=29     as=29     pd=200.58 ps=200.58 $ 5 units, 50 uA
Xp_lc   n1      pcas    n1_p    vdd  sky130_fd_pr__pfet_01v8 w=100  l=0.18 ad=14.5   as=14.5   pd=100.29 ps=100.29 $ 0.5 uA/um

* C1 sets L near 400 nH at gm code 4 with the node's own 0.15 pF of devices.
Xc_1    n1      vss     sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 0.21 pF

* Xc_ff feeds the tank forward into node 1, a lead of Cff/gm1 that cancels the
* lag of the source and cascode nodes. Both scale as 1/gm, so one fixed value
* holds at every gm code. At 4.2 um the least Re(Z) was -0.42 ohm with every
* cell drawn, at gm code 0 and bank code 0 at ss, 1.7 V, 85 C with res and
* cap low, so it was raised to 4.5 um for 2.7 ohm there. Each step larger
* costs Q at 200 MHz.
Xc_ff   tank    n1      sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 43 fF

* ------------------------------------------------------------------------------
* Negative transconductor
* ------------------------------------------------------------------------------

* M4 and M3 share one uncontacted diffusion, the cascode node.
Xn_m4   casc    n1      vss     vss  sky130_fd_pr__nfet_01v8 w=40   l=0.15 ad=4      as=11.6   pd=40.2   ps=80.58  $ 3.5 mS at 240 uA
Xn_m3   tank    ncas    casc    vss  sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=2.9    as=2      pd=20.29  ps=20.2   $ narrow, small cascode node

Xp_s    tank_p  pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=960  l=0.35 ad=139    as=139    pd=960.58 ps=960.58 $ 24 units, 240 uA
Xp_sc   tank    pcas    tank_p  vdd  sky130_fd_pr__pfet_01v8 w=480  l=0.18 ad=69.6   as=69.6   pd=480.58 ps=480.58 $ 0.5 uA/um

* ------------------------------------------------------------------------------
* Tank capacitance
* ------------------------------------------------------------------------------

Xc_fix  tank    vss     sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0 $ tank 1 near 210 MHz at cap code 7 with its stage loads and drawn wiring

* Bank units of about 65 fF give about +-13% in the tank's frequency, room for
* half a gm step and the tank-to-tank spread with two codes to spare.
Xc_b0   tank    bank0   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b1a  tank    bank1   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b1b  tank    bank1   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b2a  tank    bank2   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b2b  tank    bank2   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b2c  tank    bank2   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b2d  tank    bank2   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b3a  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b3b  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b3c  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b3d  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b3e  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b3f  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b3g  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5
Xc_b3h  tank    bank3   sky130_fd_pr__cap_mim_m3_1 w=5.5  l=5.5

* bank switches, 10 um per unit, scaled with the unit so its on-state Q holds
Xn_s0   bank0   c0      vss     vss  sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
Xn_s1   bank1   c1      vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58
Xn_s2   bank2   c2      vss     vss  sky130_fd_pr__nfet_01v8 w=40   l=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58
Xn_s3   bank3   c3      vss     vss  sky130_fd_pr__nfet_01v8 w=80   l=0.15 ad=23.2   as=23.2   pd=160.58 ps=160.58

* Weak pull-ups hold an open branch at vdd, so its switch junction stays reverse
* biased under the tank swing. L is cut with the switch width's growth to keep
* the pull-up ahead of the larger switch's leakage.
Xp_u0   bank0   c0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42
Xp_u1   bank1   c1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42
Xp_u2   bank2   c2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42
Xp_u3   bank3   c3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42

.ends arita_tank
