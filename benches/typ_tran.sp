* ARITA 300-cycle clock transient at nominal codes

* ==============================================================================
* typ_tran.sp   Clock gain and supply power at typical
* ==============================================================================

.include ../cells/arita.spice

vdd  vdd 0 {vdd}

* 200 MHz clock, 4 mV peak to peak with 100 ps edges, from 200 ohm
vsrc src 0 pulse(-2m 2m 0 100p 100p 2.4n 5n)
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
save v(src) v(out) i(vdd) v(xdut.xbias.rtop)
tran 25p 1.5u 0 25p
let iref = v(xdut.xbias.rtop)[length(time) - 1] / 11.4k
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
if iref > 5u
  linearize v(src) v(out) i(vdd)
  wrdata typ_tran.txt v(src) v(out) i(vdd)
else
  echo "bias reference below half its design value, figures withheld"
end
.endc
.end
