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

Section 18 later replaced this cause and fix. ngspice starts every
operating point from its own initial guess, not from the last solution, so
every point costs as much as the first and the loop order does not change
the time. The cheap points after a gm code change were not seen again. The
loop order was kept, and the operating points now go straight to source
stepping (section 18) on netlists with parallel fingers merged (section 30).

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
8 What sets the output compression
==================================

The stretch row on output compression asks for 100 mV peak at typical. The
p1db bench (``signoff sim signoff/arita.toml p1db --corner tt``, 2026-12-24)
gives 34.2 mV at the nominal codes, with tank 2 at 44.1 mV peak at that
point. The first cut's figure of 36.6 mV was high, because its sweep began
at 0.5 mV, where stage 2 has already lost 0.19 dB. The sweep now begins at
0.05 mV, and the bench also prints tank 2's swing at compression from the
node voltage alone.

The stage-by-stage bench (``signoff sim signoff/arita.toml blk_compression
--corner tt --schematic``, 2026-12-24) drives the whole amplifier at six
levels and takes each stage's fundamental, tank 2's M4 current and the
pair's current. Its figures are listed below.

+------------+--------+--------+--------+----------+------------+------------+
| Source     | t1     | t2     | out/t2 | t2/t1    | gm1 change | gm2 change |
| (mV peak)  | / src  | (mV)   | (dB)   | (dB)     | (%)        | (%)        |
|            | (dB)   |        |        |          |            |            |
+============+========+========+========+==========+============+============+
| 0.2        | 23.01  | 7.9    | -2.09  | 8.94     | 0          | 0          |
+------------+--------+--------+--------+----------+------------+------------+
| 1.0        | 23.12  | 36.7   | -2.09  | 8.17     | -0.9       | -1.0       |
+------------+--------+--------+--------+----------+------------+------------+
| 2.0        | 23.52  | 64.0   | -2.09  | 6.60     | -2.9       | -3.0       |
+------------+--------+--------+--------+----------+------------+------------+
| 3.0        | 24.36  | 86.8   | -2.09  | 4.87     | -5.4       | -5.4       |
+------------+--------+--------+--------+----------+------------+------------+

The buffer stays linear and stage 1 gains a little, so the loss is in stage 2.
Its cause is the detuning of tank 2's inductance with amplitude, not a limit
on current. The phase of t2 against t1 moves from -39.7 to -60.8 degrees
(after the stage's inversion), which with stage 2's Q of 9.4 places tank 2's
resonance at 191.4, 189.7, 186.1 and 181.9 MHz at the four levels. That
detuning alone costs 0.72, 2.23 and 3.95 dB at 200 MHz, against a measured
loss of 0.77, 2.35 and 4.07 dB. L follows C1/(gm1 gm2), and the pair's gm1
and M4's gm2 fall by about the same share, so each causes half the detuning.
M4 is not near cut-off. At 36.7 mV on t2 its current swings by 75 uA about
234 uA, and with wL near 470 ohm the swing reaches the whole bias current
only near 110 mV. Because tank 2 sits 0.707 of the half-bandwidth below 200 MHz, a
1% rise in L costs about 0.4 dB. Reaching 100 mV at the output (126 mV on
t2) therefore needs both gm1 and gm2 to stay about eight times flatter
against amplitude, since their loss grows as the square of the swing.

9 Compression attempt with more M4 current
==========================================

Cause: M4 carries the inductor current v/(wL), and its gm2 falls as its
current swings further from its bias.

Change: the pfet source Xp_s and its cascode were widened by half (a second
instance of 480 um beside the 960 um one, and 240 um beside the 480 um
cascode), so M4 runs at 360 uA. C1 went from 10.2 um to 12.2 um a side (0.21
to 0.31 pF) to bring L and the centre at the nominal codes back to 202.4 MHz.

Figure: 41.3 mV output compression, with 52.9 mV on t2.

Effect at tt and the nominal codes: 28.42 dB of gain, 27.78 MHz of
bandwidth, 12.94 nV/rtHz of noise, 3.79 mW of power, and a least inductor
Re(Z) over every code of 0.52 ohm, at gm code 6.

Runs: ``signoff sim signoff/arita.toml typ_ac p1db typ_tran ai_re --corner
tt`` on a copy of the tree with the change applied, 2026-12-24 (schematic).

10 Compression attempt with a larger inductance
===============================================

Cause: for a given tank swing, a larger L carries less current in M4, so
gm2 stays flatter.

Change: C1 went to 14.4 um a side (0.42 pF), which about doubles L. The tank
capacitance was halved to hold the centre: Xc_fix from 17 to 11 um a side,
bank units from 4.93 to 3.49 um a side with half the switch width, and the
stagger MIM from 14.7 to 11.9 um a side. R1 and R2 were doubled (24.3 to
48.6 um and 19.6 to 39.2 um) to hold each stage's Q.

Figure: 37.4 mV output compression, with 48.3 mV on t2. The stage-by-stage
bench shows M4's current swing halved for the same t2 and gm2's loss cut by
about two thirds, while gm1 falls exactly as before (0.280 mS at 52 mV
on t2 against 0.285 mS at small signal). The pair now sets the detuning.

Effect at tt and the nominal codes: 39.47 dB of gain, 25.51 MHz of
bandwidth, 8.00 nV/rtHz of noise, and a least Re(Z) of -0.31 ohm at gm code
6, which misses the specification's limit of a positive real part. Power is
unchanged, because no current changed, and typ_tran was not run.

Runs: ``signoff sim signoff/arita.toml typ_ac p1db ai_re --corner tt`` and
``signoff sim signoff/arita.toml blk_compression --corner tt --schematic`` on
a copy of the tree with the change applied, 2026-12-24 (schematic).

11 Compression attempt with a degenerated pair
==============================================

Cause: with M4 relieved, the pair's gm1 sets the detuning, and its linear
range at 2.5 uA/um is fixed by the device, not by its current.

Change: on top of the larger inductance of section 10, each side of the pair
got its own half of the tail (Xn_t1 and Xn_t2 under M1, Xn_t3 and Xn_t4 under
M2) and a 4 kohm res_high_po (w 0.35 um, l 4 um) joins the two sources. It
carries no DC, so it costs no headroom, and it cuts gm1 to 0.092 mS from
0.285 mS. C1 fell to 5.2 um a side to hold L, and Cff to 2.8 um a side (18
fF), because its lead grows as 1/gm1 and at 28 fF the stages widened to 60
MHz. In a second step M4's current was raised to 360 uA as in section 9,
with C1 at 6.7 um a side.

Figure: 62.8 mV output compression with 80.0 mV on t2 after the first step,
and 75.4 mV with 96.0 mV on t2 after the second. At 104 mV on t2 the first
step's gm1 falls by only about 1%, and gm2 (2.9%) sets the detuning again.

Effect at tt and the nominal codes after the second step: 38.50 dB of gain,
23.33 MHz of bandwidth, 22.0 nV/rtHz of noise, 3.79 mW of power, and a least
Re(Z) of -34.9 ohm at gm code 0. Both the noise and the real part miss the
specification's limits. The noise rises because the load's noise current on
node 1 reaches the port as 1/gm1 squared, and the real part fails because
the two source nodes now lag through the degeneration resistor, which Cff
cannot follow at every code. After the first step the noise was already
19.72 nV/rtHz.

Runs: ``signoff sim signoff/arita.toml typ_ac p1db --corner tt`` for both
steps, ``signoff sim signoff/arita.toml blk_compression --corner tt
--schematic`` for the first and ``signoff sim signoff/arita.toml ai_re
typ_tran --corner tt`` for the second, each on a copy of the tree with the
change applied, 2026-12-24 (schematic).

The attempts are compared below with the unchanged tree, all at tt and the
nominal codes. The unchanged tree's gain, bandwidth and noise are from
typ_ac and its power from typ_tran (both 2026-12-23), and its compression and
least Re(Z) from p1db and ai_re (2026-12-24).

+-----------------------+-------------+-----------+--------+-----------+---------------+-------------+-------+
| Circuit               | Compression | t2 at     | Gain   | Bandwidth | Noise         | Least Re(Z) | Power |
|                       | (mV peak)   | it (mV)   | (dB)   | (MHz)     | (nV/rtHz)     | (ohm)       | (mW)  |
+=======================+=============+===========+========+===========+===============+=============+=======+
| Unchanged             | 34.2        | 44.1      | 29.92  | 28.90     | 11.94         | 1.24        | 3.37  |
+-----------------------+-------------+-----------+--------+-----------+---------------+-------------+-------+
| More M4 current       | 41.3        | 52.9      | 28.42  | 27.78     | 12.94         | 0.52        | 3.79  |
+-----------------------+-------------+-----------+--------+-----------+---------------+-------------+-------+
| Larger L              | 37.4        | 48.3      | 39.47  | 25.51     | 8.00          | -0.31       | n/r   |
+-----------------------+-------------+-----------+--------+-----------+---------------+-------------+-------+
| Degenerated pair      | 62.8        | 80.0      | 40.02  | 25.19     | 19.72         | n/r         | n/r   |
+-----------------------+-------------+-----------+--------+-----------+---------------+-------------+-------+
| Degenerated pair, M4  | 75.4        | 96.0      | 38.50  | 23.33     | 22.0          | -34.9       | 3.79  |
| at 360 uA             |             |           |        |           |               |             |       |
+-----------------------+-------------+-----------+--------+-----------+---------------+-------------+-------+

Figures marked n/r were not run. typ_tran was not run for the larger L and the
first degenerated step because they change no current. No attempt reached 100
mV, so the cells are unchanged and the row stays missed. The best figure is
75.4 mV, from a circuit that misses the noise and Re(Z) limits. The best that
keeps the binding figures measured here at tt is 41.3 mV from section 9. A
route not tried is to keep the wide linear range only in tank 2, whose noise
is divided by stage 1's gain, which would need a second tank cell.

12 Mismatch spread of the untrimmed centre
==========================================

The first cut's untrimmed centre spread from 179.45 to 216.84 MHz (-10.3% to
+8.4%) over the 8 fixed-seed samples of ``signoff sim signoff/arita.toml
typ_ac --corner tt --samples 8`` (2026-12-24), so mismatch alone used a third
of the trim range. The trim bench's samples carry the same seeds, and its
``fc_untrimmed_mhz`` agreed with typ_ac's ``fc_mhz`` within 0.2 MHz in every
sample.

Cause: the spread was traced in two steps with direct ngspice runs of the
typ_ac circuit at tt. Note that signoff runs ngspice in its ``hsa``
compatibility mode, and a direct run draws the same mismatch only with ``set
ngbehavior=hsa`` in its .spiceinit.

First, mismatch was switched on in one instance at a time. The kit's models
read ``mismatch_factor`` from the enclosing scope, so a subcircuit parameter
of that name set to 0 on every other instance leaves their devices nominal
while each device keeps its own draw. The shares of the 8 samples added up
to the full sample within 0.7 percentage points. Their RMS over the samples
is given below.

.. list-table::
   :header-rows: 1

   * - Instance
     - Tank 1 centre (%)
     - Tank 2 centre (%)
     - Pair centre (%)
   * - arita_bias
     - 5.7
     - 6.0
     - 5.8
   * - arita_gm_in
     - 4.2
     - 0
     - 2.3
   * - arita_tank_bias of tank 1
     - 1.7
     - 0
     - 1.1
   * - arita_tank_bias of tank 2
     - 0
     - 1.8
     - 0.7
   * - arita_gm_mid
     - 0
     - 1.1
     - 0.5
   * - arita_tank, each
     - 0.4
     - 0.3
     - 0.3

Second, a 2 mV source was put in series with the gate of one device group at
a time, with mismatch off, and each shift was scaled to the group's own
threshold sigma. That sigma is the kit's 3.356 mV um (nfet, times its
geometry factors) or 5.856 mV um (pfet) over the square root of the gate
area, divided by the square root of the number of units that share the gate.
The largest contributors to the pair's centre before and after the fix are
listed below (one sigma, in percent of the centre).

.. list-table::
   :header-rows: 1

   * - Group
     - Before
     - Before (%)
     - After
     - After (%)
   * - Beta multiplier nfet Xcore1
     - W=2 L=2
     - 2.91
     - W=12 L=12
     - 0.42
   * - Beta multiplier pfets Xcorep1, Xcorep2
     - W=40 L=2
     - 2.01, 2.17
     - W=240 L=12
     - 0.33, 0.35
   * - Beta multiplier nfets Xcore2
     - 4 x W=2 L=2
     - 0.99
     - 4 x W=12 L=12
     - 0.14
   * - gm_in pfet mirror input Xn5 (tank 1 alone 2.67)
     - 1 unit
     - 1.50
     - 9 units
     - 0.52
   * - gm_in pfet source reference Xp3 (tank 1 alone 2.14)
     - 1 unit
     - 1.25
     - 9 units
     - 0.42
   * - gm_mid pfet mirror input Xn5 (tank 2 alone 1.11)
     - 1 unit
     - 0.46
     - 4 units
     - 0.29
   * - Each DAC and pref mirror (ten groups)
     - W=2 L=2, W=20 L=2
     - 0.5 to 0.9
     - W=4 L=4, W=40 L=4
     - 0.3 to 0.4
   * - Tail diode Xn_td (each tank alone 1.33)
     - W=8 at 10 uA
     - 0.88, 0.45
     - unchanged
     - 0.92, 0.39
   * - pfet source diode Xp_sd (each tank alone 0.75)
     - W=40 at 10 uA
     - 0.35, 0.39
     - unchanged
     - 0.33, 0.46

The root sum of all 163 device groups fell from 6.2% to 2.4% for tank 1, from 5.3%
to 2.2% for tank 2 and from 5.4% to 1.9% for the pair. Of the pair's 1.9%,
1.3% is common to both tanks, and the two tanks' own parts differ by 2.7%
(one sigma). Most of the first cut's spread was common to both tanks and
came from the beta multiplier, where an offset between the core devices
moves Iref by 2/(I R), about 1.6% per mV at 120 mV across the resistor, and
the pfet mirror sits in weak inversion at 3% per mV. The rest came from
single-unit references. In a transconductor the imbalance between its nfet
and its pfet source flows into the tank's cascode, and the single units of
Xn5 and Xp3 together set 9% (one sigma) of the 240 uA there. Xn1 is common
to both paths and cancels.

Fix:

