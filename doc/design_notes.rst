.. ==============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ==============================================================================

====================
ARITA design notes
====================

Each failure met while the first cut was built is listed with its cause and
its fix. The figures name the run that showed them.

1 Series phase lead on C1
=========================

The first tank put a triode nfet in series with C1, its gate biased from the
coded current so that its resistance followed 1/gm. The tank block bench
(``signoff sim signoff/arita.toml blk_tank --corner tt``) showed the
inductor's real part negative above 0.6 to 1 GHz at 7 of 9 code pairs, and
where the lead was large enough for 1 GHz it raised Rs at 200 MHz to about
98 ohm against an Rs0 of 9 ohm (Q near 6).

Cause: a resistor in series with C1 adds a real part that grows as the
square of frequency, while most of the loop lag comes from the junction and
tail capacitance on the pair's common-source node, about 80 ps at gm code 4.
Above the node's pole the lag exceeds what a series lead can return, and
below it the lead overshoots.

Fix: the series element was removed and a 28 fF MIM feeds the tank voltage
forward into node 1. It gives a lead of C_ff/gm1eff, and since the
common-source lag is C_j/(4 gm1eff) both scale alike with the gm code, so a
fixed capacitor tracks every code. Above a few GHz node 1 becomes a
capacitive divider of the tank voltage and the gyrator looks like a positive
conductance. The tail was also shrunk and given more headroom (vcm near
0.95 V at tt) to cut the junction capacitance on that node.

2 vcm latched low through the Q resistors
=========================================

The first top-level operating point (``signoff sim signoff/arita.toml blk_top
--corner tt``) settled with vcm at 0.19 V and both tanks near 0.04 V, and
typ_ac showed no passband.

Cause: the loads fed each vq node from vcm through about 51 kohm, so the
tanks could pull current out of vcm through R1 and R2. vcm comes from a
diode replica at a few microamperes, so the pull starved the replica, vcm
fell, each pair's reference gate followed it and the gyrator pulled its tank
low. That state is self-consistent, and the solver found it.

Fix: the vq nodes are no longer fed from vcm. Each Q resistor returns to its
own MIM, whose DC level follows the tank through the resistor, so no DC path
joins the tanks to vcm and the reference gates carry no signal current.

3 Noise margin at the slow corner
=================================

With the input transconductor at 3 mS, the trim run at ss_1v7_m20
(``signoff sim signoff/arita.toml trim --corner ss_1v7_m20``) gave
19.98 nV/rtHz against the limit of 20, with 20.6 dB of gain.

Cause: the input noise is mostly the noise current of tank 1 referred
through gm_in, so it rises as gm_in falls. The constant-gm reference falls
from 10.6 uA at tt to 7.2 uA at ss_1v7_m20, and the midband gain fell from
26.8 dB at tt to 20.6 dB there, so the transconductors lost more than the
1/R tracking would give. Which devices lose most was not traced.

Fix: arita_gm_in was widened from 24 to 36 units (gm near 4.5 mS at tt,
360 uA). The same run then gave 13.86 nV/rtHz and 24.76 dB, and the stagger
was retuned for the added output capacitance on tank 1.

4 Slow operating points in the code loops
=========================================

The first ai_re run took about 10 s a code point at ss_1v7_m20, near
21 minutes a corner. An operating point after a gm code change converged at
once, while one after a bank code change needed gmin stepping (seen by
timing three operating points in one session).

Cause: a bank switch that opens leaves its node on a weak pfet pull-up, and
Newton's steps from the old solution crawl along that node.

Fix: ai_re steps the bank code in its outer loop and all 8 gm codes inside
it, so only 16 of its 128 points pay for the slow operating point. The trim
search keeps one ngspice session a phase.

5 Stability bench time-out
==========================

A clean-clone run of ``.ci/run`` with other simulations loading the machine
stopped the stability bench at tt and ss_1v7_m20 after its 20-minute
time-out, with 29 and 28 of 32 step responses written, so ring_decay_db had
no value there.

Cause: 32 transients of 200 ns with a 50 ps step ceiling took 30 to 60 s
each on a loaded machine.

Fix: the step ceiling is 100 ps (50 points a cycle, enough for the ringing
envelope), and the bench's time-out is 60 minutes. The trim, ai_re,
typ_tran and p1db benches got 40 minutes for the same reason.

6 Inductor bench read through its own twin
==========================================

After each tank's local bias moved into arita_tank_bias, ai_re's set-up A at
ff_1v9_85 fell from 2.93 to 0.37 ohm (``signoff sim signoff/arita.toml ai_re
--corner ff_1v9_85``, 2026-12-24), while the two set-ups with a
transconductor attached did not move.

Cause: the unbiased twin, whose admittance is taken from the tank's, lost its
own reference filter in the split and had its reference gate on set-up A's
vcm. Both probe currents run in one AC analysis, so the twin's probe reached
vcm through the off pair's gate capacitance and from there the tank's
reference gate. Run as two separate analyses, the same circuit gave
2.95 ohm.

Fix: the twin in ai_re and tank_re has its own arita_bias and
arita_tank_bias, so it shares no net with a tank under test. ai_re's set-up A
at ff_1v9_85 then reads 3.13 ohm. Direct ngspice runs of a signoff deck must
also use the run's .spiceinit (``ngbehavior=hsa``), because without it the
same deck gave 2.40 ohm at that corner.

7 Inductor margin against drawn wiring
======================================

With estimated wiring of 5 fF on the pair's common-source node, 3 fF on the
cascode node and 15 fF on node 1, the least Re(Z) of the tank on its real
bias fell from 1.25 to -0.48 ohm at tt with the 28 fF Cff (tank_re deck with
the estimates added to a scratch copy of the tank, gm codes 0 to 7, run on
2026-12-24 with signoff's .spiceinit).

Cause: the minimum lies in the dip below the inductor's self-resonance,
where the loop is still net lagging, and the common-source node's
capacitance adds lag as 1/gm at every code.

Fix: Cff was raised to a 4.0 um square (35 fF). With the same estimates the
least Re(Z) is 2.81, 3.38 and 4.52 ohm at tt, ss_1v7_m20 and ff_1v9_85, and
with twice the estimates it stays above 2.5 ohm for Cff of 4.2 um. The
minimum moves from the dip towards the series loss at 10 MHz, so it no
longer falls steeply with wiring. The price is Q at 200 MHz, because the net
lead raises Rs there. At tt typ_ac gave 27.85 dB of gain against 29.92 dB,
stage bandwidths of 27.6 and 25.0 MHz against 22.1 and 20.4 MHz, and
38.2 dB of rejection at 100 MHz against 40.7 dB.
The Q resistors were raised by 20% (R1 about 9.5 kohm, R2 about 7.7 kohm) to
win back part of that Q. typ_ac at tt then gave 29.08 dB, stage bandwidths
of 24.7 and 22.2 MHz and 39.5 dB of rejection at 100 MHz, and the trim at
ss_1v7_m20 (``signoff sim signoff/arita.toml trim --corner ss_1v7_m20``,
2026-12-24) gave 23.55 dB of gain and 30.2 MHz of bandwidth at gm 6, ca 6
and cb 6, against 22.57 dB before the resistors were raised.
