* ==============================================================================
* arita_bias.spice   Constant-gm bias, gm-code DAC and VCM replica
* ==============================================================================

.subckt arita_bias vdd vss gm2 gm1 gm0 vcm ib_in ib_mid ib_buf ibn1 ibp1 ica1 icb1
+ ibn2 ibp2 ica2 icb2

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* K = 4, long and narrow for strong inversion so gm tracks 1/R. An offset
* between Xcore1 and Xcore2 moves Iref by 2/(I R), about 1.6% per mV, so the
* devices are 12 by 12 um.
Xcore1  ncore   ncore vss     vss sky130_fd_pr__nfet_01v8 w=12  l=12   ad=3.48 as=3.48 pd=24.58 ps=24.58
Xcore2a core2_m ncore rtop    vss sky130_fd_pr__nfet_01v8 w=12  l=12   ad=3.48 as=3.48 pd=24.58 ps=24.58
Xcore2b core2_m ncore rtop    vss sky130_fd_pr__nfet_01v8 w=12  l=12   ad=3.48 as=3.48 pd=24.58 ps=24.58
Xcore2c core2_m ncore rtop    vss sky130_fd_pr__nfet_01v8 w=12  l=12   ad=3.48 as=3.48 pd=24.58 ps=24.58
Xcore2d core2_m ncore rtop    vss sky130_fd_pr__nfet_01v8 w=12  l=12   ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascode keeps Iref flat against vdd
Xcore2n pcore   ncas  core2_m vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58

* Core resistor, 11.6 kohm at 27 C, rising about 0.115 %/K
*
* The tank devices run nearer weak inversion than Xcore1, so at a fixed code
* their gm rises with temperature while the core's gm only follows 1/R. About
* 69% of the resistance is n-diffusion (tc1 1.42e-3) to pull the current down
* as the die warms. A larger share over-corrects at the ff crossing and a
* smaller one leaves the ss crossing drifting.
*
* The kit's generic diffusion resistor carries no mismatch term, so a
* mismatch run leaves Xrcnd's own spread out. That is a gap in the models,
* not a matched part. Its sheet corner is +-10% against poly's +-15%, so the
* sum moves about +-13% at the res corners.
* drawn at the kit's 2.85 um width, length scaled to keep 10.57 squares
Xrcore  rtop    rcore_m vss sky130_fd_pr__res_high_po     w=2.85 l=30.12  $ 3.58 kohm, wide for low mismatch
Xrcnd   rcore_m vss     vss sky130_fd_pr__res_generic_nd  w=2    l=135.4  $ 8.06 kohm, 68 squares at 120 ohm

* Wide mirrors leave room for Xcore2n at 1.7 V, cascodes as in the legs. They
* run in weak inversion, where a 1 mV offset moves Iref by 3%, so L is 12 um.
Xcorep1 core1_p pcore vdd     vdd sky130_fd_pr__pfet_01v8 w=240 l=12   ad=69.6 as=69.6 pd=480.58 ps=480.58
Xcorec1 ncore   pcas  core1_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
Xcorep2 core2_p pcore vdd     vdd sky130_fd_pr__pfet_01v8 w=240 l=12   ad=69.6 as=69.6 pd=480.58 ps=480.58
Xcorec2 pcore   pcas  core2_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* weak pull-up, sets the turn-off point near 20% of Iref
Xkickp  kick  vss   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same density as Xcore1
Xkickn  kick  ncore vss vss sky130_fd_pr__nfet_01v8 w=12    l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Both the mirror and the cascode gates are pulled low, because pcas has no
* current of its own in the zero state and would hold the cascodes off.
* small, off with Vgs near 0 V once started
Xkick1  pcore kick  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkick2  pcas  kick  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Cascode gate biases
* ------------------------------------------------------------------------------

* 10 uA from the core
Xpcasn  pcas   ncore  vss    vss sky130_fd_pr__nfet_01v8 w=12  l=12   ad=3.48 as=3.48 pd=24.58 ps=24.58
* narrow diode, leaves the pfet mirrors about 0.27 V of Vsd
Xpcasp  pcas   pcas   vdd    vdd sky130_fd_pr__pfet_01v8 w=2  l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58

