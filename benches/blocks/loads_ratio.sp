ARITA tank loads, ratio of the Q resistances at 200 MHz
* ==============================================================================
* loads_ratio.sp   Parallel resistance of each tank load at 200 MHz
* ==============================================================================

* One copy of the cell for each tank node. The driven node takes 1 V of AC,
* and the other is held by its own source at AC ground, so each copy gives one
* driving-point admittance. Both nodes sit at the tanks' DC level.
vt1a  t1a  0  dc 0.85 ac 1
vt2a  t2a  0  dc 0.85
xa    t1a  t2a  0  arita_loads

vt1b  t1b  0  dc 0.85
vt2b  t2b  0  dc 0.85 ac 1
xb    t1b  t2b  0  arita_loads

.control
set num_threads=1
ac lin 1 200e6 200e6

* parallel resistance from Re(Y), vq MIMs included
let y1 = -i(vt1a)
let y2 = -i(vt2b)
let r1 = 1 / real(y1)
let r2 = 1 / real(y2)
let ratio = r2 / r1
let r1_kohm = r1 / 1e3
let r2_kohm = r2 / 1e3
echo "r2_over_r1 = $&ratio"
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
.endc
.end
