* arita_tank block testbench
* ==============================================================================
* tank_tb.sp   Block testbench of the active-inductor tank
* ==============================================================================

vdd     vdd     0       {vdd}
vcell   vdd     vdd_t   0

* ------------------------------------------------------------------------------
* Bias legs
* ------------------------------------------------------------------------------

* Ideal current sources stand in for the bias cell here only. The coded legs
* are altered per gm code in the control block, with the DAC's unit ratios.
ibn     vdd     ibn     10u
ibp     ibp     0       10u
ica     vdd     ica     10u
icb     icb     0       10u

* vcm replica, a pair device at the coded density plus a fixed offset that puts
* the tail near 0.2 V, driven through 5 kohm and 2 pF (ideal stand-ins)
irep    vdd     rep     50u
xrep    rep     rep     0       0  sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
bvcm    vcm_s   0       v = v(rep) + 0.24
rvcm    vcm_s   vcm     5k
cvcm    vcm     0       2p

* ------------------------------------------------------------------------------
* Codes, loads and probes
* ------------------------------------------------------------------------------

vc3     c3      0       0
vc2     c2      0       0
vc1     c1      0       0
vc0     c0      0       0

xtb     vcm     ibn     ibp     ica     icb     vref    vdd_t   0 arita_tank_bias
xtank   tank    vref    ibn     ibp     ica     icb     c3 c2 c1 c0 vdd_t 0 arita_tank
cload   tank    0       50f
iprobe  0       tank    dc 0 ac 1

* Cold copy with every leg off and the same codes. Its admittance is taken
* from the hot one, so the bank, the load and the device junctions cancel and
* switch loss cannot mask a negative gyrator conductance.
xcold   tank_c  vcm_c   0       vdd     0       vdd     c3 c2 c1 c0 vdd   0 arita_tank
bvcm_c  vcm_c   0       v = v(vcm_s)
rhold   vcm_c   tank_c  10Meg
cload_c tank_c  0       50f
iprobe_c 0      tank_c  dc 0 ac 1

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = "$&vsup"

