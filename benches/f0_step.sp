* ARITA tank 2's f0 step per gm code against tank 1's

* ==============================================================================
* f0_step.sp   Resonance of each tank cell on its own bias legs, every gm code
* ==============================================================================

* Both tanks share the gm code, and the trim sets it once for both, so tank 2
* must move by the same ratio as tank 1 on every gm step or the stagger
* between them drifts with the code. Each tank sits on its own legs of one
* arita_bias, as in the amplifier, with its bank at mid-code (8), driven by a
* current probe. Its resonance is where the phase of its impedance falls
* through zero. The figure is the worst difference, over the seven steps, of
* tank 2's step ratio from tank 1's, in percent.

* ------------------------------------------------------------------------------
* Leg terminations for bias outputs that the bench leaves unused
* ------------------------------------------------------------------------------

.subckt source_leg_end leg vss
xn leg leg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends source_leg_end

vdd  vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Both tanks on one bias cell
* ------------------------------------------------------------------------------

xbias vdd 0 gm2 gm1 gm0 vcm ib_in ib_mid ib_buf ibn1 ibp1 ica1 icb1 ibn2 ibp2 ica2 icb2 arita_bias
xtb1   vcm ibn1 ibp1 ica1 icb1 vref1 vdd 0 arita_tank_bias
xtank1 t1 vref1 ibn1 ibp1 ica1 icb1 c3 c2 c1 c0 vdd 0 arita_tank
xtb2   vcm ibn2 ibp2 ica2 icb2 vref2 vdd 0 arita_tank_bias
xtank2 t2 vref2 ibn2 ibp2 ica2 icb2 c3 c2 c1 c0 gm2 gm1 gm0 vdd 0 arita_tank_lin
xe1 ib_in  0 source_leg_end
xe2 ib_mid 0 source_leg_end
xe3 ib_buf 0 source_leg_end
i1 0 t1 dc 0 ac 1
i2 0 t2 dc 0 ac 1

* ------------------------------------------------------------------------------
* Codes, banks at mid-code
* ------------------------------------------------------------------------------

vgm2 gm2 0 0
vgm1 gm1 0 0
vgm0 gm0 0 0
vc3  c3  0 {vdd}
vc2  c2  0 0
vc1  c1  0 0
vc0  c0  0 0

* Every ac starts its operating point from ngspice's cold guess, where Newton
* fails on the bias cells' cascoded mirrors, so source stepping is used from
* the start, as in ai_re.

.control
set num_threads=1

* no transient fallback, so an operating point that fails stops the bench
optran 0 0 1 0 0 0

let high = @vdd[dc]
let f1 = vector(8)
let f2 = vector(8)
let gm = 0
while gm < 8
  let g2 = high * floor(gm / 4)
  let g1 = high * (floor(gm / 2) - 2 * floor(gm / 4))
  let g0 = high * (gm - 2 * floor(gm / 2))
  alter vgm2 dc = $&g2
  alter vgm1 dc = $&g1
  alter vgm0 dc = $&g0
  ac dec 400 50e6 800e6
  strcmp plot_flag $curplot const
  if $plot_flag = 0
    echo "operating point failed at gm code $&gm, figures withheld"
    quit 1
  end
  * a failed meas leaves no vector, so both start at zero and the check stops
  let fa = 0
  let fb = 0
  meas ac fa when vp(t1)=0 fall=1
  meas ac fb when vp(t2)=0 fall=1
  if fa < 1 or fb < 1
    echo "no resonance between 50 and 800 MHz at gm code $&gm, figures withheld"
    quit 1
  end
  set fa_text = "$&fa"
  set fb_text = "$&fb"
  destroy all
  let f1[gm] = $fa_text
  let f2[gm] = $fb_text
  let fa_mhz = f1[gm] / 1e6
  let fb_mhz = f2[gm] / 1e6
  echo "gm code $&gm: tank 1 at $&fa_mhz MHz, tank 2 at $&fb_mhz MHz"
  let gm = gm + 1
end

* step k is from gm code k to k+1
let worst = 0
let worst_signed = 0
let worst_step = -1
let k = 0
while k < 7
  let s1 = f1[k + 1] / f1[k]
  let s2 = f2[k + 1] / f2[k]
  let d = 100 * (s2 / s1 - 1)
  let s1p = 100 * (s1 - 1)
  let s2p = 100 * (s2 - 1)
  echo "step $&k: tank 1 $&s1p %, tank 2 $&s2p %, difference $&d %"
  if abs(d) > worst
    let worst = abs(d)
    let worst_signed = d
    let worst_step = k
  end
  let k = k + 1
end

let f1_gm0 = f1[0] / 1e6
let f2_gm0 = f2[0] / 1e6
echo "f1_gm0_mhz = $&f1_gm0"
echo "f2_gm0_mhz = $&f2_gm0"
echo "worst_step = $&worst_step"
echo "step_err_signed_pct = $&worst_signed"
echo "step_err_pct = $&worst"
.endc
.end
