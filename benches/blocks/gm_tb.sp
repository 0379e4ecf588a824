* ==============================================================================
* gm_tb.sp   Transconductor and buffer block testbench
* ==============================================================================

* KLU gives wrong .noise results, so the Sparse solver is forced.
.option sparse

vdd      vdd       0         {vdd}

* The ib legs are ideal 10 uA sources, in the testbench only, standing in for
* the cascoded mirror outputs of arita_bias.

* ------------------------------------------------------------------------------
* arita_gm_in
* ------------------------------------------------------------------------------

* transconductance, input capacitance, imbalance
vsup_ia  vdd       vdd_ia    0
iib_ia   0         ib_ia     10u
vsig_ia  sig_ia    0         dc 0 ac 1
rsrc_ia  sig_ia    in_ia     200
xgm_ia   in_ia     out_ia    ib_ia     vdd_ia    0         arita_gm_in
vout_ia  out_ia    0         0.85

* output admittance
iib_ib   0         ib_ib     10u
rsrc_ib  in_ib     0         200
xgm_ib   in_ib     out_ib    ib_ib     vdd       0         arita_gm_in
vout_ib  out_ib    0         dc 0.85 ac 1

* noise, noiseless source resistor and 1 kohm load
iib_ic   0         ib_ic     10u
vsig_ic  sig_ic    0         dc 0 ac 1
rsrc_ic  sig_ic    in_ic     200 noisy=0
xgm_ic   in_ic     out_ic    ib_ic     vdd       0         arita_gm_in
rload_ic out_ic    cm_ic     1k noisy=0
vcm_ic   cm_ic     0         0.85

* ------------------------------------------------------------------------------
* arita_gm_mid
* ------------------------------------------------------------------------------

* transconductance, input capacitance, imbalance
vsup_ma  vdd       vdd_ma    0
iib_ma   0         ib_ma     10u
vsig_ma  sig_ma    0         dc 0.85 ac 1
rsrc_ma  sig_ma    in_ma     10
xgm_ma   in_ma     out_ma    ib_ma     vdd_ma    0         arita_gm_mid
vout_ma  out_ma    0         0.85

* output admittance
iib_mb   0         ib_mb     10u
rsrc_mb  in_mb     cm_mb     10
vcm_mb   cm_mb     0         0.85
xgm_mb   in_mb     out_mb    ib_mb     vdd       0         arita_gm_mid
vout_mb  out_mb    0         dc 0.85 ac 1

* noise, noiseless source resistor and 1 kohm load
iib_mc   0         ib_mc     10u
vsig_mc  sig_mc    0         dc 0.85 ac 1
rsrc_mc  sig_mc    in_mc     10 noisy=0
xgm_mc   in_mc     out_mc    ib_mc     vdd       0         arita_gm_mid
rload_mc out_mc    cm_mc     1k noisy=0
vcm_mc   cm_mc     0         0.85

* ------------------------------------------------------------------------------
* arita_buffer
* ------------------------------------------------------------------------------

vsup_ba  vdd       vdd_ba    0
iib_ba   0         ib_ba     10u
vsig_ba  sig_ba    0         dc 0.85 ac 1
rsrc_ba  sig_ba    in_ba     10
xbuf_ba  in_ba     out_ba    ib_ba     vdd_ba    0         arita_buffer
cload_ba out_ba    0         200f

.control
set num_threads=1
let twopif = 2*pi*200e6

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op

* positive imbalance is net current pushed out of the stage into the tank
let gmin_imbalance_ua  = 1e6*i(vout_ia)
let gmin_idd_ua        = 1e6*i(vsup_ia)
let gmmid_imbalance_ua = 1e6*i(vout_ma)
let gmmid_idd_ua       = 1e6*i(vsup_ma)
let buf_idd_ua         = 1e6*i(vsup_ba)
let buf_out_v          = v(out_ba)
echo "gmin_imbalance_ua = $&gmin_imbalance_ua"
echo "gmin_idd_ua = $&gmin_idd_ua"
echo "gmmid_imbalance_ua = $&gmmid_imbalance_ua"
echo "gmmid_idd_ua = $&gmmid_idd_ua"
echo "buf_idd_ua = $&buf_idd_ua"
echo "buf_out_v = $&buf_out_v"

