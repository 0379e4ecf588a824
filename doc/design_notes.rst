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
