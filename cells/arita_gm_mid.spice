* ==============================================================================
* arita_gm_mid.spice Interstage transconductor, cascoded nfet with pfet source
* ==============================================================================

.subckt arita_gm_mid in out ib vdd vss

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------

* ib termination, wide-swing cascode input
Xn1      rep_n     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08 $ unit of the input device
Xn1c     ib        cas_n     rep_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58 $ density of the nfet cascode

* Each cascode gate comes from a diode at the cascode density stacked on
* res_high_po, so the device below the cascode keeps I*R across it. I follows
* 1/R of the bias resistor, so I*R holds steady over the corners.

* pfet cascode gate
Xn6      cas_p     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=0.625 l=0.7  ad=0.1812  as=0.1812  pd=1.83   ps=1.83 $ long, near 3.5 uA to save current
Xr6      vdd       deg_p     vss  sky130_fd_pr__res_high_po w=0.35 l=122 $ 120 kohm, I*R is the source-drain of the pfet source
Xp6      cas_p     cas_p     deg_p     vdd  sky130_fd_pr__pfet_01v8 w=0.625 l=0.15 ad=0.1812  as=0.1812  pd=1.83   ps=1.83 $ density of the pfet cascode

* nfet cascode gate
Xr7      vdd       deg_a     vss  sky130_fd_pr__res_high_po w=0.35 l=122 $ matches Xr6
Xp7      cas_n     cas_p     deg_a     vdd  sky130_fd_pr__pfet_01v8 w=0.625 l=0.15 ad=0.1812  as=0.1812  pd=1.83   ps=1.83 $ copy of Xp6
Xn7      cas_n     cas_n     deg_n     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42 $ density of the nfet cascode
Xr8      deg_n     vss       vss  sky130_fd_pr__res_high_po w=0.35 l=122 $ 120 kohm, I*R is the drain-source of the input device

* pfet mirror input
Xn5_1    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08 $ 4 units at 40 uA, a single unit here set a 4% error in the cascode current
Xn5_2    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn5_3    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn5_4    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn5c     mirror_p  cas_n     rep_c     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16    as=1.16    pd=8.58   ps=8.58   $ density of the nfet cascode
Xp3c     mirror_p  cas_p     rep_p     vdd  sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9     as=2.9     pd=20.58  ps=20.58  $ density of the pfet cascode
Xp3_1    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58 $ as many units as Xn5
Xp3_2    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp3_3    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp3_4    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58

* decoupling
Xc1      ib        vss       sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds the gate bias quiet
Xc2      mirror_p  vdd       sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, shorts mirror noise at 200 MHz
Xc3      cas_n     vss       sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF
Xc4      cas_p     vdd       sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF

* ------------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------------

Xcin     in        gate      sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF against a gate near 25 fF
Xrg      ib        gate      vss  sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, 20 ns with Xcin, so the gate bias is back within 100 ns of an overdrive

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------

* Common-source nfet, 22 units. gm near 2.2 mS divides tank 2's noise,
* which its degenerated pair raises, by stage 1's gain and this gm.
Xn2_1    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08 $ 220 uA at 8 uA/um for gm near 2.2 mS
Xn2_2    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_3    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_4    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_5    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_6    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_7    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_8    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_9    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_10   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_11   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_12   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_13   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_14   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_15   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_16   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_17   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_18   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_19   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_20   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_21   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08
Xn2_22   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=1.25  l=0.35 ad=0.3625  as=0.3625  pd=3.08   ps=3.08

Xn2c_1   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58 $ short for low capacitance at out
Xn2c_2   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_3   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_4   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_5   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_6   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_7   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_8   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_9   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_10  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_11  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_12  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_13  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_14  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_15  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_16  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_17  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_18  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_19  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_20  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_21  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58
Xn2c_22  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29    as=0.29    pd=2.58   ps=2.58

* pfet source, 22 units
Xp4_1    src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58 $ 220 uA at 2 uA/um, overdrive near 0.15 V
Xp4_2    src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_3    src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_4    src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_5    src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_6    src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_7    src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_8    src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_9    src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_10   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_11   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_12   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_13   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_14   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_15   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_16   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_17   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_18   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_19   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_20   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_21   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_22   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58

Xp4c_1   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58 $ short for low capacitance at out
Xp4c_2   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_3   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_4   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_5   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_6   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_7   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_8   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_9   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_10  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_11  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_12  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_13  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_14  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_15  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_16  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_17  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_18  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_19  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_20  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_21  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58
Xp4c_22  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725   as=0.725   pd=5.58   ps=5.58

.ends arita_gm_mid