- The beta multiplier's devices are 36 times larger in area at the same W/L
  (nfets 12 by 12 um, pfet mirrors 240 by 12 um), with Xprefn1, Xpcasn and
  Xkickn sized as Xcore1. Xrcore is twice as wide and long, and its length
  was set to 99.8 um to bring the tt centre back to 200.9 MHz.
- Every pfet mirror on pref and pcode is 40 by 4 um, the ncode mirrors are
  20 by 4 um, and the DAC units are 4 by 4 um (nfet) and 10 by 4 um (pfet),
  which halves each mirror's offset in the chain that sets both tanks'
  current.
- The transconductors' pfet mirror paths carry 9 units in arita_gm_in (90
  uA) and 4 units in arita_gm_mid (40 uA).

Each tank's tail diode and pfet source diode were also tried at 4 units fed
with 40 uA and 2 units fed with 20 uA, which halves their share. The tank
block testbench (``signoff sim signoff/arita.toml blk_tank --corner tt``)
then gave a least inductor Re(Z) of -6.0 to -1.9 ohm at every gm code,
against +1.2 to +2.3 ohm with one unit each, and the pfet diode alone took
it to +0.5 ohm at gm code 3. The impedance of the tail and pfet gate nodes
is part of the gyrator's loop, so both diodes stay as drawn in the first
cut, and any later change to arita_tank_bias must be checked with ai_re.

Result: the same typ_ac run gave 194.50 to 206.45 MHz (-2.8% to +3.2%)
over the 8 samples, with 200.85 MHz at the nominal codes. Note that the
added devices change the order of the draws, so the samples are not the
same device draws as before, and the sensitivity table is the like-for-like
comparison. ``signoff sim signoff/arita.toml trim --corner tt --samples 8``
(2026-12-24) re-centred every sample, with the codes below.

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed (%)
     - gm
     - ca
     - cb
     - Trimmed (MHz)
   * - 1
     - +3.23
     - 4
     - 9
     - 9
     - 200.03
   * - 2
     - -0.76
     - 4
     - 7
     - 6
     - 199.67
   * - 3
     - -0.76
     - 4
     - 7
     - 6
     - 199.54
   * - 4
     - +1.62
     - 4
     - 7
     - 9
     - 200.50
   * - 5
     - +2.85
     - 4
     - 8
     - 9
     - 200.41
   * - 6
     - +3.03
     - 4
     - 10
     - 8
     - 199.24
   * - 7
     - -0.87
     - 4
     - 6
     - 7
     - 199.53
   * - 8
     - -2.80
     - 4
     - 5
     - 4
     - 200.64

No bank code reached 0 or 15. The nominal codes at the three corners gave
the figures below (typ_ac, 2026-12-24, first cut / this design). Noise at
ss_1v7_m20 and ff_1v9_85 is taken at 200 MHz with the untrimmed band far
from it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v7_m20
     - ff_1v9_85
   * - Midband gain (dB)
     - 29.92 / 29.64
     - 28.49 / 27.86
     - 30.34 / 30.29
   * - Centre (MHz)
     - 202.41 / 200.85
     - 150.60 / 146.38
     - 280.13 / 283.23
   * - Bandwidth (MHz)
     - 28.90 / 29.53
     - 21.94 / 22.41
     - 38.23 / 39.33
   * - Input noise at 200 MHz (nV/rtHz)
     - 11.94 / 11.94
     - 12.31 / 12.98
     - 35.97 / 37.20
   * - Reverse margin (dB)
     - 70.75 / 69.29
     - 67.82 / 68.66
     - 70.48 / 69.13

The untrimmed corners moved outwards by about 2% (ss_1v7_m20 from -24.7% to
-26.8%, ff_1v9_85 from +40.1% to +41.6%), because the longer core devices
change how the constant-gm current follows the corners. The trim run at tt
gave 200.83 MHz, 29.51 MHz and 29.64 dB at gm 4, ca 7 and cb 7. ai_re at tt
gave a least inductor Re(Z) of 1.26 ohm (1.25 ohm in the first cut's CI
run), and the tank block testbench is unchanged. typ_tran at tt gave
3.53 mW (3.37 mW before).
The startup bench settled in 1.7 and 3.8 us after the 10 us ramp at tt and
ss_1v7_m20 (0.0 and 0.9 us before), because the core's larger gates take
longer to charge.

13 gm trim step
===============

In the first cut one gm code moved the inductor by 1.36 times in L (tank
block testbench, gm codes 0 to 3), about 16.5% in f0. The shared gm code
can leave a common residual of half a step, and each bank of about +-11%
must hold that residual plus its own tank's difference from the pair, so
the tanks could differ by only about 6%. The code widths are the
specification's, so the DAC's stage ratios were changed instead. Each
stage still switches between two unit counts, as listed below.

.. list-table::
   :header-rows: 1

   * - Stage
     - First cut
     - Now
   * - gm0 (r)
     - 9/9 or 11/9 (1.222)
     - 12/12 or 14/12 (1.167)
   * - gm1 (r^2)
     - 4/4 or 6/4 (1.5)
     - 11/11 or 15/11 (1.364)
   * - gm2 (r^4)
     - 4/9 or 9/9 (2.25)
     - 7/13 or 13/13 (1.857)
   * - Range, times the code-4 current
     - 0.44 to 1.83
     - 0.54 to 1.59

Every step is now 1.165 to 1.169 in current. gm code 4 stays nominal and
still gives 10 uA on each coded leg, so the tt operating point and
arita/search.py are unchanged. f0 grows more slowly with current at high
current (about I^0.8 at the low codes, I^0.64 at the high ones, from the gm
sweeps below), so the steps in f0 fall from about 13% at code 0 to 10% at
code 7. The tank block testbench (``blk_tank``, tt, 2026-12-24) gave the
inductance below at bank code 7, and a least Re(Z) of 1.17 to 1.85 ohm over
the gm codes. ai_re gave a least Re(Z) of 1.26, 2.61 and 0.39 ohm at tt,
ss_1v7_m20 and ff_1v9_85. The design before both changes gave 0.37 ohm at
ff_1v9_85 in the same run, least at gm code 5 and bank code 0 with the tank
alone on its bias, so that thin margin is not new. The stability bench gave
a ringing decay of 55.4 dB at tt and 34.4 dB at ss_1v7_m20 over every gm
code (45.8 and 32.1 dB in the first cut's CI run).

.. list-table::
   :header-rows: 1

   * - gm code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - L (nH)
     - 956
     - 754
     - 596
     - 476
     - 382
     - 310
     - 253
     - 210

The trim search's first phase measures the centre at every gm code with
the banks at 7. The runs of ``signoff sim signoff/arita.toml trim`` at each
corner (2026-12-24) gave the centres below (MHz).

.. list-table::
   :header-rows: 1

   * - gm code
     - tt
     - ss_1v7_m20
     - ff_1v9_85
   * - 0
     - 126.50
     - 89.95
     - 187.88
   * - 1
     - 142.78
     - 102.19
     - 209.37
   * - 2
     - 160.64
     - 115.70
     - 232.35
   * - 3
     - 180.19
     - 130.52
     - 257.09
   * - 4
     - 200.92
     - 146.48
     - 283.29
   * - 5
     - 223.22
     - 164.07
     - 310.62
   * - 6
     - 247.57
     - 182.58
     - 338.71
   * - 7
     - 272.77
     - 202.36
     - 366.66

The same runs found the codes and figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v7_m20
     - ff_1v9_85
   * - Untrimmed centre (%)
     - +0.46
     - -26.76
     - +41.64
   * - Codes gm, ca, cb
     - 4, 7, 7
     - 7, 7, 8
     - 1, 10, 11
   * - Centre (MHz)
     - 200.87
     - 200.56
     - 199.84
   * - Bandwidth (MHz)
     - 29.52
     - 35.34
     - 28.53
   * - Midband gain (dB)
     - 29.63
     - 22.08
     - 32.75
   * - Input noise (nV/rtHz)
     - 11.94
     - 14.93
     - 10.53

At ss_1v7_m20 the search ends at gm code 7 and the bandwidth is 0.7 MHz
inside the specification's 36 MHz, because the highest current gives the
lowest L and so the lowest tank Q. With 8 mismatch samples at tt (``--samples
8``) every sample was re-centred to 199.23 to 200.70 MHz at gm code 4, with
ca codes 3 to 8 and cb codes 5 to 10. The untrimmed centres spread from
-4.49% to +1.41%. The DAC's added units change the order of the draws, so
these samples differ from those of section 12.

The span was checked against the bank range as follows. The tank-to-tank
difference is 2.7% (one sigma, from the sensitivities of section 12), so
each bank must hold half of 3 sigma, 4.1%, and the common mismatch adds
3 x 1.3% = 3.8% to the pair's centre.

- Between codes, half the largest step (6.5%) plus 4.1% is 10.6%, inside
  the bank's 11%. With the first cut's steps the sum was 12.4%.
- Fast end: the ff_1v9_m20 crossing (res and cap low) was expected near
  +48% when ff_1v9_85 was near +40%, so near +49.7% now, and +55.4% with
  common mismatch. gm code 0 divides by 1.51 (ff_1v9_85), which leaves
  +3.1% for the banks. With 4.1% of tank difference that is 7.2%, and 3.8%
  of the bank is left over.
- Slow end: the ss_1v7_85 crossing (res and cap high) was expected near
  -30% when ss_1v7_m20 was near -25%, so near -31.6% now, and -34.2% with
  common mismatch. gm code 7 multiplies by 1.38 (ss_1v7_m20), which leaves
  -9.2% for the banks. With 4.1% of tank difference that is 13.3%, 2.3%
  more than the bank holds.

The slow end therefore fits only without the full 3 sigma of mismatch, and
a larger step would push the sum between codes past the bank. Raising every
code's current by about 4% (3% in f0, through Xrcore) would leave about
0.7% of bank at both ends, but it would put the tt untrimmed centre near
+3.4%, and the samples of section 12 would then reach +6.6%. The nominal was
left at the tt centre, so the slow end is 2.3% short with full margins.
Closing it without that trade needs banks of about +-13.5% in the drawn
tank (a smaller fixed MIM and larger bank units). The crossing figures are
estimates until the crossing runs are made on this design.

14 Floating dummy in the drawn bank
===================================

The first trim runs on the extracted tank stopped at every corner with a
singular-matrix warning at one extracted net of tank 2 (``signoff sim
signoff/arita.toml trim``, 2026-12-24).

Cause: the bank's inner dummy unit had its plates shorted to each other but
to no other net, so the extracted netlist held a net tied only through
capacitors.

Fix: the inner dummy's shorted plates are strapped on m4 to the tank bar, as
a used unit's top plate is. LVS still drops it as a shorted dummy, and the
trim runs completed.

15 Centre shift of the extracted tank
=====================================

With the tank drawn and extracted in both instances, the untrimmed centre
at tt fell from +0.5% on the schematic to -7.2%, and ss_1v7_m20 moved to
-32.3% at the top gm code with the banks two and three codes from their end
stops (``signoff sim signoff/arita.toml trim``, 2026-12-24, fixed MIM
17 um).

Cause: extraction adds about 130 fF on the tank net, mostly the tank spine
and the bank's bottom-plate straps to vss and to the pfet source's drain,
where the schematic carried 15 fF of estimated wire load on each tank net.

Fix: the fixed MIM was cut from a 17 um to a 13.3 um square in the
schematic and the layout script together. typ_ac at tt then gave 199.59 MHz
at the nominal codes, and the trim at ss_1v7_m20 gave -27.18% untrimmed,
gm 7, ca 7 and cb 6 (7 and 6 codes from their end stops), and 201.86 MHz,
30.97 MHz and 22.35 dB after trim (``signoff sim signoff/arita.toml trim
--corner ss_1v7_m20 --samples 0``, 2026-12-24).

16 Model of the tanks and amplifier
===================================

The model (arita/model.py) is built at each corner from block runs on the
same netlists as the amplifier (arita/modelbench.py, the model bench). One
arita_bias feeds every block through its own legs, as in the amplifier, but
the amplifier is cut open at t1 and t2. Stage 1 is driven from the 200 ohm
source, stage 2 and the buffer at their own inputs, and a 0 V source
between each transconductor and its tank measures the current that the
driver delivers. The tanks therefore sit at the operating point that their
real bias and their driver's DC current give them (review N3). A second
sweep with the sources quiet and a current probe on each tank node gives
the driver's output admittance (about 108 fF for gm_in and 21 fF for gm_mid
at tt), which is added to the tank before it is fitted.

Each tank is fitted with its driver attached to L in series with Rs, in
parallel with Rp and Cp, at every gm code, over +-25% about that code's own
resonance. The bank bits are fitted as G + jwC steps against bank code 0.
The transconductors and the buffer are one-pole transfers, the next stage's
input a conductance beside a capacitance, and each Q resistor a series
R and MIM return beside a shunt capacitance (the stagger MIM on t2). The
stage gain is the transconductor's gm over the admittance of its node
(tank, Q resistor and next input), and the response is the product of both
stages and the buffer. The model trims itself with the trim bench's own
three steps (arita/search.py) and the whole amplifier is then simulated on
transistors at the model's codes.

The fits and the model's agreement with the transistors are given below
(``signoff sim signoff/arita.toml model --corner C``, 2026-12-24, extracted
tank in both instances). L, Rs, Rp and Cp are tank 1's at gm code 4 and
bank code 7. Centre and bandwidth are in MHz, gain in dB and noise in
nV/rtHz, model first and transistors second.

+-------------+-----------------------------+--------------+---------------+---------------+---------------+------------+
| Corner      | L, Rs, Rp, Cp (tank 1)      | Codes        | Centre        | Gain          | Noise         | Gain error |
+=============+=============================+==============+===============+===============+===============+============+
| tt          | 419.5 nH, -3.78 ohm,        | gm 4, 7, 6   | 200.44 200.58 | 28.73 28.61   | 11.74 11.53   | 0.12 dB    |
|             | 8.78 kohm, 1329 fF          |              |               |               |               |            |
+-------------+-----------------------------+--------------+---------------+---------------+---------------+------------+
| ss_1v7_m20  | 717.1 nH, -3.70 ohm,        | gm 7, 7, 6   | 201.70 201.86 | 22.43 22.35   | 14.90 14.44   | 0.08 dB    |
|             | 9.12 kohm, 1451 fF          |              |               |               |               |            |
+-------------+-----------------------------+--------------+---------------+---------------+---------------+------------+
| ff_1v9_85   | 233.7 nH, -2.09 ohm,        | gm 1, 9, 9   | 200.44 200.35 | 31.89 31.91   | 10.48 10.13   | 0.02 dB    |
|             | 6.31 kohm, 1226 fF          |              |               |               |               |            |
+-------------+-----------------------------+--------------+---------------+---------------+---------------+------------+

