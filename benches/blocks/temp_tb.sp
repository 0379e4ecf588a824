* ARITA gm against temperature at fixed codes

* ==============================================================================
* temp_tb.sp   Core and tank gm over temperature at fixed codes
* ==============================================================================

.include ../../cells/arita.spice

vdd  vdd 0 {vdd}
vsrc src 0 dc 0
rsrc src in 200 noisy=0
xdut in out vdd 0 gm2 gm1 gm0 ca3 ca2 ca1 ca0 cb3 cb2 cb1 cb0 arita
cload out 0 200f

* codes of the tt trim, gm 4, ca 7, cb 6
vgm2 gm2 0 {vdd}
vgm1 gm1 0 0
vgm0 gm0 0 0
vca3 ca3 0 0
vca2 ca2 0 {vdd}
vca1 ca1 0 {vdd}
vca0 ca0 0 {vdd}
vcb3 cb3 0 0
vcb2 cb2 0 {vdd}
vcb1 cb1 0 {vdd}
vcb0 cb0 0 0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point at each temperature
* ------------------------------------------------------------------------------

* gm/Id tells the inversion level: the core must sit where the tank devices
* sit for their gm to follow its 1/R over temperature.
foreach t -20 27 85
  set temp = $t
  set key = $t
  if $t < 0
    set key = m20
  end
  op
  let iref = v(xdut.xbias.rtop) / 11.4k
  if iref < 5u
    echo "bias reference below half its design value, figures withheld"
    quit
  end
  let rcore = v(xdut.xbias.rtop) / @r.xdut.xbias.xrcore.rbody[i]
  let gm_core = @m.xdut.xbias.xcore1.msky130_fd_pr__nfet_01v8[gm]
  let gm_pair = @m.xdut.xtank1.xn_m1a.msky130_fd_pr__nfet_01v8[gm]
  let gm_m4 = @m.xdut.xtank1.xn_m4.msky130_fd_pr__nfet_01v8[gm]
  let x = iref * 1e6
  echo "iref_ua_$key = $&x"
  let x = rcore / 1e3
  echo "rcore_kohm_$key = $&x"
  let x = gm_core * 1e6
  echo "core_gm_us_$key = $&x"
  let x = gm_core * rcore
  echo "core_gm_r_$key = $&x"
  let x = gm_core / @m.xdut.xbias.xcore1.msky130_fd_pr__nfet_01v8[id]
  echo "core_gm_id_$key = $&x"
  let x = gm_pair * 1e6
  echo "pair_gm_us_$key = $&x"
  let x = gm_pair / @m.xdut.xtank1.xn_m1a.msky130_fd_pr__nfet_01v8[id]
  echo "pair_gm_id_$key = $&x"
  let x = gm_m4 * 1e3
  echo "m4_gm_ms_$key = $&x"
  let x = gm_m4 / @m.xdut.xtank1.xn_m4.msky130_fd_pr__nfet_01v8[id]
  echo "m4_gm_id_$key = $&x"
  let x = gm_pair * gm_m4 * 1e9
  echo "gm_product_$key = $&x"
end
.endc
.end
