* ARITA active-inductor real part, every gm and bank code

* ==============================================================================
* ai_re.sp   Inductor impedance, tank alone and with its driver
* ==============================================================================

* ------------------------------------------------------------------------------
* Leg terminations for bias outputs that a set-up leaves unused
* ------------------------------------------------------------------------------

.subckt source_leg_end leg vss
xn leg leg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends source_leg_end

.subckt sink_leg_end leg vdd
xp leg leg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sink_leg_end

vdd  vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Set-up A: tank alone on its real bias, loads removed
* ------------------------------------------------------------------------------

xbias_a vdd 0 gm2 gm1 gm0 vcm_a ib_in_a ib_mid_a ib_buf_a ibn_a ibp_a ica_a icb_a ibn_ax ibp_ax ica_ax icb_ax arita_bias
xtb_a vcm_a ibn_a ibp_a ica_a icb_a vref_a vdd 0 arita_tank_bias
xtank_a ta vref_a ibn_a ibp_a ica_a icb_a c3 c2 c1 c0 vdd 0 arita_tank
xe_a1 ib_in_a 0 source_leg_end
xe_a2 ib_mid_a 0 source_leg_end
xe_a3 ib_buf_a 0 source_leg_end
xe_a4 ibn_ax 0 source_leg_end
xe_a5 ica_ax 0 source_leg_end
xe_a6 ibp_ax vdd sink_leg_end
xe_a7 icb_ax vdd sink_leg_end
ia 0 ta dc 0 ac 1

* ------------------------------------------------------------------------------
* Set-up B1: tank with the input transconductor attached
* ------------------------------------------------------------------------------

xbias_b vdd 0 gm2 gm1 gm0 vcm_b ib_in_b ib_mid_b ib_buf_b ibn_b ibp_b ica_b icb_b ibn_bx ibp_bx ica_bx icb_bx arita_bias
xtb_b vcm_b ibn_b ibp_b ica_b icb_b vref_b vdd 0 arita_tank_bias
xtank_b tb vref_b ibn_b ibp_b ica_b icb_b c3 c2 c1 c0 vdd 0 arita_tank
xgmin_b in_b tb ib_in_b vdd 0 arita_gm_in
rsrc_b in_b 0 200
xe_b2 ib_mid_b 0 source_leg_end
xe_b3 ib_buf_b 0 source_leg_end
xe_b4 ibn_bx 0 source_leg_end
xe_b5 ica_bx 0 source_leg_end
xe_b6 ibp_bx vdd sink_leg_end
xe_b7 icb_bx vdd sink_leg_end
ib 0 tb dc 0 ac 1

* ------------------------------------------------------------------------------
* Set-up B2: linear tank with the interstage transconductor attached
* ------------------------------------------------------------------------------

xbias_c vdd 0 gm2 gm1 gm0 vcm_c ib_in_c ib_mid_c ib_buf_c ibn_cx ibp_cx ica_cx icb_cx ibn_c ibp_c ica_c icb_c arita_bias
xtb_c vcm_c ibn_c ibp_c ica_c icb_c vref_c vdd 0 arita_tank_bias
xtank_c tc vref_c ibn_c ibp_c ica_c icb_c c3 c2 c1 c0 gm2 gm1 gm0 vdd 0 arita_tank_lin
xgmmid_c in_c tc ib_mid_c vdd 0 arita_gm_mid
rsrc_c in_c 0 200
xe_c1 ib_in_c 0 source_leg_end
xe_c3 ib_buf_c 0 source_leg_end
xe_c4 ibn_cx 0 source_leg_end
xe_c5 ica_cx 0 source_leg_end
xe_c6 ibp_cx vdd sink_leg_end
xe_c7 icb_cx vdd sink_leg_end
ic 0 tc dc 0 ac 1

* ------------------------------------------------------------------------------
* Unbiased twin, for the bank and the devices' own loss
* ------------------------------------------------------------------------------

* With every leg off the twin holds the same bank and switches, so its
* admittance is taken from each set-up's to leave the gyrator's own. Its
* node is held at vcm by 10 Mohm, which cancels in the difference. The twin
* has bias cells of its own because its probe current, through the off pair,
* would otherwise reach a set-up's vcm and so its reference gate.
xbias_z vdd 0 gm2 gm1 gm0 vcm_z ib_in_z ib_mid_z ib_buf_z ibn_z ibp_z ica_z icb_z ibn_zx ibp_zx ica_zx icb_zx arita_bias
xtb_z vcm_z 0 vdd 0 vdd vref_z vdd 0 arita_tank_bias
xtank_z tz vref_z 0 vdd 0 vdd c3 c2 c1 c0 vdd 0 arita_tank
rhold tz vcm_z 10meg
iz 0 tz dc 0 ac 1
xe_z1 ib_in_z 0 source_leg_end
xe_z2 ib_mid_z 0 source_leg_end
xe_z3 ib_buf_z 0 source_leg_end
xe_z4 ibn_z 0 source_leg_end
xe_z5 ibn_zx 0 source_leg_end
xe_z6 ica_z 0 source_leg_end
xe_z7 ica_zx 0 source_leg_end
xe_z8 ibp_z vdd sink_leg_end
xe_z9 ibp_zx vdd sink_leg_end
xe_z10 icb_z vdd sink_leg_end
xe_z11 icb_zx vdd sink_leg_end

