* ARITA compression by stage at 200 MHz, nominal codes

* ==============================================================================
* compression_tb.sp   Stage gains and tank 2 currents against level
* ==============================================================================

* Device probes need --schematic.
.include ../../cells/arita.spice

vdd  vdd 0 {vdd}

vsrc src 0 sin(0 1m 200e6)
rsrc src in 200
xdut in out vdd 0 gm2 gm1 gm0 ca3 ca2 ca1 ca0 cb3 cb2 cb1 cb0 arita
cload out 0 200f

* nominal codes gm 4, ca 7, cb 7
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
vcb0 cb0 0 {vdd}

.control
set num_threads=1

* source amplitudes in mV, peak
compose amplitudes values 0.2 0.5 1 1.5 2 3
let index = 0

op
let iref = v(xdut.xbias.rtop) / 11.4k
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
if iref < 5u
  echo "bias reference below half its design value, figures withheld"
  quit 1
end
let m4_dc_ua = @m.xdut.xtank2.xn_m4.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "m4_dc_ua = $&m4_dc_ua"
destroy all

while index < 6
  let amplitude = amplitudes[index] * 1m
  alter @vsrc[sin] = [ 0 $&amplitude 200e6 ]
  save v(src) v(xdut.t1) v(xdut.t2) v(out) v(xdut.xtank2.n1) v(xdut.xtank2.tail) @m.xdut.xtank2.xn_m4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtank2.xn_m2a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtank2.xn_m2b.msky130_fd_pr__nfet_01v8[id]
  tran 40p 300n 0 40p
  linearize
  let i_m4 = @m.xdut.xtank2.xn_m4.msky130_fd_pr__nfet_01v8[id]
  let i_pair = @m.xdut.xtank2.xn_m2a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtank2.xn_m2b.msky130_fd_pr__nfet_01v8[id]
  wrdata compression_{$&index}.txt v(src) v(xdut.t1) v(xdut.t2) v(out) v(xdut.xtank2.n1) i_m4 i_pair v(xdut.xtank2.tail)
  destroy all
  let index = index + 1
end
.endc
.end
