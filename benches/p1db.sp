* ARITA output compression at 200 MHz, nominal codes

* ==============================================================================
* p1db.sp   Output amplitude against input amplitude
* ==============================================================================

.include ../cells/arita.spice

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

* Each run starts its operating point from ngspice's cold guess, where Newton
* fails on the bias cell's cascoded mirrors, so source stepping is used from
* the start, with no transient fallback, as in ai_re. On the trim's first deck
* it took 57% of the time of the direct iteration and gmin stepping that it
* replaces (design notes, section 29).
optran 0 0 1 0 0 0

* source amplitudes in mV, peak; loop vectors live in the const plot
compose amplitudes values 0.05 0.1 0.2 0.3 0.5 0.7 1 1.5 2 3 5 8 12 16
let index = 0

op
let iref = v(xdut.xbias.rtop) / 11.4k
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
if iref < 5u
  echo "bias reference below half its design value, figures withheld"
  quit 1
end
destroy all

while index < 14
  let amplitude = amplitudes[index] * 1m
  alter @vsrc[sin] = [ 0 $&amplitude 200e6 ]
  save v(src) v(out) v(xdut.t2)
  * 80 ps steps, 62 a cycle, and 250 ns, the last 30 cycles read: within
  * 0.003 dB of 40 ps and 300 ns at 3 mV (design notes, section 23)
  tran 80p 250n 0 80p
  linearize v(src) v(out) v(xdut.t2)
  wrdata p1db_{$&index}.txt v(src) v(out) v(xdut.t2)
  destroy all
  let index = index + 1
end
.endc
.end