The model picks the same codes as the transistor trim at all three
corners. The fitted Rs is negative near 200 MHz, because Cff's lead
overcompensates the loop there. The inductor's own real part, which ai_re
measures against the unbiased twin, stays positive. With each tank's Q
resistor attached, the fitted Rp agrees with the model's parts within
0.25% of the admittance near resonance (load_fit_err_pct), so no load
current reaches a reference gate (review R3).

The noise is taken from one .noise run per node at the model's codes. The
device contributions are grouped by block, turned into a current at the
tank node with the block's own admittance, and referred to the input
through gm_in or through the stage gains. At tt, tank 1 gives 9.9 of the
11.7 nV/rtHz, tank 2 4.2 and gm_in 3.8. The Q resistors' 4kT Re(Y) is
added from their fitted admittance.

The error budget splits the centre error at the nominal codes as follows.
Gm spread is the corner's tank current against tt (352.6 uA since the
wider DAC of section 19, 331.8 uA before) through the
sensitivity d ln f0 / d ln I from gm codes 3 to 5 (0.61 to 0.74).
Capacitor spread is the shift when the corner's capacitor parameters are
replaced by the kit's nominal ones. Parasitics are the extracted tank
against its schematic (-7.4% to -8.2%), and the fixed MIM, sized for the
drawn tank at tt, takes back the tt part of that (+7.78% on the design of
section 19, from the model bench at tt on 2026-12-24). Mismatch is three
sigma of the centre from 10 block samples with fixed seeds. The model error
is the transistors against the model. What is left is the devices' own
change at fixed current, together with the nominal offset at tt. After
trim, the code step, the model error and the worst mismatch sample of 200,
drawn from the block samples' covariance and each trimmed on the model, are
left. At tt the worst of the 200 trimmed samples is 0.96% from 200 MHz
(mc_worst_err_pct).

The planted model fault wires the stage loads crossed at the top level, so
tank 1 gets R2 and the stagger MIM. The block runs use arita_loads on its
own and cannot see it. With the two loads exchanged the model gives 23.7 dB
against 28.7 dB at tt, and the patched copy measured gain_err_db = 5.00 at
tt (``signoff sim signoff/arita.toml model --corner tt`` on a copy with
tests/faults/loads_swapped.patch applied, 2026-12-24). The slip closes no
loop, so no loop phase enters the estimate. The bank slip named in the
plan moves tank 2 by one bank code at tt and ss_1v7_m20 and by none at
ff_1v9_85, which the model puts at 0.73 dB at tt, so it was not used.

The first fit stopped with "admittance does not look like a parallel LC
tank" (``signoff sim signoff/arita.toml model``, 2026-12-24). Cause: the
linear start solved for Cp and 1/L with one column near 1e18 and the other
near 1, and the solve lost Cp. Fix: both columns are scaled to one at the
fit's mean frequency.

17 Temperature term of the bias reference
=========================================

With the codes held after a trim at 27 C, the centre at tt rose 0.119 %/K
between -20 C and 27 C and 0.086 %/K between 27 C and 85 C, so the trimmed
centre left 200 MHz +-2% after about 19 K (``make retrim``, tt, 2026-12-24
04:01 UTC, schematic with the extracted tank).

Cause: the beta multiplier holds the gm of its own core device near
0.79/R, but its current rises about 0.4 %/K, because Iref goes as
1/(mu R^2) and mobility falls with temperature. The core device sits in
strong inversion (gm/Id 6.7 at 27 C) and the rising current is spent on
overdrive. The tank devices sit nearer weak inversion (pair gm/Id 14.1,
M4 15.1), where gm follows the current more closely, so their gm at a
fixed code rises while the core's gm falls with R. The table below is from
``signoff sim signoff/arita.toml blk_temp --corner tt --schematic --samples
0`` (2026-12-24, schematic, codes gm 4, ca 7, cb 6), before and after the
fix. Tank figures are tank 1's.

+------------------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| Figure                       | Before    |           |           | After     |           |           |
|                              | -20 C     | 27 C      | 85 C      | -20 C     | 27 C      | 85 C      |
+==============================+===========+===========+===========+===========+===========+===========+
| Core resistance (kohm)       | 11.39     | 11.63     | 12.02     | 11.03     | 11.63     | 12.43     |
+------------------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| Iref, v(rtop)/11.4k (uA)     | 8.34      | 10.32     | 12.84     | 8.58      | 10.32     | 12.36     |
+------------------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| Core gm (uS), gm/Id          | 70.2, 8.4 | 67.7, 6.7 | 64.6, 5.3 | 72.3, 8.2 | 67.7, 6.7 | 62.6, 5.5 |
+------------------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| Pair gm (uS), gm/Id          | 272, 16.8 | 294, 14.1 | 310, 11.7 | 286, 16.4 | 294, 14.1 | 293, 12.1 |
+------------------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| M4 gm (mS), gm/Id            | 3.33, 17.6| 3.51, 15.1| 3.72, 13.2| 3.50, 17.4| 3.51, 15.1| 3.52, 13.4|
+------------------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| gm1 gm2 against 27 C (%)     | -12.1     | 0         | +12.0     | -2.8      | 0         | +0.2      |
+------------------------------+-----------+-----------+-----------+-----------+-----------+-----------+

Fix: most of the core resistor is n-diffusion, so the resistance rises
faster with temperature and takes the current down as the die warms.
Xrcore (res_high_po, w 2.82 um) was cut from 99.8 um to 29.8 um, and
Xrcnd (res_generic_nd, w 2 um, l 135.4 um, tc1 1.42e-3) was put in series
below it. The sum is 11.63 kohm at 27 C as before, so every read-back of
v(rtop)/11.4k is unchanged, and it rises about 0.115 %/K. The kit's
diffusion sheet moves +-10% at the res corners against poly's +-15%, so the
sum moves about +-13% (13.19 and 10.16 kohm at 27 C against 13.29 and 9.88
before). The generic diffusion resistor carries no mismatch term in these
models, so the mismatch runs below hold only the poly part's spread. The
diffusion body sits on the substrate with its junctions reverse biased, and
with no current both resistors and their junctions are at 0 V, which is the
state that the start-up leg already leaves, so no second state is added.

The locked corners still hold. The trim figures after the change are given
below, with the release run's figures before it in parentheses. They are
from ``signoff sim signoff/arita.toml trim --corner tt`` (with its 8
mismatch samples) and ``--corner ss_1v7_m20`` and ``--corner ff_1v9_85``
with ``--samples 0``, and start-up from ``signoff sim signoff/arita.toml
startup --corner CORNER --samples 0``, all on 2026-12-24, schematic with the
extracted tank. Centre and bandwidth are in MHz, gain and clock gain in dB,
noise in nV/rtHz and start-up in us. Every row was reported as met.

+------------+-----------------+----------+-----------------+---------------+---------------+---------------+---------------+-------------+
| Corner     | Untrimmed (%)   | Codes    | Centre          | Bandwidth     | Gain          | Noise         | Clock gain    | Start-up    |
+============+=================+==========+=================+===============+===============+===============+===============+=============+
| tt         | -0.22 (-0.25)   | 4, 7, 6  | 200.64 (200.58) | 29.62 (29.59) | 28.61 (28.61) | 11.54 (11.53) | 27.15 (27.15) | 1.96 (1.96) |
|            |                 | (same)   |                 |               |               |               |               |             |
+------------+-----------------+----------+-----------------+---------------+---------------+---------------+---------------+-------------+
| ss_1v7_m20 | -18.99 (-27.18) | 6, 7, 7  | 201.21 (201.86) | 32.84 (30.97) | 24.19 (22.35) | 12.92 (14.44) | 23.55 (22.02) | 3.75 (4.10) |
|            |                 | (7, 7, 6)|                 |               |               |               |               |             |
+------------+-----------------+----------+-----------------+---------------+---------------+---------------+---------------+-------------+
| ff_1v9_85  | +22.17 (+39.83) | 2, 7, 6  | 199.25 (200.35) | 30.16 (29.74) | 30.54 (31.91) | 10.69 (10.13) | 28.90 (29.85) | 1.32 (1.29) |
|            |                 | (1, 9, 9)|                 |               |               |               |               |             |
+------------+-----------------+----------+-----------------+---------------+---------------+---------------+---------------+-------------+

Over the 8 mismatch samples at tt the trimmed centre spread from 197.86 to
200.97 MHz (198.47 to 200.95 before) and the untrimmed error from -3.20% to
+1.20% (-3.51% to +0.67%), with gm 4 in every sample. Because the current
now falls as the die warms, the hot corners need less gm trim and the cold
ones more current, so the untrimmed error at both locked corners shrank and
ss_1v7_m20 left the top gm code.

The saturation margins at the crossings' own trims are given below in mV,
with the codes that the trim search found at 85 C and -20 C in the retrim
run (``signoff sim runs/crossings.toml margins --corner CROSSING
--schematic --samples 0 --at gm_code=.. --at ca_code=.. --at cb_code=..``,
2026-12-24, schematic). The figures before are from the crossings table
(``make crossings``, 2026-12-24 03:41 to 04:30 UTC, schematic).
Every margin is still positive, and the cold crossing's tank source, the
least, rose from 44 to 62 mV.

+--------------------+-----------------------+---------------+-------------+--------------+---------------+
| Crossing           | Codes (gm, ca, cb)    | Tank source   | Tank tail   | gm_in source | gm_mid source |
+====================+=======================+===============+=============+==============+===============+
| ss_1v7_85_rc_low   | 1, 6, 7 (0, 5, 6)     | 154 (193)     | 175 (206)   | 120 (126)    | 211 (215)     |
+--------------------+-----------------------+---------------+-------------+--------------+---------------+
| ff_1v9_m20_rc_high | 6, 7, 4 (7, 9, 7)     | 62 (44)       | 112 (105)   | 98 (86)      | 256 (242)     |
+--------------------+-----------------------+---------------+-------------+--------------+---------------+

The goal of a held-code excursion of at most 1.2% from a trim at -20 C,
27 C or 85 C is met at tt (0.73%) and missed at both crossings
(``make retrim``, 2026-12-24 15:24 to 15:49 UTC, schematic with the
extracted tank). The drift left at a crossing changes sign from
one crossing to the other, so no single temperature coefficient of the
core resistor can null it. At the hot crossing (ss, 1.7 V, res and cap low)
the trim picks gm 1, about 0.6 of the code-4 current, and the tank devices
sit deeper in weak inversion, where their gm follows the current more
closely than at tt, so the drift is under-corrected. At the cold crossing
(ff, 1.9 V, res and cap high) the trim picks gm 6 or 7 and the devices sit
in stronger inversion, so the same term over-corrects it.

The same runs on the design before the change (``python3 -m arita.retrim
--jobs 2`` on commit 0f91cf2 with this retrim tool, 2026-12-24 15:51 to
16:04 UTC, schematic with the extracted tank) are set beside the kept
design's below, as the largest excursion in % of each trim. Before the
change the cold crossing sat at gm 7, its end stop, at every trim
temperature.

+----------------+-------------------+-------------------+-------------------+
| Setup          | Trim at -20 C     | Trim at 27 C      | Trim at 85 C      |
|                | before, after     | before, after     | before, after     |
+================+===================+===================+===================+
| tt             | 9.91, 0.73        | 5.61, 0.72        | 10.15, 0.45       |
+----------------+-------------------+-------------------+-------------------+
| ss_1v7_rc_low  | 14.13, 4.95       | 8.55, 3.67        | 14.87, 4.76       |
+----------------+-------------------+-------------------+-------------------+
| ff_1v9_rc_high | 1.55, 6.98        | 1.44, 4.35        | 1.54, 8.69        |
+----------------+-------------------+-------------------+-------------------+

The largest excursion fell from 14.87% to 8.69%, and the soonest exit from
200 MHz +-2% moved from 9 K to 15 K, both at the hot crossing. The cold
crossing, which held within 1.6% before, is now the worst.

The three attempts are listed below as the largest excursion in % at tt
and at each crossing. Attempts 1 and 2 are from a design sweep on the
schematic (the tank not extracted) that was not kept in the repository: an
AC run of the whole amplifier at -20, 0, 27, 55 and 85 C at ca 7 and cb 6,
with the gm code nearest 200 MHz at each trim temperature and no bank
search (2026-12-24). The same sweep gave 11.40, 15.45 and 3.27 before any
change, and 1.36, 5.56 and 7.14 with 70% n-diffusion, against 0.73, 4.95
and 8.69 from ``make retrim`` for attempt 3.

+---------+-------------------------------------------------------------+------+------+-------+
| Attempt | Change                                                      | tt   | Hot  | Cold  |
+=========+=============================================================+======+======+=======+
| 1       | 85% of the core resistor in res_generic_nd                  | 1.81 | 3.11 | 9.49  |
+---------+-------------------------------------------------------------+------+------+-------+
| 2       | core devices and their mirrors four times wider (w 48 um),  | 2.79 | 3.52 | 32.46 |
|         | resistor all res_high_po and shortened to l 50 um, to bring |      |      |       |
|         | the core nearer the tank's inversion level                  |      |      |       |
+---------+-------------------------------------------------------------+------+------+-------+
| 3       | 69% in res_generic_nd (kept), ``make retrim``               | 0.73 | 4.95 | 8.69  |
+---------+-------------------------------------------------------------+------+------+-------+

In the same sweep the hot crossing fell from 15.45% to 1.59% as the
n-diffusion share rose from 0 to 100%, while the cold crossing was least
near 30% (2.02%) and rose to 9.49% at 85%. The share was set near the point
where the two crossings are equal and tt is within the goal. Attempt 2
improved tt and the hot crossing, but the cold crossing moved by 32%, which
was not analysed further. The best figure is attempt 3, 8.69% at the cold
crossing trimmed at 85 C. Holding the goal at the crossings needs a term
that follows the gm code or the process corner, for example a core device
at the tank devices' inversion level with its mirrors resized, and a
re-trim after 15 K remains needed at the crossings until then.

