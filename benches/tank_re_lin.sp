* ARITA linear tank inductor real part, every gm and bank code

* ==============================================================================
* tank_re_lin.sp   Inductor impedance of the linear tank on its real bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Leg terminations for bias outputs that the bench leaves unused
* ------------------------------------------------------------------------------

.subckt source_leg_end leg vss
xn leg leg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends source_leg_end

.subckt sink_leg_end leg vdd
xp leg leg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sink_leg_end

vdd  vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Linear tank on arita_bias's tank-2 legs and arita_tank_bias
* ------------------------------------------------------------------------------

xbias vdd 0 gm2 gm1 gm0 vcm ib_in ib_mid ib_buf ibn_x ibp_x ica_x icb_x ibn ibp ica icb arita_bias
xtb   vcm ibn ibp ica icb vref vdd 0 arita_tank_bias
xdut  tank vref ibn ibp ica icb c3 c2 c1 c0 gm2 gm1 gm0 vdd 0 arita_tank_lin
xe1 ib_in  0 source_leg_end
xe2 ib_mid 0 source_leg_end
xe3 ib_buf 0 source_leg_end
xe4 ibn_x  0 source_leg_end
xe5 ica_x  0 source_leg_end
xe6 ibp_x  vdd sink_leg_end
xe7 icb_x  vdd sink_leg_end
itank 0 tank dc 0 ac 1

* ------------------------------------------------------------------------------
* Unbiased twin, for the bank and the devices' own loss
* ------------------------------------------------------------------------------

* With every leg off the twin holds the same bank and switches, so its
* admittance is taken from the tank's to leave the gyrator's own. Its node is
* held at vcm by 10 Mohm, which cancels in the difference. The twin has bias
* cells of its own because its probe current, through the off pair, would
* otherwise reach the tank's vcm and so its reference gate.
xbias_z vdd 0 gm2 gm1 gm0 vcm_z ib_in_z ib_mid_z ib_buf_z ibn_z ibp_z ica_z icb_z ibn_zx ibp_zx ica_zx icb_zx arita_bias
xtb_z vcm_z 0 vdd 0 vdd vref_z vdd 0 arita_tank_bias
xtwin twin vref_z 0 vdd 0 vdd c3 c2 c1 c0 gm2 gm1 gm0 vdd 0 arita_tank_lin
rhold twin vcm_z 10meg
itwin 0 twin dc 0 ac 1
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
let iref = v(xbias.rtop) / 11.4k
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
if iref < 5u
  echo "bias reference below half its design value, figures withheld"
  quit 1
end
destroy all

* bank codes outside, gm codes inside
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
    let re = vecmin(real(1 / (1 / v(tank) - 1 / v(twin))))
    * Re(Z) against frequency at the extreme gm codes, bank code 0
    if cap = 0
      if gm = 0
        wrdata tank_re_gm0.txt real(1/(1/v(tank)-1/v(twin)))
      end
      if gm = 7
        wrdata tank_re_gm7.txt real(1/(1/v(tank)-1/v(twin)))
      end
    end
    set re_text = "$&re"
    destroy all
    let re = $re_text
    if re < worst
      let worst = re
      let worst_gm = gm
      let worst_cap = cap
    end
    let gm = gm + 1
  end
  let cap = cap + 1
end

echo "worst_gm_code = $&worst_gm"
echo "worst_cap_code = $&worst_cap"
echo "re_min_ohm = $&worst"
.endc
.end
