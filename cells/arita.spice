* ==============================================================================
* arita.spice   ARITA tuned amplifier top level
* ==============================================================================

.subckt arita in out vdd vss gm2 gm1 gm0 ca3 ca2 ca1 ca0 cb3 cb2 cb1 cb0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias  vdd vss gm2 gm1 gm0 vcm ib_in ib_mid ib_buf ibn1 ibp1 ica1 icb1 ibn2 ibp2 ica2 icb2  arita_bias
xgmin  in  t1  ib_in  vdd vss                                  arita_gm_in
xtb1   vcm ibn1 ibp1 ica1 icb1 vref1 vdd vss                   arita_tank_bias
xtank1 t1  vref1 ibn1 ibp1 ica1 icb1 ca3 ca2 ca1 ca0 vdd vss   arita_tank
xgmmid t1  t2  ib_mid vdd vss                                  arita_gm_mid
xtb2   vcm ibn2 ibp2 ica2 icb2 vref2 vdd vss                   arita_tank_bias
xtank2 t2  vref2 ibn2 ibp2 ica2 icb2 cb3 cb2 cb1 cb0 gm2 gm1 gm0 vdd vss  arita_tank_lin
xbuf   t2  out ib_buf vdd vss                                  arita_buffer
xloads t1  t2  vss                                             arita_loads

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* The tank nets carry the drawn tank's extracted wiring, so they have no
* estimate here.
* Bias legs and vcm cross the block, about 300 um each.
cw_vcm  vcm  vss 30f
cw_ibn1 ibn1 vss 30f
cw_ibp1 ibp1 vss 30f
cw_ica1 ica1 vss 30f
cw_icb1 icb1 vss 30f
cw_ibn2 ibn2 vss 30f
cw_ibp2 ibp2 vss 30f
cw_ica2 ica2 vss 30f
cw_icb2 icb2 vss 30f
cw_ibi  ib_in  vss 30f
cw_ibm  ib_mid vss 30f
cw_ibb  ib_buf vss 30f
* Input and output pins, about 100 um each
cw_in   in   vss 10f
cw_out  out  vss 10f

.ends arita
