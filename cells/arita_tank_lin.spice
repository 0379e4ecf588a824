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

* Each side is on its own half of tank 1's tail. Side b's half is cut to 0.8
* so that the servo sink below always has current to add.
Xn_t1   src_a   ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=5.8    pd=20.29  ps=40.58
Xn_t2   src_a   ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=2.9    pd=20.29  ps=20.29
Xn_t3   src_b   ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=2.9    as=2.9    pd=20.29  ps=20.29
Xn_t4   src_b   ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=12   l=0.5  ad=1.74   as=3.48   pd=12.29  ps=24.58

* Side a's source swings near the tank voltage and couples into the tail gate,
* which side b's tail then hands to node 1. This holds the gate still above a
* few MHz, so that path stays in phase.
Xc_ng1  ngate   vss     sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF each
Xc_ng2  ngate   vss     sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Degeneration, an nfet in triode between the sources. Its gate rests at vref,
* so its overdrive is the pair's and its conductance follows the pair's source
* conductance over the gm code without switching. The gm pins are therefore
* left unconnected here. L is shorter than the pair's so that G gains a little
* on gms at the high codes, which keeps tank 2's f0 step with tank 1's.
Xn_dg   src_a   dg      src_b   vss  sky130_fd_pr__nfet_01v8 w=3.6  l=0.62 ad=1.044  as=1.044  pd=7.78   ps=7.78   $ 3.9 um gave 159 uS at tt once servoed

* The divider moves the gate by 0.20 of the tank swing. With no DC across the
* triode the share sets where gm1 turns from expansion to compression, so it
* trades the 1 dB point against AM-PM. At 0.38 tank 2 expanded by 0.36 dB, the
* output 1 dB point moved out to 180 mV, and AM-PM up to it was 20 degrees.
Xc_dga  tank    dg      sky130_fd_pr__cap_mim_m3_1 w=4.3  l=4.3
Xc_dgb  dg      vss     sky130_fd_pr__cap_mim_m3_1 w=9.4  l=9.4

* Bias the gate from vref alone. A second resistor from the tank, for a DC
* midpoint, let source stepping settle in a latched state with the tank near
* 0.1 V.
Xr_dg   dg      vref    vss     sky130_fd_pr__res_high_po w=0.35 l=299 $ 300 kohm, corner near 5 MHz

* node 1 load, half the tail
Xp_l    n1_p    pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=200  l=0.35 ad=29     as=29     pd=200.58 ps=200.58 $ 5 units, 50 uA
Xp_lc   n1      pcas    n1_p    vdd  sky130_fd_pr__pfet_01v8 w=100  l=0.18 ad=14.5   as=14.5   pd=100.29 ps=100.29 $ 0.5 uA/um

* AC-coupled shunt on node 1. Cff is a MIM while the lag it cancels is in the
* devices, so the balance moves with the cap and res corners. The shunt adds a
* floor of G/(gm1 gm2) to the real part. The least real part at ss, 1.7 V,
* 85 C with res and cap low was -28 ohm at 200 kohm and -0.9 ohm at 70 kohm
* (divider at 0.44), and 5.3 ohm at 50 kohm before the triode servo.
Xr_n1   n1      n1_r    vss     sky130_fd_pr__res_high_po w=0.35 l=49 $ 50 kohm
Xc_n1   n1_r    vss     sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF, corner near 2.3 MHz

* C1 centres tank 2's bank at the tt trim (cb 8 at gm code 3, cb 11 at 6.6 um).
Xc_1    n1      vss     sky130_fd_pr__cap_mim_m3_1 w=7.3  l=7.3

* The degenerated gm1 is a quarter of tank 1's, so a small Cff gives the lead
* that cancels the lag of the source, cascode and tail-gate paths. The real
* part is steep in Cff. At 2.5 um the least real part at ss, 1.7 V, 85 C with
* res and cap low fell from -28 to -112 ohm (200 kohm shunt), and each step
* larger costs Q at the cold, res-high corners.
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

* ------------------------------------------------------------------------------
* Triode DC servo
* ------------------------------------------------------------------------------

* Any difference between the node-1 load and side b's tail must flow through
* the triode, because node 1 is pinned by M4. At ss_1v7_m20 the difference was
* 3.7 uA at gm code 4 (34 mV across the triode), which cut G from 145 uS at tt
* to 82 uS. A slow OTA now nulls src_a against src_b by adding sink current at
* src_b. With it, G/gm of Xn_m1a stays within 9% of tt at ss_1v7_m20 and
* ff_1v9_85, and the sink runs from 2.7 to 25 uA over codes and corners.
Xp_vt   v_tail  pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 1/80 of a 40 um unit
Xp_va   v_out   src_a   v_tail  vdd  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
Xp_vb   v_mir   src_b   v_tail  vdd  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
Xn_vm   v_mir   v_mir   vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xn_vo   v_out   v_mir   vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58

* 2 pF puts the loop's unity gain near 200 kHz by hand estimate, well below the
* node-1 shunt and gate corners.
Xc_v1   v_out   vss     sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc_v2   v_out   vss     sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* servo sink, near the tail's density
Xn_tx   src_b   v_out   vss     vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

.ends arita_tank_lin
