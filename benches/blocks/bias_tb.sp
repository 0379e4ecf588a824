ARITA bias block testbench
* ==============================================================================
* bias_tb.sp   Bias block testbench: legs, gm code, vcm, start-up
* ==============================================================================

.param tramp=10u

* ------------------------------------------------------------------------------
* Supply and codes
* ------------------------------------------------------------------------------

vdd   vdd  0 dc {vdd} pwl(0 0 {tramp} {vdd})
vmeas vdd  vddb 0

* code 4 through 1 kohm, gm2 follows the supply ramp
vgm2  gm2s 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vgm1  gm1s 0 dc 0
vgm0  gm0s 0 dc 0
rgm2  gm2s gm2 1k
rgm1  gm1s gm1 1k
rgm0  gm0s gm0 1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xbias vddb 0 gm2 gm1 gm0 vcm ib_in ib_mid ib_buf ibn1 ibp1 ica1 icb1 ibn2 ibp2
+ ica2 icb2 arita_bias

* ------------------------------------------------------------------------------
* Leg terminations
* ------------------------------------------------------------------------------

* source legs into nfet diodes, each through a 0 V meter
vm_in   ib_in   l_in   0
vm_mid  ib_mid  l_mid  0
vm_buf  ib_buf  l_buf  0
vm_ibn1 ibn1    l_ibn1 0
vm_ibn2 ibn2    l_ibn2 0
vm_ica1 ica1    l_ica1 0
vm_ica2 ica2    l_ica2 0
xl_in   l_in   l_in   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_mid  l_mid  l_mid  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_buf  l_buf  l_buf  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ibn1 l_ibn1 l_ibn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ibn2 l_ibn2 l_ibn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ica1 l_ica1 l_ica1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ica2 l_ica2 l_ica2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink legs from pfet diodes
vm_ibp1 l_ibp1 ibp1 0
vm_ibp2 l_ibp2 ibp2 0
vm_icb1 l_icb1 icb1 0
vm_icb2 l_icb2 icb2 0
xl_ibp1 l_ibp1 l_ibp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl_ibp2 l_ibp2 l_ibp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl_icb1 l_icb1 l_icb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl_icb2 l_icb2 l_icb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tank loads and vcm load
xloads t1 t2 0 arita_loads
cvcm   vcm 0 2p

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point at code 4
* ------------------------------------------------------------------------------

op
let vnom  = v(vdd)
let iref  = @r.xbias.xrcore.rbody[i]
let rref  = v(xbias.rtop)/iref
echo "rref_ohm = $&rref"
let x = iref*1e6
echo "iref_ua = $&x"
if iref < 5.3e-6
  echo "bias_started = 0"
  quit
end
let ibias = i(vmeas)
let isrc  = i(vm_in)+i(vm_mid)+i(vm_buf)+i(vm_ibn1)+i(vm_ibn2)+i(vm_ica1)+i(vm_ica2)
let isink = i(vm_ibp1)+i(vm_ibp2)+i(vm_icb1)+i(vm_icb2)
let iown  = ibias-isrc
let x = ibias*1e6
echo "ivdd_bias_ua = $&x"
let x = iown*1e6
echo "iown_bias_ua = $&x"
let x = isrc*1e6
echo "isource_legs_ua = $&x"
let x = isink*1e6
echo "isink_legs_ua = $&x"
let x = i(vm_in)*1e6
echo "ib_in_ua = $&x"
let x = i(vm_mid)*1e6
echo "ib_mid_ua = $&x"
let x = i(vm_buf)*1e6
echo "ib_buf_ua = $&x"
let x = i(vm_ica1)*1e6
echo "ica1_ua = $&x"
let x = i(vm_ica2)*1e6
echo "ica2_ua = $&x"
let x = i(vm_icb1)*1e6
echo "icb1_ua = $&x"
let x = i(vm_icb2)*1e6
echo "icb2_ua = $&x"
let x = i(vm_ibn1)*1e6
echo "ibn1_ua = $&x"
let x = i(vm_ibn2)*1e6
echo "ibn2_ua = $&x"
let x = i(vm_ibp1)*1e6
echo "ibp1_ua = $&x"
let x = i(vm_ibp2)*1e6
echo "ibp2_ua = $&x"
let x = 100*abs(@m.xbias.xkickp.msky130_fd_pr__pfet_01v8[id])/iref
echo "kick_threshold_pct = $&x"
let x = @r.xloads.xrq1.rbody[resistance] + @r.xloads.xrq1.rhead[resistance]
echo "r1_ohm = $&x"
let x = @r.xloads.xrq2.rbody[resistance] + @r.xloads.xrq2.rhead[resistance]
echo "r2_ohm = $&x"
let x = @r.xbias.xrcm.rbody[resistance] + @r.xbias.xrcm.rhead[resistance]
echo "rvcm_ohm = $&x"
let x = (@c.xloads.xcq1a.c1[capacitance] + @c.xloads.xcq1b.c1[capacitance] + @c.xloads.xcq1c.c1[capacitance] + @c.xloads.xcq1d.c1[capacitance])*1e12
echo "cq_pf = $&x"
let x = @c.xloads.xcst.c1[capacitance]*1e12
echo "cstagger_pf = $&x"
let x = (@c.xbias.xccma.c1[capacitance] + @c.xbias.xccmb.c1[capacitance] + @c.xbias.xccmc.c1[capacitance] + @c.xbias.xccmd.c1[capacitance])*1e12
echo "cvcm_pf = $&x"
print v(xbias.ncore) v(xbias.pcore) v(xbias.rtop) v(xbias.kick) v(xbias.pcas) v(xbias.ncas)
print v(xbias.pref) v(xbias.nref) v(xbias.pcode) v(xbias.ncode) v(xbias.dac2) v(xbias.dac1) v(xbias.dac0)
print v(vcm) v(xbias.vcm_s) v(ib_in) v(ibp1) v(xbias.ib_in_m) v(xbias.icb1_m) v(xbias.ibn1_m) v(xbias.ibp1_m)

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

