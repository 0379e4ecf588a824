* ARITA tank supply current on its own bias cell

* ==============================================================================
* tank_current.sp   Tank current set by the tank bias cell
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
vtb      vdd       vdd_tb    0
vtank    vdd       vdd_tank  0

* ------------------------------------------------------------------------------
* Bias at gm code 4, tank at bank code 7
* ------------------------------------------------------------------------------

xbias vdd 0 gm2 gm1 gm0 vcm ib_in ib_mid ib_buf ibn ibp ica icb ibn_x ibp_x ica_x icb_x arita_bias
xtb   vcm ibn ibp ica icb vref vdd_tb 0 arita_tank_bias
xdut  tank vref ibn ibp ica icb c3 c2 c1 c0 vdd_tank 0 arita_tank
cload tank 0 200f

xe1 ib_in  0   source_leg_end
xe2 ib_mid 0   source_leg_end
xe3 ib_buf 0   source_leg_end
xe4 ibn_x  0   source_leg_end
xe5 ica_x  0   source_leg_end
xe6 ibp_x  vdd sink_leg_end
xe7 icb_x  vdd sink_leg_end

vgm2     gm2       0         {vdd}
vgm1     gm1       0         0
vgm0     gm0       0         0
vc3      c3        0         0
vc2      c2        0         {vdd}
vc1      c1        0         {vdd}
vc0      c0        0         {vdd}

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

let tank_current = i(vtank) * 1e6
let bias_current = i(vtb) * 1e6
let level = v(tank)
echo "tank_ua = $&tank_current"
echo "tb_ua = $&bias_current"
echo "tank_v = $&level"
.endc
.end