* overdrive and saturation margin of the stacks
let gmin_ovp_v  = abs(@m.xgm_ia.xp4_1.msky130_fd_pr__pfet_01v8[vgs])-abs(@m.xgm_ia.xp4_1.msky130_fd_pr__pfet_01v8[vth])
let gmin_ovn_v  = @m.xgm_ia.xn2_1.msky130_fd_pr__nfet_01v8[vgs]-@m.xgm_ia.xn2_1.msky130_fd_pr__nfet_01v8[vth]
let gmin_satp_v = abs(@m.xgm_ia.xp4_1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xgm_ia.xp4_1.msky130_fd_pr__pfet_01v8[vdsat])
let gmin_satpc_v = abs(@m.xgm_ia.xp4c_1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xgm_ia.xp4c_1.msky130_fd_pr__pfet_01v8[vdsat])
let gmin_satn_v = @m.xgm_ia.xn2_1.msky130_fd_pr__nfet_01v8[vds]-@m.xgm_ia.xn2_1.msky130_fd_pr__nfet_01v8[vdsat]
let gmin_satnc_v = @m.xgm_ia.xn2c_1.msky130_fd_pr__nfet_01v8[vds]-@m.xgm_ia.xn2c_1.msky130_fd_pr__nfet_01v8[vdsat]
echo "gmin_ovp_v = $&gmin_ovp_v"
echo "gmin_ovn_v = $&gmin_ovn_v"
echo "gmin_satp_v = $&gmin_satp_v"
echo "gmin_satpc_v = $&gmin_satpc_v"
echo "gmin_satn_v = $&gmin_satn_v"
echo "gmin_satnc_v = $&gmin_satnc_v"
let gmmid_ovp_v  = abs(@m.xgm_ma.xp4_1.msky130_fd_pr__pfet_01v8[vgs])-abs(@m.xgm_ma.xp4_1.msky130_fd_pr__pfet_01v8[vth])
let gmmid_ovn_v  = @m.xgm_ma.xn2_1.msky130_fd_pr__nfet_01v8[vgs]-@m.xgm_ma.xn2_1.msky130_fd_pr__nfet_01v8[vth]
let gmmid_satp_v = abs(@m.xgm_ma.xp4_1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xgm_ma.xp4_1.msky130_fd_pr__pfet_01v8[vdsat])
let gmmid_satpc_v = abs(@m.xgm_ma.xp4c_1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xgm_ma.xp4c_1.msky130_fd_pr__pfet_01v8[vdsat])
let gmmid_satn_v = @m.xgm_ma.xn2_1.msky130_fd_pr__nfet_01v8[vds]-@m.xgm_ma.xn2_1.msky130_fd_pr__nfet_01v8[vdsat]
let gmmid_satnc_v = @m.xgm_ma.xn2c_1.msky130_fd_pr__nfet_01v8[vds]-@m.xgm_ma.xn2c_1.msky130_fd_pr__nfet_01v8[vdsat]
echo "gmmid_ovp_v = $&gmmid_ovp_v"
echo "gmmid_ovn_v = $&gmmid_ovn_v"
echo "gmmid_satp_v = $&gmmid_satp_v"
echo "gmmid_satpc_v = $&gmmid_satpc_v"
echo "gmmid_satn_v = $&gmmid_satn_v"
echo "gmmid_satnc_v = $&gmmid_satnc_v"
print v(ib_ia) v(xgm_ia.src_n) v(xgm_ia.src_p) v(xgm_ia.cas_n) v(xgm_ia.cas_p) v(xgm_ia.mirror_p)
print v(ib_ma) v(xgm_ma.src_n) v(xgm_ma.src_p) v(xgm_ma.cas_n) v(xgm_ma.cas_p) v(xgm_ma.mirror_p)
print v(ib_ba) v(xbuf_ba.bias) v(xbuf_ba.rep_s) v(xbuf_ba.mirror_p)

* ------------------------------------------------------------------------------
* Small signal at 200 MHz
* ------------------------------------------------------------------------------

ac lin 1 200e6 200e6
let gmin_gm_ms    = 1e3*mag(i(vout_ia))/mag(v(in_ia))
let gmin_cin_ff   = 1e15*imag((v(sig_ia)-v(in_ia))/200/v(in_ia))/twopif
let gmin_gout_us  = -1e6*real(i(vout_ib))
let gmin_cout_ff  = -1e15*imag(i(vout_ib))/twopif
let gmmid_gm_ms   = 1e3*mag(i(vout_ma))/mag(v(in_ma))
let gmmid_cin_ff  = 1e15*imag((v(sig_ma)-v(in_ma))/10/v(in_ma))/twopif
let gmmid_gout_us = -1e6*real(i(vout_mb))
let gmmid_cout_ff = -1e15*imag(i(vout_mb))/twopif
let buf_gain_db   = db(v(out_ba)/v(in_ba))
let buf_cin_ff    = 1e15*imag((v(sig_ba)-v(in_ba))/10/v(in_ba))/twopif
echo "gmin_gm_ms = $&gmin_gm_ms"
echo "gmin_cin_ff = $&gmin_cin_ff"
echo "gmin_gout_us = $&gmin_gout_us"
echo "gmin_cout_ff = $&gmin_cout_ff"
echo "gmmid_gm_ms = $&gmmid_gm_ms"
echo "gmmid_cin_ff = $&gmmid_cin_ff"
echo "gmmid_gout_us = $&gmmid_gout_us"
echo "gmmid_cout_ff = $&gmmid_cout_ff"
echo "buf_gain_db = $&buf_gain_db"
echo "buf_cin_ff = $&buf_cin_ff"

* ------------------------------------------------------------------------------
* Input-referred noise at 200 MHz
* ------------------------------------------------------------------------------

noise v(out_ic) vsig_ic lin 1 200e6 200e6
let gmin_noise_nv = 1e9*inoise_spectrum
echo "gmin_noise_nv = $&gmin_noise_nv"

noise v(out_mc) vsig_mc lin 1 200e6 200e6
let gmmid_noise_nv = 1e9*inoise_spectrum
echo "gmmid_noise_nv = $&gmmid_noise_nv"
.endc

.end