* fed from the core so that ncas comes up with the start-up leg
Xncasp1 ncas_m pcore  vdd    vdd sky130_fd_pr__pfet_01v8 w=120 l=6   ad=34.8 as=34.8 pd=240.58 ps=240.58
Xncasp2 ncas   pcas   ncas_m vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
* narrow diode, leaves the nfet mirrors about 0.3 V of Vds
Xncasn  ncas   ncas   vss    vss sky130_fd_pr__nfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Fixed leg references
* ------------------------------------------------------------------------------

* low-voltage cascode references, devices as in the legs
* Every pfet mirror on pref and pcode is 40 by 4 um, which halves the offset
* that the chain of DAC mirrors hands to both tanks.
Xprefn1 pref_n ncore  vss    vss sky130_fd_pr__nfet_01v8 w=12  l=12   ad=3.48 as=3.48 pd=24.58 ps=24.58
Xprefn2 pref   ncas   pref_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xprefp1 pref_m pref   vdd    vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xprefp2 pref   pcas   pref_m vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58

Xnrefp1 nref_f pref   vdd    vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xnrefp2 nref   pcas   nref_f vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
Xnrefn2 nref   ncas   nref_m vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xnrefn1 nref_m nref   vss    vss sky130_fd_pr__nfet_01v8 w=10 l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Fixed source legs, 10 uA
* ------------------------------------------------------------------------------

* pfet mirrors W=20 L=2 at moderate inversion, cascodes W=20 L=0.5
Xinp1   ib_in_m  pref vdd      vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xinp2   ib_in    pcas ib_in_m  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmidp1  ib_mid_m pref vdd      vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmidp2  ib_mid   pcas ib_mid_m vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xbufp1  ib_buf_m pref vdd      vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xbufp2  ib_buf   pcas ib_buf_m vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xica1p1 ica1_m   pref vdd      vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xica1p2 ica1     pcas ica1_m   vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xica2p1 ica2_m   pref vdd      vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xica2p2 ica2     pcas ica2_m   vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Fixed sink legs, 10 uA
* ------------------------------------------------------------------------------

* nfet mirrors W=10 L=2, cascodes W=10 L=0.5
Xicb1n1 icb1_m nref vss    vss sky130_fd_pr__nfet_01v8 w=10 l=2   ad=2.9 as=2.9 pd=20.58 ps=20.58
Xicb1n2 icb1   ncas icb1_m vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xicb2n1 icb2_m nref vss    vss sky130_fd_pr__nfet_01v8 w=10 l=2   ad=2.9 as=2.9 pd=20.58 ps=20.58
Xicb2n2 icb2   ncas icb2_m vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Exponential gm-code DAC
* ------------------------------------------------------------------------------

* Every group of units has its own cascode, with the input diodes cascoded the
* same way, so input and output units see equal Vds at any supply.

* The stage ratios 9/16 or 17/16, 13/13 or 18/13 and 11/11 or 13/11 make every
* code step 1.15 to 1.18 in current, about 12% in f0, from 0.56 to 1.74 times
* the 10 uA feed. Code 4 gives 17/16 of the feed rather than all of it, so that
* the slow and fast 27 C crossings sit equally far inside gm codes 1 and 6.

* feed, 10 uA
Xdacp1  dac_f   pref   vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xdacp2  dac2    pcas   dac_f vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58

