* ==============================================================================
* arita_buffer.spice  Output source follower with nfet sink
* ==============================================================================

.subckt arita_buffer in out ib vdd vss

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------

Xn1      ib        ib        vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.25 ad=0.3625  as=0.3625  pd=3.08   ps=3.08 m=2 $ two fingers of the sink's width, 4 uA/um
Xn2      mirror_p  ib        vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.25 ad=0.3625  as=0.3625  pd=3.08   ps=3.08 m=2 $ 10 uA leg
Xp1      mirror_p  mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58   ps=4.58 $ 10 uA diode

* replica follower, source lifted by I*R so the output sits near 0.5 V
Xp2      bias      mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58   ps=4.58 $ copy of Xp1
Xn3      bias      bias      rep_s     vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58   ps=1.58 $ 1/40 of the follower
Xr1      rep_s     vss       vss  sky130_fd_pr__res_high_po w=0.35 l=52 $ 47 kohm, 0.47 V at 10 uA

* decoupling
Xc1      bias      vss       sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, AC ground for Xrg
Xc2      ib        vss       sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
Xc3      mirror_p  vdd       sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF

* ------------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------------

Xcin     in        gate      sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF against an input near 15 fF
Xrg      bias      gate      vss  sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, light shunt on tank 2

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------

* follower, 8 units
Xf_1     vdd       gate      out       vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58 $ about 390 uA in all from the sink
Xf_2     vdd       gate      out       vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xf_3     vdd       gate      out       vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xf_4     vdd       gate      out       vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xf_5     vdd       gate      out       vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xf_6     vdd       gate      out       vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xf_7     vdd       gate      out       vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xf_8     vdd       gate      out       vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58

* sink, in the fingers of Xn1
*
* The sink copies Xn1 by width only when both have the same finger width.
* With 10 um fingers against Xn1's 2.5 um the narrow-width effect raised the
* sink current from 390 to 479 uA.
Xs       out       ib        vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.25 ad=0.3625  as=0.3625  pd=3.08   ps=3.08 m=80 $ 40 times Xn1, about 390 uA

.ends arita_buffer
