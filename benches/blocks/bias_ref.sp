ARITA bias block reference current at gm code 4
* ==============================================================================
* bias_ref.sp   Beta-multiplier reference of the bias block alone
* ==============================================================================

* ------------------------------------------------------------------------------
* Leg terminations
* ------------------------------------------------------------------------------

.subckt source_leg_end leg vss
xn leg leg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends source_leg_end

.subckt sink_leg_end leg vdd
xp leg leg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sink_leg_end

* ------------------------------------------------------------------------------
* Supply, code 4 and the bias block
* ------------------------------------------------------------------------------

vdd   vdd  0     {vdd}
vidd  vdd  vddb  0

vgm2  gm2  0  {vdd}
vgm1  gm1  0  0
vgm0  gm0  0  0

xbias vddb 0 gm2 gm1 gm0 vcm ib_in ib_mid ib_buf ibn1 ibp1 ica1 icb1 ibn2 ibp2
+ ica2 icb2 arita_bias

* ib_in through its meter, every other leg into its own diode
vin   ib_in  l_in  0
xe1   l_in   0    source_leg_end
xe2   ib_mid 0    source_leg_end
xe3   ib_buf 0    source_leg_end
xe4   ibn1   0    source_leg_end
xe5   ibn2   0    source_leg_end
xe6   ica1   0    source_leg_end
xe7   ica2   0    source_leg_end
xe8   ibp1   vdd  sink_leg_end
xe9   ibp2   vdd  sink_leg_end
xe10  icb1   vdd  sink_leg_end
xe11  icb2   vdd  sink_leg_end

.control
set num_threads=1

* no transient fallback, so an operating point that fails stops the bench
optran 0 0 1 0 0 0
op
strcmp plot_flag $curplot const
if $plot_flag = 0
  echo "operating point failed, figures withheld"
  quit 1
end

let core = v(xbias.rtop) / 11.4k
if core < 5u
  echo "bias reference below half its design value, figures withheld"
  quit 1
end
let iref_ua = i(vin) * 1e6
let core_ua = core * 1e6
let idd_ua  = i(vidd) * 1e6
echo "iref_ua = $&iref_ua"
echo "core_ua = $&core_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
