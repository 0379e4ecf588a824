* ARITA input transconductor at 200 MHz on its real bias

* ==============================================================================
* gm_in_gm.sp   Transconductance of arita_gm_in into tank 1's level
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

vdd      vdd       0         {vdd}
vgm      vdd       vdd_gm    0

* ------------------------------------------------------------------------------
* Bias at gm code 4
* ------------------------------------------------------------------------------

xbias vdd 0 gm2 gm1 gm0 vcm ib_in ib_mid ib_buf ibn1 ibp1 ica1 icb1 ibn2 ibp2 ica2 icb2 arita_bias
xe1 ib_mid 0   source_leg_end
xe2 ib_buf 0   source_leg_end
xe3 ibn1   0   source_leg_end
xe4 ica1   0   source_leg_end
xe5 ibn2   0   source_leg_end
xe6 ica2   0   source_leg_end
xe7 ibp1   vdd sink_leg_end
xe8 icb1   vdd sink_leg_end
xe9 ibp2   vdd sink_leg_end
xe10 icb2  vdd sink_leg_end

vgm2     gm2       0         {vdd}
vgm1     gm1       0         0
vgm0     gm0       0         0

* ------------------------------------------------------------------------------
* Transconductor from the amplifier's 200 ohm source into tank 1's level
* ------------------------------------------------------------------------------

vsig     sig       0         dc 0 ac 1
rsrc     sig       in        200
xdut     in        out       ib_in     vdd_gm    0         arita_gm_in
vout     out       0         0.85

.control
set num_threads=1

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

* positive imbalance is net current pushed out of the stage into tank 1
let idd = i(vgm) * 1e6
let imbalance = i(vout) * 1e6
echo "idd_ua = $&idd"
echo "imbalance_ua = $&imbalance"

ac lin 1 200e6 200e6
let gm = 1e3 * mag(i(vout)) / mag(v(in))
echo "gm_ms = $&gm"
.endc
.end
