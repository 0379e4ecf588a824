* ARITA output ringing after an input step, every gm code

* ==============================================================================
* stability.sp   Step response at 8 gm codes and 4 bank extremes
* ==============================================================================

.include ../cells/arita.spice

vdd  vdd 0 {vdd}

* 5 mV input step with a 100 ps edge at 20 ns, from 200 ohm
vsrc src 0 pwl(0 0 20n 0 20.1n 5m)
rsrc src in 200
xdut in out vdd 0 gm2 gm1 gm0 ca3 ca2 ca1 ca0 cb3 cb2 cb1 cb0 arita
cload out 0 200f

vgm2 gm2 0 0
vgm1 gm1 0 0
vgm0 gm0 0 0
vca3 ca3 0 0
vca2 ca2 0 0
vca1 ca1 0 0
vca0 ca0 0 0
vcb3 cb3 0 0
vcb2 cb2 0 0
vcb1 cb1 0 0
vcb0 cb0 0 0

.control
set num_threads=1

* Each run starts its operating point from ngspice's cold guess, where Newton
* fails on the bias cell's cascoded mirrors, so source stepping is used from
* the start, with no transient fallback, as in ai_re. On the trim's first deck
* it took 57% of the time of the direct iteration and gmin stepping that it
* replaces (design notes, section 29).
optran 0 0 1 0 0 0

* loop vectors live in the const plot, which destroy leaves alone
let high = @vdd[dc]
let bank = 0
let gm = 0
let ca_code = 0
let cb_code = 0

op
let iref = v(xdut.xbias.rtop) / 11.4k
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
if iref < 5u
  echo "bias reference below half its design value, figures withheld"
  quit 1
end
destroy all

* bank extremes (ca, cb): 0 0, 0 15, 15 0, 15 15
while bank < 4
  let ca_level = high * floor(bank / 2)
  let cb_level = high * (bank - 2 * floor(bank / 2))
  let ca_code = 15 * floor(bank / 2)
  let cb_code = 15 * (bank - 2 * floor(bank / 2))
  alter vca3 dc = $&ca_level
  alter vca2 dc = $&ca_level
  alter vca1 dc = $&ca_level
  alter vca0 dc = $&ca_level
  alter vcb3 dc = $&cb_level
  alter vcb2 dc = $&cb_level
  alter vcb1 dc = $&cb_level
  alter vcb0 dc = $&cb_level
  let gm = 0
  while gm < 8
    let b2 = high * floor(gm / 4)
    let b1 = high * (floor(gm / 2) - 2 * floor(gm / 4))
    let b0 = high * (gm - 2 * floor(gm / 2))
    alter vgm2 dc = $&b2
    alter vgm1 dc = $&b1
    alter vgm0 dc = $&b0
    save v(out)
    tran 100p 200n 0 100p
    linearize v(out)
    wrdata stability_g{$&gm}_a{$&ca_code}_b{$&cb_code}.txt v(out)
    destroy all
    let gm = gm + 1
  end
  let bank = bank + 1
end
.endc
.end