After the trim span was widened (sections 19 to 21), ``make retrim`` was
run again on the final netlists (2026-12-24, extracted tank in both
instances): 0.63% at tt, 4.63% at the hot crossing and 8.10% at the cold
crossing, which leaves 200 MHz +-2% after 11 K. That is the figure that
``signoff/pending`` and the datasheet carry.

18 Operating points of the code sweeps
======================================

ai_re at ss_1v7_m20 was the longest run of ``.ci/run``, 20 to 25 minutes.
Nearly all of it is the 129 operating points: one took 6.2 s at tt, of which
4.1 s was device loading, 1.0 s factoring and 0.7 s solving, while the ac
sweep of 116 points after it took 0.34 s (``rusage everything`` in a copy of
the tt run deck, run by ngspice with the run's .spiceinit, 2026-12-24).

Cause: ngspice starts the operating point of every ``op`` and ``ac`` from its
own initial guess for each MOSFET, not from the last solution, so a point
after a code change costs as many iterations as the first. From that guess
Newton fails on every block of the bench. arita_bias alone, with its legs
terminated, did not converge in 1000 iterations. With a .nodeset on every
node at the solution Newton converged in 5 iterations, and taking the
nodesets off one at a time showed that it needs those on the nodes between
each mirror and its cascode (dac0_i, dac1_i, dac2_i, icb1_m, icb2_m,
ncode_m, nref_m) and on pcore, pcas and pcode. The tanks' own inner nodes
need them too. Dynamic gmin stepping then took 1600 to 2100 iterations a
point. It failed at 64 of the 129 points at tt and at all of them at
ss_1v7_m20, where true gmin stepping then converged. The suspected nets were ruled out as follows:

* The unbiased twin's inner nodes do float on leakage (n1 0.69 V and tail
  0.67 V at tt), but the deck without the twin took 1596 iterations against
  1616 with it, and the twin needed no nodeset of its own.
* Set-up A with the schematic tank took 1172 iterations against 1070 with
  the extracted one. Every inner net of the extraction reaches a drain or
  source, and the shorted dummy MIMs have both plates on one net (vss or
  tank), so they load nothing.
  It makes each iteration dearer (0.81 s against 0.31 s for set-up A alone)
  because it carries every finger as its own device.
* A fixed nodeset cannot stand in for the last solution: with the tt
  solution at codes 0 set on every node but the bank nodes, the points at
  gm 3 with bank 5 and at gm 7 with bank 15 took 2041 and 1856 iterations,
  and dynamic gmin stepping failed at both.

Fix: ai_re, tank_re and the model bench's block decks go straight to source
stepping (``optran 0 0 1 0 0 0``), which took 480 to 1010 iterations a point
at tt and ss_1v7_m20. ai_re and tank_re also use KLU, which cut four
operating points at tt from 12.3 s to 7.2 s. The model bench keeps Sparse
because KLU breaks .noise. The transient fallback is off, so an operating
point that fails stops the run, and ai_re and tank_re withhold their
figures when an analysis leaves no plot. Reltol, abstol and gmin are
unchanged. At tt every figure of ai_re stayed the same to the printed
digit, and at ss_1v7_m20 they moved by 0.00012 ohm, well inside the
convergence tolerance.

The times and figures before and after are given below (``signoff sim
signoff/arita.toml ai_re --corner C -j 1 --out build/...``, 2026-12-24,
extracted tank). Other simulations shared the machine, so the times are a
guide only.

+-------------+----------------+-------------+--------------+---------------+------------+
| Corner      | Run            | Wall time   | re_min_ohm   | A, B1, B2     | Worst code |
|             |                | (min)       |              | (ohm)         | (gm, bank) |
+=============+================+=============+==============+===============+============+
| tt          | gmin stepping  | 19.2        | 3.29967      | 3.29967,      | 6, 0       |
|             |                |             |              | 3.35923,      |            |
|             |                |             |              | 3.32621       |            |
+-------------+----------------+-------------+--------------+---------------+------------+
| tt          | source         | 7.0         | 3.29967      | 3.29967,      | 6, 0       |
|             | stepping, KLU  |             |              | 3.35923,      |            |
|             |                |             |              | 3.32621       |            |
+-------------+----------------+-------------+--------------+---------------+------------+
| ss_1v7_m20  | gmin stepping  | 25.2        | 4.03935      | 4.03935,      | 5, 0       |
|             |                |             |              | 4.09744,      |            |
|             |                |             |              | 4.05704       |            |
+-------------+----------------+-------------+--------------+---------------+------------+
| ss_1v7_m20  | source         | 7.8         | 4.03923      | 4.03923,      | 5, 0       |
|             | stepping, KLU  |             |              | 4.09732,      |            |
|             |                |             |              | 4.05693       |            |
+-------------+----------------+-------------+--------------+---------------+------------+

With the change, ai_re at ff_1v9_85 gave 4.99377 ohm in 4.6 minutes, and
tank_re gave 3.29961, 4.0392 and 4.9938 ohm at tt, ss_1v7_m20 and
ff_1v9_85 in 2.0, 2.0 and 1.5 minutes (``signoff sim
signoff/arita_tank.toml tank_re --corner C -j 1``). The model bench gave
the codes and figures of its last record at all three corners (``signoff
sim signoff/arita.toml model --corner C -j 1``). At tt it gave
gain_err_db 0.1187 and mc_worst_err_pct 0.9641 against 0.9642 before, in
2.0 instead of 2.3 minutes. All of these runs are from 2026-12-24 with the
extracted tank.

An operating point still costs 3 to 4 s, of which about 80% is device
loading. The four arita_bias copies carry 46% of the 1350 MOSFETs and the
four extracted tanks 37%, because the extraction keeps every finger as a
device (124 against 21 in the schematic tank).

19 Trim span over the crossings
===============================

With the codes of section 13 the gm code reached its end stops at the
crossings, 7 at ss_1v7_m20, tt_rc_high and ff_1v9_m20_rc_high and 0 at
ss_1v7_85_rc_low, and at ss_1v7_85_rc_low the banks fell to code 2 in some
mismatch samples (``make crossings``, 2026-12-24). A mismatch sample there
had no code left to centre it.

Cause: the search keeps gm code 6 only while the mean of the centres at
gm 6 and gm 7 lies above 200 MHz, and gm code 1 only while the mean at
gm 0 and gm 1 lies below it, because it picks the code nearest in MHz. The
27 C crossings do not move with the temperature term of the bias, so they
set the span, with the tt mismatch spread of -3.5% to +0.7% on top. The
previous design's gm sweeps (``signoff sim runs/crossings.toml trim
--corner C --samples 0``, 2026-12-24, extracted tank) gave the centres
below (MHz).

.. list-table::
   :header-rows: 1

   * - gm code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt_rc_high
     - 93.44
     - 105.92
     - 119.75
     - 134.94
     - 151.37
     - 169.27
     - 188.30
     - 208.77
   * - tt_rc_low
     - 178.23
     - 199.67
     - 222.98
     - 248.25
     - 274.43
     - 302.61
     - 331.99
     - 361.93

The slow sample at tt_rc_high puts the gm 6 and gm 7 mean at
0.965 x 198.5 = 191.6 MHz, 4.2% short, and the fast sample at tt_rc_low
puts the gm 0 and gm 1 mean at 1.0067 x 189.0 = 190.2 MHz, 5.1% inside. The
span of the DAC was therefore just enough (the two ratios multiply to
1.007), but it sat about 5% low. The residual after the gm pick is at most
half a step, and each bank must hold it with the tank-to-tank difference
(about 2%) two codes away from its stop. The old bank moved the pair's
centre from 221.9 to 181.3 MHz over its codes at tt_rc_low, +11.1% and
-9.3% about code 7, so it held only about 6.5% two codes from its stops.

The exponential DAC switches three ratios, so every odd step equals the
gm0 stage's ratio and the DAC cannot make the steps above tt larger than
the steps below it. With tt centred on one code, the reach above tt and the
reach below it differ by about a step. The code currents were therefore
raised so that tt lies between two codes. Integer unit counts for the
three stages were searched against the sweeps above (interpolated in
log current and log frequency), keeping each step that an end crossing
uses to at most 13% in f0. The stages chosen are listed below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Before
     - Now
   * - gm0 (r)
     - 12/12 or 14/12 (1.167)
     - 11/11 or 13/11 (1.182)
   * - gm1 (r^2)
     - 11/11 or 15/11 (1.364)
     - 13/13 or 18/13 (1.385)
   * - gm2 (r^4)
     - 7/13 or 13/13 (1.857)
     - 9/16 or 17/16 (1.889)
   * - Range, times the 10 uA feed
     - 0.54 to 1.59
     - 0.56 to 1.74

The prediction was a slow-end mean 1.3% above 200 MHz and a fast-end mean
1.4% below it, and tt at +4.7% on gm code 4 and -5.3% on gm code 3, so gm
code 4 stays the nominal code. It now gives 17/16 of the feed.

The bank must then hold half of a 13% step and 2% of tank difference,
8.5%, two codes from its stops, which needs about +-13% in the pair's
centre, or about 1.28 times the old effective step. The unit MIM was
raised from 4.93 to 5.5 um (about 52 to 65 fF), each switch from 8 to 10 um
per unit to keep its on-state Q, and the pull-ups' L cut from 10 to 8 um
with the switches' leakage. The 4 by 4 arrangement and the dummy ring are
unchanged, and the bank pitch grows with the unit. The tank block
testbench (``signoff sim signoff/arita.toml blk_tank --corner tt``,
extracted tank, 2026-12-24) gave the cell capacitance below (fF).

.. list-table::
   :header-rows: 1

   * - Bank code
     - 0
     - 7
     - 15
     - Step
   * - 4.93 um units, 13.3 um fixed MIM
     - 916
     - 1228
     - 1580
     - 44.3
   * - 5.5 um units, 11.7 um fixed MIM
     - 851
     - 1248
     - 1691
     - 56.0

The fixed MIM was then cut to 11.3 um to take out the 19.5 fF at code 7, so
each tank's centre stays at bank code 7. At tt_rc_high the pair's centre now
moves from 232.2 to 172.1 MHz over the bank codes at gm 6, +17.7% and
-12.7% about code 7, against 237.0 to 186.6 MHz at gm 7 before (``signoff
sim runs/crossings.toml trim --corner tt_rc_high --samples 0``, 2026-12-24,
11.7 um fixed MIM, bias before the temperature term).

The changed design was trimmed at the three corners and the seven
crossings with the temperature term merged, the 4.2 um Cff of section 20 and
the Q resistors of section 21 (``signoff sim runs/crossings.toml trim
--corner C --samples 0 -j 1 --at ac_only=1``, 2026-12-24, extracted tank in
both instances). The figures are given below. Each bank code carries its
distance to the nearer end stop in parentheses. Room is the common shift of
every centre that the search still takes without leaving gm codes 1 to 6,
read from the gm sweep. Centre and bandwidth are in MHz and gain in dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed (%)
     - gm
     - ca
     - cb
     - Centre
     - Bandwidth
     - Gain
     - Room (%)
   * - tt
     - +3.54
     - 4
     - 9 (6)
     - 9 (6)
     - 198.72
     - 29.62
     - 27.07
     - -25.8 to +44.4
   * - ss_1v7_m20
     - -15.88
     - 6
     - 9 (6)
     - 9 (6)
     - 201.34
     - 30.65
     - 22.94
     - -9.8 to +80.5
   * - ff_1v9_85
     - +26.30
     - 2
     - 8 (7)
     - 8 (7)
     - 200.52
     - 31.00
     - 29.27
     - -37.8 to +15.0
   * - ss_1v7_85_rc_high
     - -14.69
     - 5
     - 5 (5)
     - 4 (4)
     - 199.69
     - 30.76
     - 25.07
     - -9.2 to +74.2
   * - ss_1v7_85_rc_low
     - +37.97
     - 1
     - 8 (7)
     - 9 (6)
     - 200.21
     - 28.71
     - 32.07
     - -40.4 to +2.5
   * - ff_1v7_85
     - -4.38
     - 4
     - 5 (5)
     - 4 (4)
     - 200.10
     - 32.96
     - 25.86
     - -19.5 to +55.7
   * - ff_1v9_m20_rc_low
     - +32.97
     - 2
     - 10 (5)
     - 10 (5)
     - 199.90
     - 30.08
     - 28.50
     - -43.0 to +14.0
   * - ff_1v9_m20_rc_high
     - -19.76
     - 6
     - 9 (6)
     - 7 (7)
     - 200.43
     - 28.93
     - 21.12
     - -8.4 to +95.1
   * - tt_rc_high
     - -18.39
     - 6
     - 8 (7)
     - 8 (7)
     - 198.93
     - 32.48
     - 22.14
     - -7.3 to +86.0
   * - tt_rc_low
     - +33.97
     - 1
     - 5 (5)
     - 5 (5)
     - 201.08
     - 32.04
     - 31.82
     - -41.6 to +9.3

Every corner and crossing now takes gm codes 1 to 6, with every bank at
least four codes from its stops. The least room is +2.5% at
ss_1v7_85_rc_low and -7.3% at tt_rc_high, so the codes sit about 2.4% high
against the crossings as the temperature term left them. The least gain is
21.12 dB at ff_1v9_m20_rc_high.

With 8 fixed-seed mismatch samples at ss_1v7_85_rc_low, the crossing with
the least room, every sample took gm code 1, with ca codes 6 to 10 and cb
codes 8 to 10 (at least five codes from either stop), and was re-centred to
199.12 to 201.62 MHz. The untrimmed centres spread from +35.6% to +39.1%,
and the least room of a sample was +2.2% (``signoff sim
runs/crossings.toml trim --corner ss_1v7_85_rc_low --samples 8 -j 1 --at
ac_only=1``, 2026-12-24). At ss_1v7_85_rc_high the same run gave gm codes
5 and 6, ca codes 5 to 9 and cb codes 4 to 10 (at least four codes from
either stop), re-centred to 199.07 to 202.30 MHz, from untrimmed centres of
-16.2% to -13.7%. At tt_rc_high every sample took gm code 6, with ca codes
6 to 9 and cb codes 7 and 8 (at least six codes from either stop),
re-centred to 198.41 to 201.80 MHz, from -20.0% to -17.0% untrimmed.
Before the temperature term, with the 4.0 um Cff
and the old Q resistors, 8 samples at tt_rc_high all took gm code 6, with ca
codes 6 to 8 and cb codes 3 to 7, re-centred to 198.9 to 201.0 MHz
(``signoff sim runs/crossings.toml trim --corner tt_rc_high --samples 8
-j 1``, 2026-12-24). The full trim at ss_1v7_m20, with noise and the clock
transient, gave 14.13 nV/rtHz and 22.53 dB of clock gain at gm 6, ca 9 and
cb 9 (``signoff sim runs/crossings.toml trim --corner ss_1v7_m20 --samples
0 -j 1``, 2026-12-24).

