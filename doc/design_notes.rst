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