foreach g 0 1 2 3 4 5 6 7
  let gm2_on = floor($g/4)
  let gm1_on = floor($g/2) - 2*floor($g/4)
  let gm0_on = $g - 2*floor($g/2)
  let ileg = 10e-6*(9/16 + gm2_on*8/16)*(1 + gm1_on*5/13)*(1 + gm0_on*2/11)
  set is = "$&ileg"
  alter ibn dc = $is
  alter ibp dc = $is
  let irep = 5*ileg
  set ir = "$&irep"
  alter irep dc = $ir
  op

  * operating point
  let idd_cell = 1e6*i(vcell)
  let v_vcm = v(vcm)
  let v_tank = v(tank)
  let v_n1 = v(xtank.n1)
  let v_tail = v(xtank.tail)
  let v_casc = v(xtank.casc)
  let v_tank_p = v(xtank.tank_p)
  let v_n1_p = v(xtank.n1_p)
  let v_ibn = v(ibn)
  let v_ibp = v(ibp)
  let v_ica = v(ica)
  let v_icb = v(icb)
  let tail_sat = v(xtank.tail) - @m.xtank.xn_t1.msky130_fd_pr__nfet_01v8[vdsat]
  let m4_sat = v(xtank.casc) - @m.xtank.xn_m4.msky130_fd_pr__nfet_01v8[vdsat]
  let src_sat = v(vdd) - v(xtank.tank_p) - @m.xtank.xp_s.msky130_fd_pr__pfet_01v8[vdsat]
  echo "dc_vcm_v_g{$g} = $&v_vcm"
  echo "dc_tank_v_g{$g} = $&v_tank"
  echo "dc_n1_v_g{$g} = $&v_n1"
  echo "dc_tail_v_g{$g} = $&v_tail"
  echo "dc_casc_v_g{$g} = $&v_casc"
  echo "dc_tank_p_v_g{$g} = $&v_tank_p"
  echo "dc_n1_p_v_g{$g} = $&v_n1_p"
  echo "dc_ibn_v_g{$g} = $&v_ibn"
  echo "dc_ibp_v_g{$g} = $&v_ibp"
  echo "dc_ica_v_g{$g} = $&v_ica"
  echo "dc_icb_v_g{$g} = $&v_icb"
  echo "sat_tail_v_g{$g} = $&tail_sat"
  echo "sat_m4_v_g{$g} = $&m4_sat"
  echo "sat_psrc_v_g{$g} = $&src_sat"
  echo "idd_cell_ua_g{$g} = $&idd_cell"
  let gm_pair = 2e3*@m.xtank.xn_m1a.msky130_fd_pr__nfet_01v8[gm]
  let gm_m4 = 1e3*@m.xtank.xn_m4.msky130_fd_pr__nfet_01v8[gm]
  let gm_m3 = 1e3*@m.xtank.xn_m3.msky130_fd_pr__nfet_01v8[gm]
  echo "gm_pair_ms_g{$g} = $&gm_pair"
  echo "gm_m4_ms_g{$g} = $&gm_m4"
  echo "gm_m3_ms_g{$g} = $&gm_m3"

  foreach c 0 7 15
    let bit3 = floor($c/8)
    let bit2 = floor($c/4) - 2*floor($c/8)
    let bit1 = floor($c/2) - 2*floor($c/4)
    let bit0 = $c - 2*floor($c/2)
    let v3 = bit3*$vs
    let v2 = bit2*$vs
    let v1 = bit1*$vs
    let v0 = bit0*$vs
    set s3 = "$&v3"
    set s2 = "$&v2"
    set s1 = "$&v1"
    set s0 = "$&v0"
    alter vc3 dc = $s3
    alter vc2 dc = $s2
    alter vc1 dc = $s1
    alter vc0 dc = $s0
    ac dec 200 10e6 2e9

    * The gyrator is the hot admittance less the cold one. Its small leftover
    * capacitance is fitted at 100 and 200 MHz and removed for L and Rs.
    let wr = 2*pi*real(frequency)
    let yh = 1/v(tank)
    let yc = 1/v(tank_c)
    let yg = yh - yc
    let bg = imag(yg)*wr
    meas ac b100 find bg at=100e6
    meas ac b200 find bg at=200e6
    let w1 = 2*pi*100e6
    let w2 = 2*pi*200e6
    let dc_fit = (b200 - b100)/(w2^2 - w1^2)
    let zl = 1/(yg - j(wr*dc_fit))
    let rl = real(zl)
    let ll = imag(zl)/wr
    let rg = real(1/yg)
    let gg = 1e6*real(yg)
    let rz = real(v(tank))
    let zm = mag(v(tank))
    let kv = 100*mag(v(vcm))/mag(v(tank))
    let cc = imag(yc)/wr
    let gc = real(yc)
    meas ac l200 find ll at=200e6
    meas ac rs200 find rl at=200e6
    meas ac rs10m find rl at=10e6
    meas ac rs1g find rl at=1e9
    meas ac g200 find gg at=200e6
    meas ac g2g find gg at=1.99e9
    meas ac re_min min rg from=10e6 to=2e9
    meas ac rez_min min rz from=10e6 to=2e9
    meas ac vcm_pct find kv at=200e6
    meas ac c_cold find cc at=200e6
    meas ac g_cold find gc at=200e6
    let q200 = w2*l200/rs200

    * peak of |Z|, refined by a parabola in log frequency
    let k = 1
    let kmax = 1
    let n = length(zm) - 1
    while k < n
      if zm[k] > zm[kmax]
        let kmax = k
      end
      let k = k + 1
    end
    let za = zm[kmax - 1]
    let zb = zm[kmax]
    let zc = zm[kmax + 1]
    let step = (za - zc)/(2*(za - 2*zb + zc))
    let fres = real(frequency[kmax])*(real(frequency[kmax + 1])/real(frequency[kmax]))^step

    let l_nh = l200*1e9
    let f_mhz = fres/1e6
    let c_cell = (c_cold + dc_fit - 50e-15)*1e15
    let rp_cold = 1e-3/g_cold
    echo "l_nh_g{$g}_c$c = $&l_nh"
    echo "rs200_ohm_g{$g}_c$c = $&rs200"
    echo "rs10m_ohm_g{$g}_c$c = $&rs10m"
    echo "rs1g_ohm_g{$g}_c$c = $&rs1g"
    echo "q200_g{$g}_c$c = $&q200"
    echo "g200_us_g{$g}_c$c = $&g200"
    echo "g2g_us_g{$g}_c$c = $&g2g"
    echo "re_min_ohm_g{$g}_c$c = $&re_min"
    echo "rez_min_ohm_g{$g}_c$c = $&rez_min"
    echo "fres_mhz_g{$g}_c$c = $&f_mhz"
    echo "c_cell_ff_g{$g}_c$c = $&c_cell"
    echo "rp_cold_kohm_g{$g}_c$c = $&rp_cold"
    echo "vcm_pct_g{$g}_c$c = $&vcm_pct"
  end
end
.endc

.end