20 Inductor real part at ss_1v7_85_rc_low
========================================

ai_re at the crossing ss_1v7_85_rc_low gave a least Re(Z) of -0.35 ohm, at
gm code 0 and bank code 0, the code that the search used there (``make
crossings``, 2026-12-24), and -0.36 ohm with the wider banks and the new
DAC, before the temperature term was merged (``signoff sim
runs/crossings.toml ai_re --corner ss_1v7_85_rc_low``, 2026-12-24).

Cause: the least Re(Z) lies in the dip below the inductor's self-resonance,
where the loop still lags. Slow devices at 85 C and the lowest gm code give
the least margin, and the 35 fF Cff left too little net lead there.

Fix: Cff was raised from a 4.0 to a 4.2 um square (about 38 fF). A scratch
copy of that ai_re run, restricted to gm code 0 and bank code 0 with the
extracted Cff resized, gave the least Re(Z) below (bias before the
temperature term).

.. list-table::
   :header-rows: 1

   * - Cff side (um)
     - 4.0
     - 4.12
     - 4.25
     - 4.4
   * - Least Re(Z) (ohm)
     - -0.36
     - 1.86
     - 2.81
     - 3.33

On the design with the temperature term merged, ai_re at
ss_1v7_85_rc_low gave 2.18 ohm over every code, least at gm code 3 and bank
code 0 (``signoff sim runs/crossings.toml ai_re --corner ss_1v7_85_rc_low
--samples 0 -j 1``, 2026-12-24). It is the least Re(Z) of every crossing in
``make crossings``, so the stability bench was run there once: the output
ringing after an input step decays by 64.27 dB at the worst codes (gm 0, ca
and cb 15), against at least 20 dB (``signoff sim runs/crossings.toml
stability --corner ss_1v7_85_rc_low --samples 0 -j 1``, 2026-12-24). At tt the same bench gave 3.53 ohm, least at
gm code 5 and bank code 0, against 3.30 ohm in the release run before the
change (``signoff sim runs/crossings.toml ai_re --corner tt --samples 0
-j 1``, 2026-12-24).

21 Gain at ff_1v9_m20_rc_high
=============================

The least gain after trim at a crossing was 20.11 dB at ff_1v9_m20_rc_high
(gm 7, ``make crossings``, 2026-12-24). With the new DAC, the 4.2 um Cff and
the temperature term merged, the search there took gm 6 and gave 20.67 dB
(``signoff sim runs/crossings.toml trim --corner ff_1v9_m20_rc_high
--samples 0 --at ac_only=1``, 2026-12-24).

Cause: the larger Cff raises the inductor's series loss at 200 MHz, which
lowers each tank's Q, and this crossing has the least stage gm.

Fix: both Q resistors were raised by 10% (R1 from 29.2 to 32.1 um long,
about 7.7 kohm, and R2 from 23.5 to 25.85 um, keeping R2 at 0.81 R1), so
that the resistors again carry most of the tank's conductance. The same run
then gave 21.12 dB at gm 6, ca 9 and cb 7, with 28.93 MHz of bandwidth.

22 Source stepping stalled with KLU
===================================

``make crossings`` on the design of sections 17 to 21 stopped ai_re at
ff_1v9_m20_rc_high at gm code 3 and bank code 2: source stepping stalled
with the supply at 0.54 V, and since the benches of section 18 have no
fallback, the bench withheld its figures.

Cause: the KLU solver that section 18 added to ai_re and tank_re. A copy of
that run's deck reduced to the failing point stalled the same way with KLU,
and converged without it to 5.48 ohm at that point, by source stepping alone
(ngspice with the run's .spiceinit, 2026-12-24). Gmin stepping ahead of
source stepping converged too, with or without KLU, in about twice the time.

Fix: ai_re and tank_re keep the default sparse solver with source stepping
from the start. Every crossing's ai_re was run again with them.

23 Sign-off over 30 minutes
===========================

A clean-clone ``.ci/run`` of e2655a7 on 8 cores (2026-12-24, 17:47 to
18:24 UTC) passed with SIGNOFF PASS on signoff/arita.toml but took 36.5
minutes, over the 30-minute aim, with the spec group at 33.2 minutes and
the planted faults at 2.6.

Cause: signoff starts the runs in the order of the specification's rows, so
p1db, whose row is the seventh, only started 16.7 minutes in, when a worker
came free, and its 14 transients (300 ns each at a 40 ps step, every one
from its own operating point) then ran for 16.5 minutes on their own while
the other seven cores stood idle. Each transient took 7508 time points,
every one set by the 40 ps step bound, with 70% of the time in loading the
device models, so the step bound and the length set the run's time. ai_re,
whose operating points now converge by source stepping (section 18), ended
20 minutes in.

Fix: the step and length of p1db's transient were taken from a study on
copies of the CI run's deck (ngspice with the run's .spiceinit, tt,
2026-12-24). At 3 mV, the level nearest compression, an 80 ps step moved
the gain by 0.003 dB from the 40 ps step, and at 16 mV by 0.015 dB; reading
the last 30 cycles of a 250 ns run in place of a 300 ns run moved the gain
by at most 0.0006 dB at any level up to 3 mV, and 0.006 dB at 16 mV. The
bench now runs 250 ns at 80 ps steps. ``signoff sim signoff/arita.toml p1db
--corner tt`` took 5.5 minutes in place of about 16 and gave 46.52 mV
output compression against 46.78 mV at 40 ps and 300 ns in the CI run; the
row is a stretch row and is missed by the same margin either way.

The trim's last transient, which gives the clock gain after trim, ran 300
ns at a 10 ps step bound (30726 points). On a copy of the same CI run's
deck at tt, a 20 ps bound gave 25.9580 dB against 25.9585 dB and a 40 ps
bound 25.9563 dB, with the run's time about halved at 20 ps. The trim now
uses 20 ps. No limit and no row changed.

The clean-clone ``.ci/run`` of c84f21b (2026-12-24, 19:23 to 19:44 UTC, 8
cores, empty HOME) then took 21.0 minutes with SIGNOFF PASS: spec group
18.5 minutes, faults 1.9, the clock gain after trim at tt 25.958 dB and the
output compression 46.52 mV.

24 Buffer sink off its mirror ratio once drawn
==============================================

The first drawing of arita_buffer put the sink, ten 10 um devices, beside
Xn1, one 2.5 um device, as the schematic had them. The block bench on the
schematic gave a sink current of 479 uA against the 390 uA that the 40:1
width ratio of a 10 uA leg stands for.

Cause: the sink copies Xn1 by width only when both have the same finger
width. With 10 um fingers against 2.5 um, the narrow-width effect of the
short (0.25 um) devices leaves Xn1 with a higher threshold per unit width
than the sink, and the sink runs about 23% high.

Fix: the sink, Xn1 and Xn2 are all drawn from 1.25 um fingers (sink m=80,
Xn1 and Xn2 m=2) in one row, and the schematic gives them as drawn. The
buffer_loss bench (``signoff sim signoff/arita_buffer.toml buffer_loss
--corner tt``, 2026-12-25) then gave about 388 uA and a loss of 2.03 dB
into 200 fF on the schematic and 2.28 dB on the extraction.

25 Tank-bias tail mirror in its drawn fingers
=============================================

Drawing arita_tank_bias split the 8 um tail diode Xn_td into two 4 um
fingers, so that it sits in the tail's row with the tail's finger width.
The schematic was changed to match (w=4, m=2), which the LVS match needs.

Effect: the tank current rose by 3.0% on the schematic, from 342.7 to
352.9 uA at tt (``signoff sim signoff/arita_tank_bias.toml tank_current
--corner tt --schematic``, on a copy with the old single finger and on the
design, 2026-12-25), and to 357.3 uA on the extraction. The cause is the
same narrow-width effect as in section 24: the mirror ratio now holds
finger for finger. The higher current raises both tanks' gm and lowers
their inductance, which moves the centre at the nominal codes up (section
28); the trim takes it back.

26 Core resistor at the kit's width
===================================

The kit's res_high_po cell comes in fixed widths, and the core resistor of
the beta multiplier was 2.82 um wide in the schematic, a width that the
generator does not draw and LVS would not match. It is now drawn and given
at 2.85 um, with the length scaled from 29.8 to 30.12 um to keep its 10.57
squares. The extracted reference current at tt is 9.92 uA against 9.87 uA
on the schematic (``signoff sim signoff/arita_bias.toml bias_ref --corner
tt``, with and without ``--schematic``, 2026-12-25); the 0.5% is within the
block row's window of 6.5 to 15 uA, which is the constant-gm spread of the
res corners with 10% on each side.

27 MIMs over the generator's side
=================================

