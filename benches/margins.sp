* ARITA saturation margins at held trim codes

* ==============================================================================
* margins.sp   Tank and source saturation margins at given codes
* ==============================================================================

.include ../cells/arita.spice

* The codes come in as parameters gm_code, ca_code and cb_code, with no
* default, so a run that was not handed them fails.
vdd  vdd 0 {vdd}
vsrc src 0 dc 0
rsrc src in 200
xdut in out vdd 0 gm2 gm1 gm0 ca3 ca2 ca1 ca0 cb3 cb2 cb1 cb0 arita
cload out 0 200f

* code pins
vgm2 gm2 0 {vdd * floor(gm_code / 4)}
vgm1 gm1 0 {vdd * (floor(gm_code / 2) - 2 * floor(gm_code / 4))}
vgm0 gm0 0 {vdd * (gm_code - 2 * floor(gm_code / 2))}
vca3 ca3 0 {vdd * floor(ca_code / 8)}
vca2 ca2 0 {vdd * (floor(ca_code / 4) - 2 * floor(ca_code / 8))}
vca1 ca1 0 {vdd * (floor(ca_code / 2) - 2 * floor(ca_code / 4))}
vca0 ca0 0 {vdd * (ca_code - 2 * floor(ca_code / 2))}
vcb3 cb3 0 {vdd * floor(cb_code / 8)}
vcb2 cb2 0 {vdd * (floor(cb_code / 4) - 2 * floor(cb_code / 8))}
vcb1 cb1 0 {vdd * (floor(cb_code / 2) - 2 * floor(cb_code / 4))}
vcb0 cb0 0 {vdd * (cb_code - 2 * floor(cb_code / 2))}

.control
set num_threads=1
op

let iref = v(xdut.xbias.rtop) / 11.4k
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
if iref < 5u
  echo "bias reference below half its design value, figures withheld"
  quit 1
end

let gm_pin = v(gm2) * 4 / @vdd[dc] + v(gm1) * 2 / @vdd[dc] + v(gm0) / @vdd[dc]
echo "gm_code = $&gm_pin"

* tank pfet sources and tails
let m = abs(@m.xdut.xtank1.xp_s.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtank1.xp_s.msky130_fd_pr__pfet_01v8[vdsat])
echo "tank1_source_margin_v = $&m"
let m = abs(@m.xdut.xtank2.xp_sa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtank2.xp_sa.msky130_fd_pr__pfet_01v8[vdsat])
echo "tank2_source_margin_v = $&m"
let m = @m.xdut.xtank1.xn_t1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtank1.xn_t1.msky130_fd_pr__nfet_01v8[vdsat]
echo "tank1_tail_margin_v = $&m"
let m = @m.xdut.xtank2.xn_t1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtank2.xn_t1.msky130_fd_pr__nfet_01v8[vdsat]
echo "tank2_tail_margin_v = $&m"

* transconductors' pfet sources
let m = abs(@m.xdut.xgmin.xp4_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgmin.xp4_1.msky130_fd_pr__pfet_01v8[vdsat])
echo "gm_in_source_margin_v = $&m"
let m = abs(@m.xdut.xgmmid.xp4_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgmmid.xp4_1.msky130_fd_pr__pfet_01v8[vdsat])
echo "gm_mid_source_margin_v = $&m"

* tank levels
let t1 = v(xdut.t1)
let t2 = v(xdut.t2)
echo "t1_dc_v = $&t1"
echo "t2_dc_v = $&t2"
.endc
.end