* ------------------------------------------------------------------------------
* Unbiased twin of the linear tank, for set-up B2
* ------------------------------------------------------------------------------

xbias_w vdd 0 gm2 gm1 gm0 vcm_w ib_in_w ib_mid_w ib_buf_w ibn_w ibp_w ica_w icb_w ibn_wx ibp_wx ica_wx icb_wx arita_bias
xtb_w vcm_w 0 vdd 0 vdd vref_w vdd 0 arita_tank_bias
xtank_w tw vref_w 0 vdd 0 vdd c3 c2 c1 c0 gm2 gm1 gm0 vdd 0 arita_tank_lin
rholdw tw vcm_w 10meg
iw 0 tw dc 0 ac 1
xe_w1 ib_in_w 0 source_leg_end
xe_w2 ib_mid_w 0 source_leg_end
xe_w3 ib_buf_w 0 source_leg_end
xe_w4 ibn_w 0 source_leg_end
xe_w5 ibn_wx 0 source_leg_end
xe_w6 ica_w 0 source_leg_end
xe_w7 ica_wx 0 source_leg_end
xe_w8 ibp_w vdd sink_leg_end
xe_w9 ibp_wx vdd sink_leg_end
xe_w10 icb_w vdd sink_leg_end
xe_w11 icb_wx vdd sink_leg_end

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

vgm2 gm2 0 0
vgm1 gm1 0 0
vgm0 gm0 0 0
vc3  c3  0 0
vc2  c2  0 0
vc1  c1  0 0
vc0  c0  0 0

* Every ac starts its operating point from ngspice's cold guess, where Newton
* fails on the bias cells' cascoded mirrors, so source stepping is used from
* the start. It takes less than half the iterations of gmin stepping. The
* default sparse solver stays, because with KLU source stepping stalled near
* 0.54 V of supply at ff_1v9_m20_rc_high (gm 3, bank 2) and converged there
* without it.

.control
set num_threads=1

* no transient fallback, so an operating point that fails stops the bench
optran 0 0 1 0 0 0

* loop vectors live in the const plot, which destroy leaves alone
let high = @vdd[dc]
let worst = 1e9
let worst_a = 1e9
let worst_b = 1e9
let worst_c = 1e9
let worst_gm = -1
let worst_cap = -1
let gm = 0
let cap = 0

op
strcmp plot_flag $curplot const
if $plot_flag = 0
  echo "operating point failed, figures withheld"
  quit 1
end
let iref = v(xbias_a.rtop) / 11.4k
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
if iref < 5u
  echo "bias reference below half its design value, figures withheld"
  quit 1
end
destroy all

* Every operating point starts cold, so the loop order does not change the
* time. gm code 0, where the loop lag is largest, comes first at every bank
* code.
while cap < 16
  let b3 = high * floor(cap / 8)
  let b2 = high * (floor(cap / 4) - 2 * floor(cap / 8))
  let b1 = high * (floor(cap / 2) - 2 * floor(cap / 4))
  let b0 = high * (cap - 2 * floor(cap / 2))
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  let gm = 0
  while gm < 8
    let g2 = high * floor(gm / 4)
    let g1 = high * (floor(gm / 2) - 2 * floor(gm / 4))
    let g0 = high * (gm - 2 * floor(gm / 2))
    alter vgm2 dc = $&g2
    alter vgm1 dc = $&g1
    alter vgm0 dc = $&g0
    ac dec 50 10e6 2e9
    strcmp plot_flag $curplot const
    if $plot_flag = 0
      echo "operating point failed at gm code $&gm, bank code $&cap, figures withheld"
      quit 1
    end
    let yz = 1 / v(tz)
    let yw = 1 / v(tw)
    let ra = vecmin(real(1 / (1 / v(ta) - yz)))
    let rb = vecmin(real(1 / (1 / v(tb) - yz)))
    let rc = vecmin(real(1 / (1 / v(tc) - yw)))
    set ra_text = "$&ra"
    set rb_text = "$&rb"
    set rc_text = "$&rc"
    destroy all
    let ra = $ra_text
    let rb = $rb_text
    let rc = $rc_text
    if ra < worst_a
      let worst_a = ra
    end
    if rb < worst_b
      let worst_b = rb
    end
    if rc < worst_c
      let worst_c = rc
    end
    let least = ra
    if rb < least
      let least = rb
    end
    if rc < least
      let least = rc
    end
    if least < worst
      let worst = least
      let worst_gm = gm
      let worst_cap = cap
    end
    let gm = gm + 1
  end
  let cap = cap + 1
end

echo "re_min_alone_ohm = $&worst_a"
echo "re_min_gm_in_ohm = $&worst_b"
echo "re_min_gm_mid_ohm = $&worst_c"
echo "worst_gm_code = $&worst_gm"
echo "worst_cap_code = $&worst_cap"
echo "re_min_ohm = $&worst"
.endc
.end
