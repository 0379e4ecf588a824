* ==============================================================================
* arita_gm_in.spice  Input transconductor, cascoded nfet with pfet source
* ==============================================================================

.subckt arita_gm_in in out ib vdd vss

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------

* ib termination, wide-swing cascode input
Xn1      rep_n     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58 $ unit of the input device
Xn1c     ib        cas_n     rep_n     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.25 ad=0.58    as=0.58    pd=4.58   ps=4.58 $ density of the nfet cascode

* Each cascode gate comes from a diode at the cascode density stacked on
* res_high_po, so the device below the cascode keeps I*R across it. I follows
* 1/R of the bias resistor, so I*R holds steady over the corners.

* pfet cascode gate
Xn6      cas_p     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58 $ 10 uA leg
Xr6      vdd       deg_p     vss  sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kohm, I*R is the source-drain of the pfet source
Xp6      cas_p     cas_p     deg_p     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.25 ad=0.725   as=0.725   pd=5.58   ps=5.58 $ density of the pfet cascode

* nfet cascode gate
Xr7      vdd       deg_a     vss  sky130_fd_pr__res_high_po w=0.35 l=30 $ matches Xr6
Xp7      cas_n     cas_p     deg_a     vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.25 ad=0.725   as=0.725   pd=5.58   ps=5.58 $ copy of Xp6
Xn7      cas_n     cas_n     deg_n     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.25 ad=0.58    as=0.58    pd=4.58   ps=4.58 $ density of the nfet cascode
Xr8      deg_n     vss       vss  sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kohm, I*R is the drain-source of the input device

* pfet mirror input
Xn5_1    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58 $ 9 units at 90 uA, a single unit here set a 9% error in the cascode current
Xn5_2    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn5_3    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn5_4    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn5_5    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn5_6    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn5_7    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn5_8    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn5_9    rep_c     ib        vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn5c     mirror_p  cas_n     rep_c     vss  sky130_fd_pr__nfet_01v8 w=18    l=0.25 ad=5.22    as=5.22    pd=36.58  ps=36.58  $ density of the nfet cascode
Xp3c     mirror_p  cas_p     rep_p     vdd  sky130_fd_pr__pfet_01v8 w=22.5  l=0.25 ad=6.525   as=6.525   pd=45.58  ps=45.58  $ density of the pfet cascode
Xp3_1    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58 $ as many units as Xn5
Xp3_2    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp3_3    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp3_4    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp3_5    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp3_6    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp3_7    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp3_8    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp3_9    rep_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58

* decoupling
Xc1      ib        vss       sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the gate bias quiet
* 2 pF, shorts mirror noise at 200 MHz. Four 16 um units in parallel give
* the area of one 32 um MIM, which is beyond the generator's 30 um limit.
Xc2_1    mirror_p  vdd       sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xc2_2    mirror_p  vdd       sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xc2_3    mirror_p  vdd       sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xc2_4    mirror_p  vdd       sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xc3      cas_n     vss       sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
Xc4      cas_p     vdd       sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* ------------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------------

* 2.9 pF, loses little to the gate capacitance. Four 19 um units in parallel
* give the area of one 38 um MIM, which is beyond the generator's 30 um limit.
Xcin_1   in        gate      sky130_fd_pr__cap_mim_m3_1 w=19 l=19
Xcin_2   in        gate      sky130_fd_pr__cap_mim_m3_1 w=19 l=19
Xcin_3   in        gate      sky130_fd_pr__cap_mim_m3_1 w=19 l=19
Xcin_4   in        gate      sky130_fd_pr__cap_mim_m3_1 w=19 l=19
Xrg      ib        gate      vss  sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, corner near 1 MHz with Xcin

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------

* common-source nfet, 36 units
Xn2_1    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58 $ 360 uA at 3.3 uA/um for gm near 4.5 mS
Xn2_2    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_3    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_4    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_5    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_6    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_7    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_8    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_9    src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_10   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_11   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_12   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_13   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_14   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_15   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_16   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_17   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_18   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_19   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_20   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_21   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_22   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_23   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_24   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_25   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_26   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_27   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_28   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_29   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_30   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_31   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_32   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_33   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_34   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_35   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58
Xn2_36   src_n     gate      vss       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58   ps=6.58

Xn2c_1   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58 $ 0.25 um keeps out below 20 uS
Xn2c_2   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_3   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_4   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_5   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_6   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_7   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_8   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_9   out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_10  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_11  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_12  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_13  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_14  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_15  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_16  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_17  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58
Xn2c_18  out       cas_n     src_n     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.25 ad=1.16    as=1.16    pd=8.58   ps=8.58

* pfet source, 36 units
Xp4_1    src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58 $ 360 uA at 2 uA/um, overdrive near 0.15 V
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
Xp4_23   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_24   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_25   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_26   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_27   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_28   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_29   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_30   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_31   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_32   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_33   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_34   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_35   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4_36   src_p     mirror_p  vdd       vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.5  ad=1.45    as=1.45    pd=10.58  ps=10.58

Xp4c_1   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58 $ 0.25 um keeps out below 20 uS
Xp4c_2   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_3   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_4   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_5   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_6   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_7   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_8   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_9   out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_10  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_11  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_12  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_13  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_14  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_15  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_16  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_17  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58
Xp4c_18  out       cas_p     src_p     vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.25 ad=1.45    as=1.45    pd=10.58  ps=10.58

.ends arita_gm_in
