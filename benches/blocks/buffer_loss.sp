* ARITA output buffer loss at 200 MHz on its real bias

* ==============================================================================
* buffer_loss.sp   Buffer loss from tank 2 into the output load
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
vbuf     vdd       vdd_buf   0

* ------------------------------------------------------------------------------
* Bias at gm code 4
* ------------------------------------------------------------------------------

xbias vdd 0 gm2 gm1 gm0 vcm ib_in ib_mid ib_buf ibn1 ibp1 ica1 icb1 ibn2 ibp2 ica2 icb2 arita_bias
xe1 ib_in  0   source_leg_end
xe2 ib_mid 0   source_leg_end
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
* Buffer from a 200 ohm source at tank 2's level into 200 fF
* ------------------------------------------------------------------------------

vsig     sig       0         dc 0.85 ac 1
rsrc     sig       in        200
xdut     in        out       ib_buf    vdd_buf   0         arita_buffer
cload    out       0         200f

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
let idd = i(vbuf) * 1e6
let level = v(out)
echo "idd_ua = $&idd"
echo "out_v = $&level"

ac lin 1 200e6 200e6
let loss = -20 * log10(mag(v(out)) / mag(v(in)))
echo "loss_db = $&loss"
.endc
.end