set vnom = "$&vnom"
set code = 0
set prev = 0
while $code < 8
  let code  = $code
  let high2 = floor(code/4)*$vnom
  let high1 = (floor(code/2) - 2*floor(code/4))*$vnom
  let high0 = (code - 2*floor(code/2))*$vnom
  alter vgm2 dc = $&high2
  alter vgm1 dc = $&high1
  alter vgm0 dc = $&high0
  op
  let ibn1 = i(vm_ibn1)*1e6
  let ibn2 = i(vm_ibn2)*1e6
  let ibp1 = i(vm_ibp1)*1e6
  let ibp2 = i(vm_ibp2)*1e6
  let iref = @r.xbias.xrcore.rbody[i]*1e6
  echo "ibn1_c$code = $&ibn1"
  echo "ibn2_c$code = $&ibn2"
  echo "ibp1_c$code = $&ibp1"
  echo "ibp2_c$code = $&ibp2"
  echo "iref_c$code = $&iref"
  if $code > 0
    let step = ibn1/$prev
    echo "step_c$code = $&step"
  end
  if $code = 0
    let x = v(vcm)
    echo "vcm_c0 = $&x"
  end
  if $code = 4
    let x = v(vcm)
    echo "vcm_c4 = $&x"
  end
  if $code = 7
    let x = v(vcm)
    echo "vcm_c7 = $&x"
  end
  let x = v(xbias.vcm_s)
  echo "vcm_source_c$code = $&x"
  set prev = "$&ibn1"
  let next = $code + 1
  set code = "$&next"
end

* ------------------------------------------------------------------------------
* Pin compliance at code 4
* ------------------------------------------------------------------------------

* The 0 V meters are swept to move each pin across its range.
dc vm_in -0.5 0.6 0.01
meas dc src_low  find i(vm_in) when v(ib_in)=0.45
meas dc src_high find i(vm_in) when v(ib_in)=1.2
let x = 100*(src_high/src_low - 1)
echo "ib_in_compliance_pct = $&x"
dc vm_icb1 -1.2 0.2 0.01
meas dc sink_low  find i(vm_icb1) when v(icb1)=0.6
meas dc sink_high find i(vm_icb1) when v(icb1)=1.45
let x = 100*(sink_low/sink_high - 1)
echo "icb1_compliance_pct = $&x"
alter vgm2 dc = 0
alter vgm1 dc = $vnom
alter vgm0 dc = $vnom
dc vm_ibn1 -0.5 0.6 0.01
meas dc src_low  find i(vm_ibn1) when v(ibn1)=0.45
meas dc src_high find i(vm_ibn1) when v(ibn1)=1.2
let x = 100*(src_high/src_low - 1)
echo "ibn1_c3_compliance_pct = $&x"
alter vgm2 dc = $vnom
dc vm_ibn1 -0.5 0.6 0.01
meas dc src_low  find i(vm_ibn1) when v(ibn1)=0.45
meas dc src_high find i(vm_ibn1) when v(ibn1)=1.2
let x = 100*(src_high/src_low - 1)
echo "ibn1_c7_compliance_pct = $&x"
dc vm_ibp1 -1.2 0.2 0.01
meas dc sink_low  find i(vm_ibp1) when v(ibp1)=0.6
meas dc sink_high find i(vm_ibp1) when v(ibp1)=1.45
let x = 100*(sink_low/sink_high - 1)
echo "ibp1_c7_compliance_pct = $&x"

* ------------------------------------------------------------------------------
* Supply rejection at code 4
* ------------------------------------------------------------------------------

alter vgm2 dc = $vnom
alter vgm1 dc = 0
alter vgm0 dc = 0
alter vdd dc = 1.7
op
set iref_low = "$&@r.xbias.xrcore.rbody[i]"
set ileg_low = "$&i(vm_in)"
set icod_low = "$&i(vm_ibn1)"
alter vdd dc = 1.9
op
let x = 100*(@r.xbias.xrcore.rbody[i]/$iref_low - 1)
echo "iref_supply_pct = $&x"
let x = 100*(i(vm_in)/$ileg_low - 1)
echo "ib_in_supply_pct = $&x"
let x = 100*(i(vm_ibn1)/$icod_low - 1)
echo "ibn1_supply_pct = $&x"
alter vdd dc = $vnom

* ------------------------------------------------------------------------------
* Start-up from supply ramps
* ------------------------------------------------------------------------------

op
set rtop_op = "$&v(xbias.rtop)"
save vdd xbias.rtop xbias.kick
set ramp = 10u
set span = 40u
set step = 20n
set fig_match = startup_10us_vs_op_pct
set fig_time = startup_10us_us
repeat 2
  tran $step $span uic
  let rtop_end = v(xbias.rtop)[length(v(xbias.rtop))-1]
  let match = 100*(rtop_end/$rtop_op - 1)
  echo "$fig_match = $&match"
  let error = abs(v(xbias.rtop)/rtop_end - 1)
  if error[length(error)-1] < 0.02
    meas tran settle when error=0.02 cross=last
    echo "settled at $&settle s"
    let after = settle - $ramp
    if after < 0
      let after = 0
    end
    let after = after*1e6
    echo "$fig_time = $&after"
  else
    echo "$fig_time = 9999"
  end
  alterparam tramp = 1m
  reset
  set ramp = 1m
  set span = 1.05m
  set step = 1u
  set fig_match = startup_1ms_vs_op_pct
  set fig_time = startup_1ms_us
end

.endc
.end
