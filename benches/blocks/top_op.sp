* ARITA top-level operating point at nominal codes

* ==============================================================================
* top_op.sp   Operating point of the whole amplifier
* ==============================================================================

.include ../../cells/arita.spice

vdd  vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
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
op
let supply_ua = -i(vdd) * 1e6
echo "supply_ua = $&supply_ua"
let list = 0
foreach node xdut.t1 xdut.t2 xdut.vcm out xdut.ib_in xdut.ib_mid xdut.ib_buf xdut.ibn1 xdut.ibp1 xdut.ica1 xdut.icb1 xdut.ibn2 xdut.ibp2 xdut.ica2 xdut.icb2 xdut.xtank1.n1 xdut.xtank1.tail xdut.xtank2.n1 xdut.xtank2.tail xdut.xbias.rtop
  let value = v($node)
  echo "$node $&value"
end
.endc
.end
