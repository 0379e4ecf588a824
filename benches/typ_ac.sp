* ARITA small-signal response and noise at nominal codes

* ==============================================================================
* typ_ac.sp   AC response, stage bandwidths, reverse path, noise
* ==============================================================================

.include ../cells/arita.spice

vdd  vdd 0 {vdd}

* source resistor made noiseless so .noise excludes the source
vsrc src 0 dc 0 ac 1
rsrc src in 200 noisy=0
xdut in out vdd 0 gm2 gm1 gm0 ca3 ca2 ca1 ca0 cb3 cb2 cb1 cb0 arita
cload out 0 200f

* reverse-path probe into tank 2, off unless altered
iprobe 0 xdut.t2 dc 0 ac 0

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
let iref = v(xdut.xbias.rtop) / 11.4k
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
if iref < 5u
  echo "bias reference below half its design value, figures withheld"
  quit 1
end

* whole amplifier
ac dec 200 20e6 2e9
let gain = db(v(out))
meas ac gain_db max gain
let edge = gain_db - 3
meas ac f_low when gain = edge rise = 1
meas ac f_high when gain = edge fall = 1
meas ac g100 find gain at = 100e6
meas ac g400 find gain at = 400e6
let fc_mhz = (f_low + f_high) / 2e6
let bw_mhz = (f_high - f_low) / 1e6
let rej_100m_db = gain_db - g100
let rej_400m_db = gain_db - g400
echo "fc_mhz = $&fc_mhz"
echo "bw_mhz = $&bw_mhz"
echo "rej_100m_db = $&rej_100m_db"
echo "rej_400m_db = $&rej_400m_db"

* each stage alone, tank 1 from the source and tank 2 from tank 1
let stage1 = db(v(xdut.t1))
let stage2 = db(v(xdut.t2) / v(xdut.t1))
meas ac stage1_db max stage1
let edge1 = stage1_db - 3
meas ac s1_low when stage1 = edge1 rise = 1
meas ac s1_high when stage1 = edge1 fall = 1
meas ac stage2_db max stage2
let edge2 = stage2_db - 3
meas ac s2_low when stage2 = edge2 rise = 1
meas ac s2_high when stage2 = edge2 fall = 1
let stage1_bw_mhz = (s1_high - s1_low) / 1e6
let stage2_bw_mhz = (s2_high - s2_low) / 1e6
let stage1_fc_mhz = sqrt(s1_high * s1_low) / 1e6
let stage2_fc_mhz = sqrt(s2_high * s2_low) / 1e6
echo "stage1_bw_mhz = $&stage1_bw_mhz"
echo "stage2_bw_mhz = $&stage2_bw_mhz"
echo "stage1_fc_mhz = $&stage1_fc_mhz"
echo "stage2_fc_mhz = $&stage2_fc_mhz"
meas ac forward_db find stage2 at = 200e6
set forward_text = "$&forward_db"

* reverse transmission, tank 2 driven with the source quiet
alter vsrc ac = 0
alter iprobe ac = 1m
ac lin 1 200e6 200e6
let reverse_db = db(v(xdut.t1) / v(xdut.t2))
let reverse_margin_db = $forward_text - reverse_db
echo "reverse_margin_db = $&reverse_margin_db"
alter iprobe ac = 0
alter vsrc ac = 1

* input noise at 200 MHz, source excluded
noise v(out) vsrc lin 1 200e6 200e6
let noise_nv = inoise_spectrum * 1e9
echo "noise_nv = $&noise_nv"
.endc
.end