Five MIMs of the schematic were wider than the 30 um side to which the
kit's MIM generator draws: Cq1 and Cq2 of arita_loads (about 3.2 pF each),
the vcm decoupling of arita_bias (33 um), the vref filter of
arita_tank_bias (32 um) and two capacitors of arita_gm_in. Each is now four
equal units of the same total area in the schematic and in the layout, so
that LVS matches unit for unit. Four units have twice the perimeter of one
square of the same area, so the perimeter term of the kit's MIM model adds a
little capacitance: the blk_bias bench (``signoff sim signoff/arita.toml
blk_bias --corner tt --schematic``, 2026-12-25) gives 3.25 pF for Cq1 and
2.22 pF for the vcm decoupling. None of these capacitors (decoupling,
filters and the Q resistors' AC grounds) sets a frequency of the band.

28 Centre shift with every block drawn
======================================

With the tank alone drawn, the centre at tt and the nominal codes (gm 4, ca
7, cb 7) was 207.05 MHz (typ_ac in the clean-clone ``.ci/run`` of
c84f21b). With every cell but arita_bias and arita_gm_in drawn it was 211.71
MHz, and with all seven drawn 213.09 MHz (``signoff sim signoff/arita.toml
typ_ac --corner tt``, 2026-12-25), 6.5% above 200 MHz.

Cause: not the wiring. The model bench of the final run (``make model``,
2026-12-25, and the model bench of the clean-clone ``.ci/run`` of c815dc2)
gives each tank's loaded resonance at the nominal codes with every cell
schematic, with the tank drawn and with all seven drawn: drawing the other
six cells moves tank 1 by a further -0.39% and tank 2 by -0.37%. The upward
shift comes from the tank current, which the centre follows as I^0.68 (the
model's sensitivity): the tail mirror in its drawn fingers (section 25)
raised it by 3.0% on the schematic and the extraction of arita_tank_bias by
1.3% more, to 359.2 uA at tt in the amplifier, about +2.9% of centre in all.

Fix: none needed in the cells. The trim takes the centre back at every
corner, at gm 3, ca 6, cb 5 at tt (gm 4, ca 9, cb 9 before), gm 5, ca 7,
cb 6 at ss_1v7_m20 and gm 2, ca 9, cb 9 at ff_1v9_85, with every bank five
or more codes from its end stops, and over the 8 mismatch samples at tt four
or more. Every row of the specification holds (README, section 2). The
crossing and re-trim tables (``make crossings``, ``make retrim``) were taken
before the other blocks were drawn and were not run again.

29 Sign-off time with every block drawn
=======================================

The first clean-clone ``.ci/run`` with every cell drawn (9df959f,
2026-12-25, 01:40 to 02:22 UTC, 8 cores) took 42.1 minutes, over the
30-minute aim, with the spec group of signoff/arita.toml at 38.8 minutes.
All 15 items of its spec check passed; the run failed only on the loads
configuration, whose row had no reason for a cell without a supply (the
reason was added).

Cause: the extractions hold each finger and dummy as a device of its own
(arita_bias 285 transistors against 166 schematic lines), so every operating
point costs more, and the trim, stability and p1db decks found theirs by the
direct iteration and then gmin stepping, as the other decks no longer did.
The three trim runs and the 8 mismatch samples, which signoff starts first,
then held the workers for 7 to 16 minutes, so ai_re, the longest run (129
operating points with four bias cells each), only started 8 to 14 minutes
into the spec group and ended 34 minutes into it. The block configurations,
run beside it, took cores from it in the first 11 minutes.

Fix: the trim, stability and p1db decks use source stepping from the start,
as ai_re and the model bench did (``optran 0 0 1 0 0 0``). On a copy of the
trim's first deck at tt, with the run's .spiceinit, an operating point and
two AC sweeps took 4.84 s of analysis in place of 8.57 s and moved no gain
by more than 0.0013 dB, and ``signoff sim signoff/arita.toml
trim --corner tt`` gave the same codes and the same figures to four digits
(centre 197.92 MHz, gain 29.281 dB, clock gain 27.607 dB) in 5.2 minutes
with its 8 samples. The block configurations run niced, so that they take
the cores that the amplifier's runs leave idle. The clean-clone ``.ci/run``
of c815dc2 then took 28.7 minutes with SIGNOFF PASS on every configuration
(spec group 25.3 minutes, faults 2.5); ai_re started 3.2 to 5.1 minutes
into the spec group and took 16.8 to 22.0 minutes. The margin to 30 minutes
is small: the clean-clone ``.ci/run`` of 3d77fa5, with the final circuits
and benches and the same figures to the last digit, took 31.2 minutes
(2026-12-25, 03:38 to 04:09 UTC; spec group 27.7 minutes, faults 2.8), with ai_re at ss_1v7_m20 ending 26.4 minutes into the spec group. The
aim is missed on that run and listed in ``signoff/pending``.

One attempt to shorten ai_re was made and dropped: its twin set-up took vcm
as a copy of set-up A's (an ideal voltage-controlled source) in place of a
bias cell of its own, about a sixth fewer devices. ``signoff sim
signoff/arita.toml ai_re --corner tt`` on the machine otherwise idle had
solved 65 of its 129 operating points after 7 minutes, against 74 in the
same time before, so the bias cells are not what sets the time, and the
bench was left as it was. The cost is in the cold start of each operating
point; a warm start (nodesets of the bias nodes alone did not let the direct
iteration converge on a copy of the deck) or an extraction with parallel
fingers merged are the routes left.

30 Parallel fingers in the simulated netlists
=============================================

The clean-clone ``.ci/run`` of 3d77fa5 took 31.2 minutes (section 29), and
ai_re alone took 17.5 minutes at tt (``signoff sim signoff/arita.toml ai_re
--corner tt`` on 6bc811a, 2026-12-25, with other runs beside it).

Cause: Magic's extraction holds every finger as a device of its own. The
amplifier's seven cells carry 761 transistors, ai_re's four set-ups about
1900, and most are fingers in parallel on the same nets (arita_tank's source
load alone is 48 fingers). On a copy of that run's ai_re deck at tt, the
first operating point took 513 iterations and 8.0 s of analysis on the
machine otherwise idle, about 16 ms an iteration.

Fix: ``make pex`` takes each cell's extraction from ``signoff extract``
(through layout/cells.toml, which names no netlist of its own) and
``arita/merge.py`` writes it to build/pex with the fingers of each parallel
group merged into one device with m set to their count. Only fingers with
the same model, nets, width, length and junction areas and perimeters are
merged, a finger with drain and source exchanged counting as the same
device, so at nominal the netlist is exactly the extracted circuit.
Transistors whose four terminals share one net are left out. Every
configuration names these netlists as its ``extracted`` key, so signoff
still matches each to its schematic and checks its capacitance. The seven
cells then carry 175 transistors, and the first operating point of the same
deck took 643 iterations in 1.1 s. On that copy at gm code 4 and bank code
2 the least Re(Z) of the three set-ups agreed to five digits (3.24479 and
3.24481 ohm for the tank alone), and the bias nodes to seven.
``signoff sim signoff/arita.toml ai_re --corner tt`` took 2.2 minutes and
gave 3.15609 ohm against 3.1561 ohm, and tank_re took 51 s in place of 3.6
minutes with the same figure.

The kit's transistor models scale their mismatch by a parameter mult and not
by m, so a first cut with m alone gave each merged device the offset of one
finger, about 3.5 times too wide for a group of 12. The merged device now
carries mult equal to m as well, and draws one offset with the spread of its
fingers' mean. tests/test_merge.py holds 60 copies of a row of 12 fingers to
that spread: on one run the drain current spread 0.57% with the fingers,
0.65% merged and 2.25% merged without mult. On copies of the typ_ac deck at
tt with the trim samples' mismatch header and seeds 1 to 36, the untrimmed
centre spread by 3.50 MHz (one sigma) merged against 2.86 MHz with every
finger, and stage 1 and stage 2 by 4.58 and 4.28 MHz against 4.05 and 3.43
MHz, which agree within the error of 36 samples. Each seed gives other
samples than before, because fewer devices draw offsets. The 8 fixed-seed
samples of the trim now spread from +6.21% to +7.42% before trim, against
+3.91% to +8.82% before, and the model's worst error over its 200 trimmed
samples is 1.22% against 1.15%.

The clean-clone ``.ci/run`` of 329f27f (2026-12-25, 09:13 to 09:21 UTC, 8
cores, empty HOME) then took 7.0 minutes with SIGNOFF PASS on every
configuration: spec group 4.5 minutes, faults 1.0. Every other row's
figure at every corner, and every block's own row, is the same to the
datasheet's two decimals as in the run of 3d77fa5, apart from the ringing
decay at tt and ff_1v9_85 (57.79 and 63.18 dB against 57.51 and 63.21), the
start-up time at ss_1v7_m20 and ff_1v9_85 (3.99 and 1.30 us against 4.00 and
1.21) and the output compression (53.53 against 53.50 mV).

31 Compression read at the nominal codes
========================================

The p1db bench ran at the nominal codes (gm 4, ca 7, cb 7), where tt's
centre sits 6.6% high and tank 2 sits nearer 200 MHz than at the trimmed
stagger. There 1% of tank 2's inductance costs less gain than where the
amplifier is used, so the bench read its compression high (review N14).

Cause: the bench was a fixed deck, and a deck cannot take the codes that
the trim finds at run time.

Fix: p1db, blk_compression and the new overdrive bench are commands
(``python3 -m arita.compression p1db``, ``stages`` and ``recovery``) that
run the trim bench's own search at their corner first and read every figure
at the codes it finds. p1db prints the nominal-code compression beside its
figure as an extra, and tests/test_compression.py checks that each bench's
deck carries the codes that the search returned. With every cell extracted
(``signoff sim signoff/arita.toml p1db --corner tt``, 2026-12-25) the search
found gm 3, ca 6, cb 5, the same as the trim bench, and the output
compression there is 41.18 mV with 53.73 mV on t2, against 53.53 mV with
69.54 mV on t2 at the nominal codes. The gain does not rise before it
compresses (0.00 dB of expansion), and the output phase moves by 9.77
degrees from 0.2 mV to the 1 dB input, against a goal of 10.

blk_compression on the schematic (``signoff sim signoff/arita.toml
blk_compression --corner tt --schematic``, 2026-12-25) found gm 3, ca 9,
cb 9 there. Its levels show that the pair's gm1 and M4's gm2 still fall by
about the same share, so each causes about half of tank 2's detuning, as at
the nominal codes (section 8).

+------------+---------+------------+------------+------------+
| Source     | t2      | Stage 2    | gm1 change | gm2 change |
| (mV peak)  | (mV)    | gain (dB)  | (%)        | (%)        |
+============+=========+============+============+============+
| 0.2        | 7.4     | 8.07       | 0          | 0          |
+------------+---------+------------+------------+------------+
| 1.0        | 34.7    | 7.47       | -0.80      | -0.89      |
+------------+---------+------------+------------+------------+
| 2.0        | 62.2    | 6.15       | -2.64      | -2.92      |
+------------+---------+------------+------------+------------+
| 3.0        | 85.0    | 4.67       | -4.95      | -5.47      |
+------------+---------+------------+------------+------------+
| 5.0        | 120.4   | 1.96       | -9.85      | -11.43     |
+------------+---------+------------+------------+------------+

The overdrive bench (``signoff sim signoff/arita.toml recovery --corner
tt``, 2026-12-25) drives 200 cycles at 400 mV peak-to-peak and then 1 mV
peak at the trimmed codes. The output comes back within 1 dB of its 27.4
mV small-signal level 300 ns after the overdrive, against a goal of 100 ns.
Its DC level returns from 0.15 V to 0.53 V over the same time, with a time
constant near 100 ns, which is that of gm_mid's and the buffer's input
coupling (0.5 pF on 200 kohm each). That row is open in signoff/pending.

32 Which gm set the third attempt's compression
===============================================

Section 11's second step (degenerated pair, larger L, M4 at 360 uA) gave
75.4 mV, and it was not recorded which of the pair's gm1 and M4's gm2 set
it. The step was built again on a copy of today's cells (2026-12-25, tt,
schematic, both tanks changed as in the attempt). Each side of the pair got
its own half of the tail with a 4 kohm res_high_po (w 0.35 um, l 4 um)
between the sources, Cff went from 4.2 to 2.95 um a side, a second pfet
source of 480 um and cascode of 240 um took M4 to 370 uA, the fixed MIM
went from 11.3 to 7.3 um and the bank units from 5.5 to 3.9 um with half
the switch width, R1 and R2 were doubled in length, the stagger MIM went
from 14.7 to 11.9 um and C1 to 7.4 um a side for a centre of 206.1 MHz at
the nominal codes.

With the degenerated pair, gm2 sets the detuning. blk_compression on that
copy (``signoff sim signoff/arita.toml blk_compression --corner tt
--schematic``, the copy's deck at the nominal codes with levels up to 12 mV)
gave the changes below, interpolated in t2. L = C1/(gm1 gm2) rises 4.0% at
the compression point, which moves tank 2 from 197.0 to about 193.2 MHz,
and at stage 2's Q of 8.7 that predicts 1.07 dB of loss against 1.02 dB
measured. M4's current never falls below about 220 uA of its 370 uA bias.

+----------------------------+------------+------------+-------------+
| t2 (mV)                    | gm1 change | gm2 change | gm2's share |
|                            | (%)        | (%)        | of the rise |
+============================+============+============+=============+
| 104                        | -0.73      | -1.50      | 67%         |
+----------------------------+------------+------------+-------------+
| 126                        | -1.11      | -2.20      | 66%         |
+----------------------------+------------+------------+-------------+
| 135.7 (compression point)  | -1.32      | -2.55      | 66%         |
+----------------------------+------------+------------+-------------+

The rebuilt step compresses at 106.9 mV at the output with 135.7 mV on t2
(``signoff sim signoff/arita.toml p1db --corner tt --schematic`` on the
copy, nominal codes), and at 96.6 mV with C1 at 7.9 um, which brings the
centre to 199.9 MHz. The 75.4 mV of section 11 was not reproduced. The
copy differs from that attempt's cell in its Cff, its Q resistors and its
fixed MIM (its tank capacitance fell to about 0.63 of today's, against
about 0.58 in the attempt), and none of these was tested alone. Its noise
at tt and the nominal codes is 22.5 nV/rtHz (typ_ac on the copy), over the
specification's 20, and its Re(Z) and power were not run. So the split
between gm1 and gm2 applies to this copy. It gives the sizing rule of the
linear second tank its order: M4's current and L first, then the pair.

33 Crossings with every cell drawn
==================================

``make crossings`` was run again with every cell extracted and its fingers
merged (doc/crossings.rst, runs of 2026-12-25 10:36 to 10:52 UTC). Two of the whole-range goals
of section 19 are now missed at ss_1v7_85_rc_low (ss, 1.7 V, 85 C, res and
cap low), where the untrimmed centre is +40.2%. The inductor's least Re(Z)
there is -0.42 ohm at gm code 0 and bank code 0 in the set-up with the tank
alone (1.97 ohm with gm_in attached and 0.86 ohm with gm_mid), against 2.18
ohm at gm code 3 when only the tank was drawn. The trim there picks gm code 0,
at the DAC's stop, where the goal asks for 1 to 6. The other crossings meet
every goal, the least gain being 23.56 dB at ff_1v9_m20_rc_high.

Cause: not settled. The dip at gm code 0 is where the loop lag is largest,
and it is steep in Cff (section 20), so a small rise in lag on the drawn
bias cells moves it far. The trim's pick follows the untrimmed centre, which
the drawn tank-bias tail raised by about 3% (section 28).

Attempts, each on a copy of the tree with every cell extracted
(``signoff sim runs/crossings.toml ai_re`` or ``trim --corner C``, and
``signoff sim signoff/arita.toml trim --samples 0`` at the three corners,
2026-12-25):

+------------------------------+---------------+--------------------+----------------------+------------------+
| Change                       | Least Re(Z)   | ss_1v7_85_rc_low   | ff_1v9_m20_rc_high   | tt after trim    |
|                              | at            | trim, gm code      | trim, gm code and    | (codes, gain,    |
|                              | ss_1v7_85_rc_ | (nominal and 8     | gain (dB)            | bandwidth)       |
|                              | low (ohm)     | samples)           |                      |                  |
+==============================+===============+====================+======================+==================+
| none (Cff 4.2 um)            | -0.42         | 0; 0 to 1          | 5, 23.56             | 3 6 5, 29.28 dB, |
|                              |               |                    |                      | 30.15 MHz        |
+------------------------------+---------------+--------------------+----------------------+------------------+
| Cff 4.4 um                   | 2.40          | 1; 0 to 1          | 6, 20.15             | not run          |
+------------------------------+---------------+--------------------+----------------------+------------------+
| Cff 4.5 um                   | 2.71          | 1; 0 to 1          | not run              | 3 5 4, 27.23 dB, |
|                              |               |                    |                      | 33.36 MHz        |
+------------------------------+---------------+--------------------+----------------------+------------------+
| Cff 4.8 um                   | 3.20          | not run            | not run              | not run          |
+------------------------------+---------------+--------------------+----------------------+------------------+
| Cff 4.5 um, fixed MIM 12.5   | not run       | 1; 1               | 6, 20.49             | 4 9 9, 25.71 dB, |
| um                           |               |                    |                      | 30.75 MHz        |
+------------------------------+---------------+--------------------+----------------------+------------------+
| Cff 4.5 um, fixed MIM 12.0   | not run       | 1; 1               | 6, 19.79             | 4 9 9, 26.11 dB, |
| um, R1 and R2 10% longer     |               |                    |                      | 31.23 MHz        |
+------------------------------+---------------+--------------------+----------------------+------------------+

A larger Cff restores the real part (0.2 um is enough), but it lowers the
tank's Q and, with the fixed MIM, the untrimmed centre, so the cold crossing
with res and cap high moves from gm code 5 to 6, where its gain after trim is
about 20 dB against the goal of 21. A larger fixed MIM also moves tt's
banks up to 9 of 15, as before the other cells were drawn, and keeps
ss_1v7_85_rc_low off the gm stop. The three
goals pull against each other within the present DAC span, and the linear
second tank changes stage 2's Q and capacitance, so the cells were left as
they are and the fix is to be made with that tank's sizing. The open goals
are listed in signoff/pending (crossings). At the three locked corners every
row is met.

34 Linear second tank, first cut on the schematic
=================================================

cells/arita_tank_lin.spice is the first cut of the linear second tank for
stage 2. Its pair is tank 1's, with each side on its own half of the tail
and a res_high_po degeneration between the sources that carries no DC. The
degeneration has a base segment and one segment on each gm pin, each with an
nfet switch in its middle where only the common mode swings, sized so that
g R stays between 5.9 and 6.2 at every gm code. M4 runs at 400 uA at gm code
4 at tank 1's density, C1 (6.6 um) sets L near 740 nH at gm code 3, Cff is
2.7 um, and the bank units are half of tank 1's in area. Two measures came
out of the first runs: 2 pF on the tail gate, because side a's source
otherwise couples into it and side b's tail hands that signal to node 1
(Re(Z) near -20 ohm between 50 and 150 MHz without it), and an AC-coupled
200 kohm shunt on node 1, which puts a floor of about 10 ohm under the real
part (2.3 ohm at ss_1v7_m20 without it).

The cell is not yet in the amplifier. It was run on a copy of the tree in
which xtank2 used it, gm_mid had 22 units in place of 8 (220 uA, gm near 2.2
mS, for the noise of review N9), R2 was 52 um long in place of 25.85 um
(about 12.5 kohm, stage 2's Q near 8.4) and the stagger MIM 7.0 um in place
of 14.7 um. All runs were on the schematic on 2026-12-25, with the copy's
benches at the codes that its trim found (gm 3, ca 8, cb 8 at tt; gm 4, ca
5, cb 5 at ss_1v7_m20; gm 1, ca 8, cb 5 at ff_1v9_85, every bank five or
more codes from its stops).

+-------------------------------------------------+------------------+-----------+
| Figure, at the trimmed codes                    | First cut        | Goal      |
+=================================================+==================+===========+
| Output 1 dB compression at tt (mV peak)         | 119.3 (151.6 on  | 100       |
|                                                 | t2)              |           |
+-------------------------------------------------+------------------+-----------+
| Gain expansion before compression (dB)          | 0                | 0.5       |
+-------------------------------------------------+------------------+-----------+
| AM-PM, 0.2 mV to the 1 dB input (degrees)       | 6.96             | 10        |
+-------------------------------------------------+------------------+-----------+
| gm1 and gm2 change at 125 mV on t2 (%)          | -0.77 and -1.23  | 2.5 in    |
|                                                 |                  | all       |
+-------------------------------------------------+------------------+-----------+
| Input noise at ss_1v7_m20 (nV/rtHz)             | 9.52             | 16        |
+-------------------------------------------------+------------------+-----------+
| Least Re(Z) of the linear tank with gm_mid, tt, | 8.74, 9.85, 9.68 | 2.5       |
| ss_1v7_m20, ff_1v9_85 (ohm)                     |                  |           |
+-------------------------------------------------+------------------+-----------+
| Power at tt, trimmed codes and gm code 7 (mW)   | 3.79 and 5.11    | 5.5 and 7 |
+-------------------------------------------------+------------------+-----------+
| Tank 2's f0 step per gm code against tank 1's,  | -2.32 (step 6 to | within 1  |
| worst at tt (%)                                 | 7)               |           |
+-------------------------------------------------+------------------+-----------+

The locked rows held at all three corners after trim: centre 200.69, 199.72
and 198.05 MHz, bandwidth 32.78, 32.28 and 29.87 MHz, gain 42.06, 40.78 and
43.72 dB, rejection at least 34.32 dB, noise at most 10.60 nV/rtHz and
ringing decay at least 37.0 dB (trim and stability benches at each corner).
The gain is about 12 dB above today's, from the larger L and gm_mid. The
tank's own bench, tank_re_lin on its real bias with the tank alone
(``signoff sim signoff/arita_tank_lin.toml tank_re_lin --corner tt``), gives
5.33 ohm at gm code 5 and bank code 0 on this tree.

The f0 step is missed. Tank 2's step falls behind tank 1's as the code
rises, most on the steps that switch gm0 on, and about 0.7% a step of that
comes from fitting an exponential code with added segments. Neither the
degeneration network nor a larger tail-gate capacitor moves the top steps,
and the bank code does not change them. Nesting the segments under gm2
removed the fitted part but moved g R by 3.5% at the high codes, which took
Re(Z) to -9 ohm, so the real part and the f0 step pull the degeneration in
opposite directions. A wider M4 at the same current raises gm2's exponent
against current and took the worst step to -1.79% at 90 um and -1.41% at
110 um, with its cost in gm2's linearity not yet measured. At gm code 0 the
linear tank's Q is 4.4 against tank 1's 6.2, and the crossings, mismatch
samples, overdrive recovery and drawing were not run.

The cell was then drawn by layout/arita_tank_lin.tcl on the pattern of
tank 1's script. It passes DRC in Magic and KLayout, LVS and extraction
(``signoff run signoff/arita_tank_lin.toml --only drc,lvs,pex``,
2026-12-25), with an area of 18400.8 um2 and 1037.3 fF of wiring, and
tank_re_lin on the extraction gives 8.34 ohm at tt, at gm code 7 and bank
code 3 (``signoff sim signoff/arita_tank_lin.toml tank_re_lin --corner
tt``). The pair stays in ABBA order, but with the sources split no diffusion
can be shared, so each finger has its own ring and tank 1's end dummies are
gone. The 199 um shunt resistor is one straight body down the cell's left
edge, which leaves much of the cell's lower half empty. Three failures were
met and mended while drawing: tank 1's tank riser landed on M3's ncas plate
with the new widths (moved onto M3's drain line), the two tail-gate MIMs sat
too close to each other and to the src_b drop (spaced out), and a few
metal-1 and metal-3 pieces broke spacing or area rules near the switches
(moved and padded).

35 Slow recovery from an overdrive
==================================

The overdrive bench (section 31) gave 300 ns against a goal of 100 ns.

Cause: gm_mid's input coupling. After 200 cycles at 400 mV peak-to-peak its
gate bias sits far from its DC point and returns through Xrg (200 kohm) on
Xcin (0.5 pF), 100 ns a time constant. On copies of the tree on the
schematic (``signoff sim signoff/arita.toml recovery --corner tt
--schematic``, 2026-12-25, each at the codes its search found, gm 3, ca 9,
cb 9) the recovery took 328.75 ns as drawn, 100.0 ns with gm_mid's Xrg at
50 kohm, 313.75 ns with the buffer's Xrg at 50 kohm instead, and 98.75 ns
with both, so gm_mid's coupling sets it and the buffer's does not.

Fix: gm_mid's Xrg is 40 kohm (40 um). On a copy with every cell extracted
the recovery took 72.5 ns at tt (gm 3, ca 5, cb 4), with the output's small
signal 25.5 mV against 27.4 mV, because the shorter resistor loads tank 1 a
little. After trim at tt, ss_1v7_m20 and ff_1v9_85 the bandwidth is 32.95,
31.43 and 29.11 MHz, the gain 28.56, 25.60 and 29.48 dB, the rejection at
least 36.57 dB and the noise at most 11.57 nV/rtHz (``signoff sim
signoff/arita.toml trim --samples 0`` on that copy), all within their
limits.

36 Linear second tank in the amplifier
======================================

arita_tank_lin is tank 2 of the amplifier (xtank2 in cells/arita.spice),
with the companion changes of section 34 in the drawn cells: gm_mid at 22
units (about 2.2 mS and 220 uA, review N9), R2 at 52 um (about 12.5 kohm)
and the stagger MIM at 7.0 um. gm_mid and arita_loads were redrawn and pass
DRC, LVS and extraction, with 8429.3 and 4545.9 um2 and 326.8 and 313.7 fF
of wiring. Their own rows were moved to the new budgets, gm_mid's
transconductance to 1.65 to 2.75 mS about 2.2 mS and R2/R1 to 1.57 to 1.67
about 1.62. ai_re's third set-up drives tank 2's cell from gm_mid, with the
linear tank's unbiased twin removing its bank admittance. The model bench
fits tank 2 from arita_tank_lin. The bench f0_step (benches/f0_step.sp)
puts both tank cells on one arita_bias with their banks at mid-code and
prints the worst difference of tank 2's resonance step per gm code from
tank 1's, judged by the row tank2_f0_step_pct.

Tank 1's feed-forward capacitor was then raised from 4.2 to 4.5 um and its
fixed MIM from 11.3 to 12.0 um (the attempts of section 33). With stage 2
on the linear tank the cold crossing keeps its gain, which was the reason
these were held back: after trim at ff_1v9_m20_rc_high the gain is 31.21 dB
at gm code 6 (``signoff sim runs/crossings.toml trim --corner
ff_1v9_m20_rc_high --samples 0``), and tank 1 alone at ss_1v7_85_rc_low has
a least Re(Z) of 2.71 ohm (``signoff sim runs/crossings.toml ai_re --corner
ss_1v7_85_rc_low``). At tt the trim picks gm 4, ca 9, cb 6 with the
untrimmed centre +1.54% and ai_re gives 3.45 ohm (``signoff sim
signoff/arita.toml trim --corner tt --samples 0`` and ``ai_re --corner
tt``). All of these were run on 2026-12-25 with every cell extracted.

37 Triode degeneration in the linear tank
=========================================

The poly degeneration of section 34 misses the f0-step row and the
crossings, for one reason: its conductance does not follow the pair's g.
Over the gm code the fitted segments leave tank 2's step 2.64% behind tank
1's at tt with both tanks extracted, worst on the step from gm code 6 to 7
(2.90% at ss_1v7_m20 and 2.15% at ff_1v9_85, ``signoff sim
signoff/arita.toml f0_step --corner C``, 2026-12-25). Over the res corner
it moves g R, and the inductor's real part is the small difference of the
source-node lead and the loop lags, so the least Re(Z) of the linear tank
alone falls to -57.8 ohm at ss_1v7_85_rc_low and -2.11 ohm at tt_rc_low
against 7.4 to 11.8 ohm at the other crossings (tank_re_lin extracted).

A fourth attempt on the f0-step row replaced the segments with one nfet in
triode between the sources (w=3.9, l=0.62), its gate at vref through 300
kohm so that its overdrive is the pair's, with a MIM divider that moves the
gate by 0.38 of the tank swing to hold the overdrive against the sources'
common mode. The node-1 shunt went to 50 kohm on 1.4 pF and C1 to 7.3 um.
All runs were on the schematic on a copy of the tree (2026-12-25), each
with ``signoff sim`` on the bench named.

+--------------------------------------------+--------------+-------------+------------+
| Figure                                     | tt           | ss_1v7_m20  | ff_1v9_85  |
+============================================+==============+=============+============+
| f0 step against tank 1, f0_step (%)        | 0.38         | 0.50        | 0.48       |
+--------------------------------------------+--------------+-------------+------------+
| Least Re(Z), tank alone, tank_re_lin (ohm) | 25.03        | 37.27       | 21.24      |
+--------------------------------------------+--------------+-------------+------------+
| Centre after trim (MHz)                    | 200.91       | 199.84      | 199.44     |
+--------------------------------------------+--------------+-------------+------------+
| Rejection at 100 MHz after trim (dB)       | 35.21        | 24.84       | 33.01      |
+--------------------------------------------+--------------+-------------+------------+
| Gain after trim (dB)                       | 39.70        | 32.25       | 41.29      |
+--------------------------------------------+--------------+-------------+------------+

At the seven crossings the linear tank's least Re(Z) was 5.3 ohm
(ss_1v7_85_rc_low) to 29.9 ohm. At tt the output 1 dB compression was
136.3 mV at the trimmed codes with no expansion and 8.39 degrees of AM-PM
(p1db), and ai_re 2.99 ohm, set by tank 1. The route fixes the f0 step and
the crossings but misses the locked rejection row at ss_1v7_m20.

Cause: the triode runs near threshold. At gm code 4 its conductance is 145
uS at tt and 82 uS at ss_1v7_m20 while each pair device's gm stays near 350
uS, so g R rises from about 4.8 to 8.4 there (operating point of the
f0_step deck). Its overdrive is 0.09 V at tt and 0.04 V at ss_1v7_m20, and
at the same length as the pair (l=1, w=4.8) the conductance still falls
from 136 to 90 uS. The larger g R lowers gm1, so stage 2 alone centres at
157.65 MHz with a bandwidth of 45.9 MHz at the nominal codes (typ_ac at
ss_1v7_m20), against 182.0 and 22.1 MHz for the poly cell, and the trim
cannot bring its skirt back. A node-1 shunt of 70, 100 or 200 kohm in place
of 50 kohm and a gate held at vref without the divider left the rejection
at 23.5 to 24.8 dB, so neither sets it.

Section 38 gives the cause found next and a fifth attempt built on it.

The recorded runs were made again on this tree with the poly cell of
section 34 and every cell extracted. Section 38 gives them for the
servoed triode that was tried after it.
``make crossings`` (doc/crossings.rst, 14:11 to 14:23 UTC) meets every
whole-range goal except at ss_1v7_85_rc_low, where the least Re(Z) is
-21.04 ohm in ai_re's set-up of the linear tank driven by gm_mid and the
banks of some mismatch samples sit one code from their stop. The least
gain after trim is 31.21 dB, at ff_1v9_m20_rc_high, against 23.56 dB before
the linear tank. ``make retrim`` (doc/retrim.rst, 14:06 to 14:11 UTC) gives
a held-code excursion of 2.40% at tt, 1.10% at the hot crossing and 10.99%
at the cold crossing. The model bench (``make model`` at each corner)
picks the transistor trim's codes at all three corners, with a gain error
of 0.047, 0.011 and 0.049 dB at tt, ss_1v7_m20 and ff_1v9_85. At
ss_1v7_m20 its noise split puts 9.91 nV/rtHz at the input from tank 1 and
3.35 nV/rtHz from tank 2, of 11.27 nV/rtHz in all (review N9).
blk_compression on the schematic at the codes of its own trim (gm 3, ca 7,
cb 8 at tt) gives gm1 -0.78% and gm2 -1.24% at 127.4 mV on t2, 2.02%
together against the sizing rule's 2.5% (review N11).

Two failures were met on the way. The model bench stopped at ff_1v9_85 with
"transfer shows no phase lag to fit a pole to". gm_mid's 40 kohm gate
resistor on its 0.5 pF input coupling puts a high-pass corner near 8 MHz,
a lead of about 5 degrees at 100 MHz, and at ff_1v9_85 gm_mid's own pole is
high enough that the lead wins over the fitted band. The transfer fit now
takes a high-pass corner with the pole (7.5 to 9.7 MHz for gm_mid at the
three corners, 1.6 to 2.4 MHz for gm_in and below 0.2 MHz for the
buffer). The crossings'
margin deck read tank 2's pfet source as xp_s, which arita_tank_lin splits
into xp_sa and xp_sb, and the crossing table listed rows that signoff
reported as met among the missed, because signoff writes "met:" with a
colon. Both are mended.

38 DC servo on the triode
=========================

The triode of section 37 loses its conductance at ss_1v7_m20 because it
carries DC. Node 1 is pinned by M4, so any difference between the node-1
load (a pfet on pgate) and side b's tail (an nfet on ngate) flows through the
triode. At ss_1v7_m20 and gm code 4 that was 3.7 uA, 34 mV across a device
with 55 mV of overdrive. With a test-only ideal source holding the triode's
current at zero, the ratio of its conductance to a pair device's gm was
0.469, 0.450 and 0.481 at tt, ss_1v7_m20 and ff_1v9_85, against 0.415, 0.238
and 0.504 without it, so no change of inversion level or gate bias was
needed.

Fifth attempt: a slow servo holds src_a and src_b at the same DC. A pfet-input OTA on
pgate (0.5 um tail, 2 um by 1 um inputs, nfet mirror) compares the two
sources and drives a sink (Xn_tx, 10 um by 0.5 um) at src_b, its output
loaded by 2 pF. Side b's outer tail device is cut from 20 to 12 um so that
the sink always has current to add, which it does from 2.7 to 25 uA over the
codes and corners. Without DC across the triode its gate divider changes
role: its share sets where gm1 turns from expansion to compression. At 0.38
tank 2 expanded by 0.36 dB and AM-PM up to the 1 dB point (180 mV) was 20.1
degrees, at 0.30 about 13 degrees at 148 mV, at 0.20 about 9.6 degrees at
113 mV and at 0.10 about 7 degrees at 94 mV on the schematic. The triode is
3.6 um wide. With the cell drawn, a share of 0.20 (Xc_dgb 8.6 um) gave
116.38 mV with 10.04 degrees of AM-PM at tt, so the share was taken to about
0.18 (Xc_dgb 9.4 um), which gives 109.45 mV, 0.25 dB of expansion and 9.36
degrees (``signoff sim signoff/arita.toml p1db --corner tt`` with every cell
extracted, 2026-12-25). The phase against amplitude barely moves
with the share, because the tank's DC level climbs about 29 mV at full
swing at tt and detunes tank 2, so AM-PM and the 1 dB point trade against
each other and both margins are thin.

The cell was drawn on a copy of the tree and passed DRC in Magic
and KLayout, LVS and extraction (``signoff run signoff/arita_tank_lin.toml
--only drc,lvs,pex``), with an area of 12970 um2 against 18400.8 um2 for the
poly cell, because the 199 um shunt and the segments are gone. The triode
sits under the source drops so that each drop is about 7 um of metal 3, and
src_a and src_b carry 12.0 and 13.4 fF of wiring. The 299 um gate resistor
is folded into ten series segments in one array with a dummy stripe each
side. The servo OTA stands in one column right of the drops with the sink
under it, and its two 22 um MIMs sit over the pfet rows. Failures met while
drawing, each mended: the generator drew the gate resistor's segments 29.0
um long when given an unrounded 29.9 um (the length is now rounded to 1 nm),
MIM and metal spacing at the shunt and servo MIMs, a tail split index that
put every tail finger on src_a, and an m1 bridge between two guard rings
that touched neither (redrawn in li).

With the cell extracted, tank 2's f0 step against tank 1's is 0.25, 0.33 and
0.28% at tt, ss_1v7_m20 and ff_1v9_85 (``signoff sim signoff/arita.toml
f0_step --corner C``), which meets the row tank2_f0_step_pct. A planted fault
with the OTA's inputs crossed in the cell and its drawing drove the sources
apart, and tank 2 then had no resonance between 50 and 800 MHz at gm code
0, so f0_step stopped with that message and gave no figure. signoff counts
a fault as caught only when the row's figure goes from pass to fail, so a
fault for this cell would have to leave a resonance, as a gate resistor
returned to ncas in place of vref does (7.64% at tt on the schematic).

The model bench (``make model`` at each corner, every cell extracted) picks
the transistor trim's codes at tt and ff_1v9_85, with a gain error of 0.028,
0.155 and 0.049 dB at tt, ss_1v7_m20 and ff_1v9_85. Its mismatch step finds
the centre's sigma at 1.37% from 10 block samples, against 0.77% with the
poly cell, and its trim over 200 model samples leaves a worst centre error
of 5.18% at tt against the stretch goal of 2% (1.33% before). The triode's
threshold and the servo's input offset both act on a 55 mV overdrive, so
tank 2's resonance now carries most of the mismatch. The transistor trim
over the 8 mismatch samples at tt still centres every sample within 197.64
to 200.21 MHz. Larger triode and servo input devices at the same ratios
are the next step and were not tried.

``make crossings`` with this cell (on commit 9c57825, runs of 15:13 to 15:33
UTC, whose table that commit holds in doc/crossings.rst)
meets the real-part goal at every crossing, the least being tank 1's 2.71
ohm at ss_1v7_85_rc_low, and the gain goal (29.51 dB or more). It misses
three goals. At ss_1v7_85_rc_low the trim picks gm code 1 and the bandwidth
after trim is 46.22 MHz, because the node-1 shunt's floor G/(gm1 gm2) grows
as gm falls and takes tank 2's Q down. One mismatch sample each at ff_1v7_85
and ff_1v9_m20_rc_low centres at 195.87 and 195.83 MHz, and at tt_rc_low
some samples' banks sit one code from their stop. The shunt was set at 50
kohm before the servo, to hold the real part at ss_1v7_85_rc_low, and with
the servo that crossing keeps 10.5 ohm on the schematic, so a weaker shunt
is the next step. ``make retrim`` (same commit, 15:13 to 15:20 UTC) gives
a held-code excursion of 2.21% at tt, 1.99% at the hot crossing and 11.11%
at the cold crossing.

The clean-clone .ci/run of this cell (commit 9c57825, 2026-12-25, 8.5
minutes) then failed the overdrive recovery row at tt: 600 ns, the end of
the bench's window, against 100 ns and 66.25 ns with the poly cell. After
the overdrive the servo's output must move back through its 2 pF from a
0.6 uA tail. On the schematic the recovery took 517.5 ns with 0.5 pF and
302.5 ns with 0.2 pF (``signoff sim signoff/arita.toml recovery --corner tt
--schematic``), so the OTA's current limits it as much as the capacitor.
With the recovery, the crossing bandwidth and the model's mismatch row
missed, the amplifier keeps the poly cell of section 34, whose every CI row
but the f0 step is met. The servoed triode is the route to finish: more
OTA current with a smaller capacitor for the recovery, larger triode and
servo input devices for the mismatch, and a weaker node-1 shunt for the
crossing bandwidth.

39 Cascode gate of the linear tank at ss and 85 C
================================================

The real part of tank 2's active inductor went negative at slow transistors,
85 C and typical res and cap, a corner that neither the locked corners nor
the crossings held (they take ss at 85 C only with res and cap both high or
both low). ``signoff/arita_hot.toml`` now runs tank_re_lin and ai_re at
ss_1v7_85 and ss_1v9_85 with a limit of 0 ohm, and on the cells before the
fix it failed (every cell extracted, ``signoff sim signoff/arita_hot.toml
BENCH --corner C``, 2026-12-25).

+----------------------------------------------+-------------------+-------------------+
| Least Re(Z), 10 MHz to 2 GHz, every code     | ss_1v7_85         | ss_1v9_85         |
+==============================================+===================+===================+
| tank_re_lin, linear tank on its own bias     | -3.72 (gm 5)      | -7.20 (gm 5)      |
+----------------------------------------------+-------------------+-------------------+
| ai_re, linear tank driven by gm_mid          | 3.44              | -1.59 (gm 5)      |
+----------------------------------------------+-------------------+-------------------+
| ai_re, tank 1 alone and with gm_in           | 3.36 and 3.43     | 3.27 and 3.32     |
+----------------------------------------------+-------------------+-------------------+

Cause: tank 2's pfet cascode gate (pcas) is not an AC ground in the band.
The pin comes from arita_tank_bias with 0.5 pF behind 21 kohm, and the 800
um source cascode Xp_sc has 0.68 pF of gate at 380 uA (an operating point
of the device alone at tt), so the pin follows Xp_sc's source and with it
the tank. The node-1 load cascode Xp_lc sits on the same pin, so it hands
node 1 a current in phase with the tank, a path beside the pair that adds a
negative conductance to the inductor. Slow transistors at 85 C leave the
lead and lag cancellation of section 34 no margin for it. Three trials
placed the cause, each on tank_re_lin at ss_1v7_85 and ss_1v9_85 with every
cell extracted. Extra capacitance from the pin to vdd in the bench, of 1, 2
and 4 pF, gave 6.52 and 4.20, 7.73 and 6.21, and 8.30 and 7.37 ohm. With the
run's netlist edited and ngspice run on it directly, holding only Xp_sc's
gate (10 kohm from the pin, 2 pF to vdd) gave 8.59 and 8.27 ohm, and holding
only Xp_lc's gate the same way 7.68 and 7.40 ohm, so the path runs from one
cascode to the other through the shared pin.

Fix: two 22 um MIMs (2 pF) from pcas to vdd in arita_tank_lin, drawn right
of the pfet rows with their bottom plates on the source row's ring. The cell
passes DRC in Magic and KLayout, LVS and extraction (``signoff run
signoff/arita_tank_lin.toml --only drc,lvs,pex``), with 21200 um2 against
18400.8 um2. Tank 1's cascode is 480 um on the same 0.5 pF and stays
positive at these corners, so arita_tank and arita_tank_bias are unchanged.
With the cell extracted, tank_re_lin gives 7.78 and 6.32 ohm at ss_1v7_85
and ss_1v9_85 and 9.54 ohm at tt (8.34 before), and ai_re's linear-tank
set-up 8.52 and 7.58 ohm. The same coupling set most of the crossing miss
that section 37 put down to the poly degeneration. At ss_1v7_85_rc_low
ai_re's linear-tank set-up now gives 5.65 ohm against -21.04 ohm
(``signoff sim runs/crossings.toml ai_re --corner ss_1v7_85_rc_low``), and
tank_re_lin gives -12.68 ohm against -57.8 ohm there and 7.15 ohm against
-2.11 ohm at tt_rc_low (through a configuration, not kept, that adds those
two crossings to signoff/arita_hot.toml). The tank alone at
ss_1v7_85_rc_low is still negative, which is the degeneration's move of g R
at low res. Tank 2's f0 step per gm code moved from 2.64, 2.90
and 2.15% to 2.17, 2.32 and 1.80% at tt, ss_1v7_m20 and ff_1v9_85.

The coupling had also raised stage 2's Q at tt. typ_ac at the nominal codes
puts stage 2 alone at 194.80 MHz with 32.69 MHz of bandwidth, against
187.87 and 27.24 MHz before, so its Q fell from 6.9 to 6.0. The trim picks
gm 4, ca 9 and cb 9 at tt (cb 6 before), the gain after trim is 37.84,
37.45 and 38.67 dB (39.19, 38.01 and 38.53 before), and the output 1 dB
point rose from 130.57 to 140.65 mV. AM-PM to the 1 dB input rose from 9.70
to 11.44 degrees, which misses the project's row of 10 degrees. The phase
against output amplitude barely changed (-9.5 and -9.8 degrees at 130 mV,
read between the sweep's levels), while the gain now falls more slowly with
level. That fits a negative conductance from the coupling that faded with
swing, so that the old cell lost Q, and with it gain and some phase lag, as
the level rose. Without it stage 2 compresses by detuning alone, and the
phase at the 1 dB point is then set by stage 2's offset from 200 MHz in its
own half-bandwidths. Stage 2's Q is held down by the tank's own parallel
loss (7.98 kohm in the model bench's fit at tt, against R2's 12.5 kohm), so
the stagger cannot widen by R2 alone.

Five attempts on AM-PM were run with p1db at tt, every cell extracted, on
2026-12-25 and 2026-12-26. Each change was made on a copy of the tree in
the cell and its extraction or at the top level, except the last two rows,
which edit the netlist of the p1db run above and run its command with that
run's settings outside signoff. None moved the phase or the 1 dB point far
enough.

+-----------------------------------------------------------+--------------+-----------+
| Change, with the fix unless said                          | AM-PM (deg)  | 1 dB (mV) |
+===========================================================+==============+===========+
| Before the fix                                            | 9.70         | 130.57    |
+-----------------------------------------------------------+--------------+-----------+
| As drawn, 2 pF                                            | 11.44        | 140.65    |
+-----------------------------------------------------------+--------------+-----------+
| 1.0 pF and 1.5 pF in place of 2 pF                        | 10.93, 10.90 | 138.26,   |
|                                                           |              | 139.38    |
+-----------------------------------------------------------+--------------+-----------+
| Stagger MIM 0.1 pF larger, cb back to 6                   | 11.04        | 139.40    |
+-----------------------------------------------------------+--------------+-----------+
| R2 4% and 10% longer                                      | 11.18, 10.82 | 139.71,   |
|                                                           |              | 137.18    |
+-----------------------------------------------------------+--------------+-----------+
| R1 and R2 8%, 12% and 16% longer                          | 11.05,       | 138.06,   |
|                                                           | 10.87, 10.72 | 136.71,   |
|                                                           |              | 135.65    |
+-----------------------------------------------------------+--------------+-----------+
| Node-1 shunt at 400 kohm, and at 2 Mohm                   | 11.24, 10.35 | 137.89,   |
|                                                           |              | 144.00    |
+-----------------------------------------------------------+--------------+-----------+
| Shunt at 2 Mohm with R2 4% and 8% longer, and with R1 and | 10.09, 9.86, | 142.16,   |
| R2 8% longer                                              | 9.96         | 140.57,   |
|                                                           |              | 140.86    |
+-----------------------------------------------------------+--------------+-----------+
| Only Xp_sc's gate held, and only Xp_lc's                  | 14.41, 20.68 | 150.48,   |
|                                                           |              | 173.42    |
+-----------------------------------------------------------+--------------+-----------+
| Tank 2's current 1.25 and 1.5 times, same density, C1     | 13.96, 18.54 | 153.70,   |
| scaled with it                                            |              | 173.12    |
+-----------------------------------------------------------+--------------+-----------+

Two of the changes with the shunt at 2 Mohm met the row, by 0.14 and 0.04
degrees, but that shunt leaves the linear tank 2.15 and 1.20 ohm at
ss_1v7_85 and ss_1v9_85 on its own bias, and R2 8% longer alone breaks
arita_loads' own R2/R1 budget, so neither was taken.
A more linear tank 2 moves the 1 dB point out faster than it cuts the phase,
which the last two rows show. The cell keeps the 2 pF and the row is listed
in signoff/pending (am_pm_deg). A tank 2 with less parallel loss of its own,
so that the stagger can widen at 30 MHz, is the next step. The triode
degeneration of section 37 gave 8.39 degrees at 136.3 mV on the schematic.
