* ARITA bias start-up from supply ramps

* ==============================================================================
* startup.sp   Reference current after 10 us and 1 ms supply ramps
* ==============================================================================

.include ../cells/arita.spice

* Supply ramps from 0 V; the code pins follow the supply as the host's
* CMOS drivers would. The zero state at t = 0 is the hazard under test, so
* the operating point is computed with the supply at 0 V and no initial
* condition is set. The records are always written, and a reference current
* below half its design value at the end reads as never settled.
vdd  vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 dc 0
rsrc src in 200
xdut in out vdd 0 vdd 0 0 0 vdd vdd vdd 0 vdd vdd vdd arita
cload out 0 200f

.control
set num_threads=1
save v(xdut.xbias.rtop) v(vdd) v(xdut.t1) v(xdut.t2) v(out)

* 10 us ramp, then 40 us settled
tran 20n 50u 0 20n
let iref = v(xdut.xbias.rtop) / 11.4k
let supply = v(vdd)[length(iref) - 1]
set supply = "$&supply"
wrdata startup_10u.txt iref v(xdut.t1) v(xdut.t2) v(out)
destroy all

* 1 ms ramp, then 40 us settled
alter @vdd[pwl] = [ 0 0 1m $supply ]
tran 200n 1.04m 0 200n
let iref = v(xdut.xbias.rtop) / 11.4k
wrdata startup_1m.txt iref v(xdut.t1) v(xdut.t2) v(out)
.endc
.end