* stage gm2, nfet units W=4 L=4 with W=5 cascodes, ratio 9/16 or 17/16 (r^4 as 1.889)
Xd2i1   dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i2   dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i3   dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i4   dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i5   dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i6   dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i7   dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i8   dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i9   dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i10  dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i11  dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i12  dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i13  dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i14  dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i15  dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2i16  dac2_i  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2ic   dac2    ncas   dac2_i vss sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd2o1   dac2_o  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2o2   dac2_o  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2o3   dac2_o  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2o4   dac2_o  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2o5   dac2_o  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2o6   dac2_o  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2o7   dac2_o  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2o8   dac2_o  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2o9   dac2_o  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2oc   dac1    ncas   dac2_o vss sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd2s1   dac2_s  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2s2   dac2_s  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2s3   dac2_s  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2s4   dac2_s  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2s5   dac2_s  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2s6   dac2_s  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2s7   dac2_s  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2s8   dac2_s  dac2   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd2sc   dac2_w  ncas   dac2_s vss sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* minimum switches, their drop is taken by the cascode
Xd2sw   dac1    gm2    dac2_w vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage gm1, pfet units W=10 L=4 with W=10 cascodes, ratio 13/13 or 18/13 (r^2 as 1.385)
Xd1i1   dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i2   dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i3   dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i4   dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i5   dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i6   dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i7   dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i8   dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i9   dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i10  dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i11  dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i12  dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1i13  dac1_i  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1ic   dac1    pcas   dac1_i vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o1   dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o2   dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o3   dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o4   dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o5   dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o6   dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o7   dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o8   dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o9   dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o10  dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o11  dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o12  dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1o13  dac1_o  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1oc   dac0    pcas   dac1_o vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1s1   dac1_s  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1s2   dac1_s  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1s3   dac1_s  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1s4   dac1_s  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1s5   dac1_s  dac1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1sc   dac1_w  pcas   dac1_s vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xd1sw   dac0    gm1_n  dac1_w vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* minimum inverter for the pfet switch
Xgm1p   gm1_n   gm1    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xgm1n   gm1_n   gm1    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage gm0, nfet units W=4 L=4 with W=5 cascodes, ratio 11/11 or 13/11 (r as 1.182)
Xd0i1   dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0i2   dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0i3   dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0i4   dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0i5   dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0i6   dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0i7   dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0i8   dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0i9   dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0i10  dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0i11  dac0_i  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0ic   dac0    ncas   dac0_i vss sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd0o1   dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0o2   dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0o3   dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0o4   dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0o5   dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0o6   dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0o7   dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0o8   dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0o9   dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0o10  dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0o11  dac0_o  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0oc   pcode   ncas   dac0_o vss sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd0s1   dac0_s  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0s2   dac0_s  dac0   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
Xd0sc   dac0_w  ncas   dac0_s vss sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd0sw   pcode   gm0    dac0_w vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Coded leg references
* ------------------------------------------------------------------------------

* low-voltage cascode references, devices as in the legs
Xpcodp1 pcode_m pcode  vdd     vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xpcodp2 pcode   pcas   pcode_m vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

Xncodp1 ncode_f pcode  vdd     vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xncodp2 ncode   pcas   ncode_f vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xncodn2 ncode   ncas   ncode_m vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xncodn1 ncode_m ncode  vss     vss sky130_fd_pr__nfet_01v8 w=20 l=4   ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Coded legs, 10.6 uA at gm code 4
* ------------------------------------------------------------------------------

* same W/L as the fixed legs, area as the pcode mirrors
Xibn1p1 ibn1_m pcode vdd    vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xibn1p2 ibn1   pcas  ibn1_m vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
Xibn2p1 ibn2_m pcode vdd    vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xibn2p2 ibn2   pcas  ibn2_m vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58

Xibp1n1 ibp1_m ncode vss    vss sky130_fd_pr__nfet_01v8 w=20 l=4   ad=5.8  as=5.8  pd=40.58 ps=40.58
Xibp1n2 ibp1   ncas  ibp1_m vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xibp2n1 ibp2_m ncode vss    vss sky130_fd_pr__nfet_01v8 w=20 l=4   ad=5.8  as=5.8  pd=40.58 ps=40.58
Xibp2n2 ibp2   ncas  ibp2_m vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* VCM replica
* ------------------------------------------------------------------------------

* coded 5 uA, half a leg
Xrepp1  rep_m  pcode vdd   vdd sky130_fd_pr__pfet_01v8 w=20 l=4   ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrepp2  vcm    pcas  rep_m vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair device at a tenth of its width and current, source on the resistor for body effect
Xrep    vcm vcm vcm_s vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed 20 uA into the replica source
Xcmfp1  cmf1_m pref vdd    vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcmfp2  vcm_s  pcas cmf1_m vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcmfp3  cmf2_m pref vdd    vdd sky130_fd_pr__pfet_01v8 w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcmfp4  vcm_s  pcas cmf2_m vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* about 8.5 kohm, keeps vcm near 1.0 V at ss_1v7_m20 code 7
Xrcm    vcm_s vss vss sky130_fd_pr__res_high_po w=1.41 l=35

* decoupling, about 2.2 pF, as four 16.5 um units because the MIM generator
* stops at 30 um
Xccma   vcm vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
Xccmb   vcm vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
Xccmc   vcm vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
Xccmd   vcm vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5

.ends arita_bias
