.. ==============================================================================
.. design_review.rst   Plan review findings and their tests
.. ==============================================================================

=======================
ARITA design review
=======================

1 Findings on the plan
======================

The plan was reviewed before design by working concrete cases through it.
Each finding is listed below with its severity, the fix that the design
carries and the test or run that covers it. "Now" means that the test runs
in CI on this design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A linear 3-bit gm DAC spans too little f0 to centre the slow and fast
       corners.
     - high
     - Exponential gm DAC, three chained mirrors with ratios r, r^2 and r^4
       (7/6, 15/11 and 13/7), 0.54 to 1.59 times the nominal current in
       steps of 10% to 13% in f0. Stagger MIM on tank 2 keeps both banks
       near mid-code.
     - Now: the trim bench prints gm_code, ca_code and cb_code beside the
       centre and bandwidth at every corner, and ``make crossings``
       (doc/crossings.rst) at the seven crossings.
   * - R2
     - Loss cancellation drives the inductor's real part negative below
       2 GHz.
     - high
     - No cancellation. Rs0 comes from node 1's conductance, and the loop's
       excess phase is nulled (section 2 below, case 1).
     - Now: ai_re at all 8 gm codes and 16 bank codes, gm code 0 first, at
       every corner. The model bench prints each tank's fitted Rs at the
       nominal codes at every corner.
   * - R3
     - A Q resistor returned into the pair's reference gate adds loss.
     - high
     - R1 and R2 sit in arita_loads and return to vq1 and vq2, each with its
       own MIM fed from vcm through res_high_po.
     - Now: the model bench fits each tank with its Q resistor attached and
       from its parts, and prints the largest difference near resonance
       (load_fit_err_pct), and model_gain_error_db holds at every corner.
   * - R4
     - Shared bias lines couple tank 2 back into tank 1.
     - medium
     - One current leg per block and tank, bias voltages made and decoupled
       in each block.
     - Now: the project's own row reverse_margin_db (typ_ac, at least
       30 dB) at every corner, the transmission from tank 2 back to tank 1
       below the forward path.
   * - R5
     - The inductor benches miss the driver's imbalance current, the bank
       loss hides a negative gyrator conductance, and the stability bench
       skips gm codes.
     - medium
     - ai_re takes the least of three set-ups (tank alone on its real
       bias, with arita_gm_in, with arita_gm_mid) and removes the bank's own
       admittance with an unbiased twin. stability runs all 8 gm codes at
       the four bank extremes.
     - Now: ai_re and stability at every corner.
   * - R6
     - No corner reaches the constant-gm headroom worst case.
     - medium
     - vcm carries I R from the bias resistor. pfet sources run near 0.15 V
       of overdrive.
     - Now: ``make crossings`` prints the pfet source and tail margins at
       the codes found (doc/crossings.rst).
   * - R7
     - A circuit with no bias current passes the edge rows.
     - medium
     - Start-up leg that conducts at DC. Every bench reads the reference
       current at its own operating point and withholds its figures below
       half the design value.
     - Now: the gate in every bench, and startup with both ramps at every
       corner, and the planted fault no_startup_leg, which fails startup_us.
   * - R8
     - Codes found at power-up lose the centre as the die warms.
     - medium
     - Re-trim rule in the datasheet.
     - Now: ``make retrim`` (doc/retrim.rst). It shows the centre rising
       with temperature, against the sign that this case assumed.
   * - R9
     - The stability bench takes minutes, not one.
     - medium
     - One deck loops the codes with alter. Each trim phase is one ngspice
       session.
     - Now: the run time of the whole sign-off, in the README with the run
       that measured it.
   * - R10
     - One Q resistor in the shared tank cell gives unequal damping.
     - medium
     - R2 is about 0.81 R1, both in arita_loads.
     - Now: typ_ac prints each stage's bandwidth and centre alone.

2 Second review
===============

Two more cases were found by reading the plan. Both held, and both are
carried in the tank cell.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - C1
     - A fixed resistor in series with C1 cannot null a loop lag that
       scales as 1/gm, so the inductor's real part goes negative at some gm
       codes below 2 GHz.
     - No series element on C1. A 28 fF MIM feeds the tank voltage forward
       into node 1, a lead of C_ff/gm1eff. The main lag is C_j/(4 gm1eff)
       on the pair's common-source node, so both follow the gm code and one
       fixed capacitor nulls the lag at every code. A smaller tail with more
       headroom cuts C_j.
     - ai_re at every gm and bank code and every corner.
   * - C2
     - The single vcm net carries tank 2's signal back into tank 1 through
       the pair's reference gate.
     - Each tank feeds its reference gate from vcm through its own
       res_high_po and a local MIM.
     - The tank block bench prints the share of the tank signal on the vcm
       pin, and the own row reverse_margin_db holds at every corner.

3 Review of the drawn tank, crossings and model
===============================================

The plan for the drawn tank, the crossings and the model was read again
against the landed netlists and their run records. Its findings are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - A few femtofarads of drawn wiring on the pair's common-source node
       take the inductor's least Re(Z) below zero in the dip under
       self-resonance.
     - high
     - Cff set for a small net lead with estimated wiring (5 fF on the
       common-source node, 3 fF on the cascode node, 15 fF on node 1), from
       28 to 35 fF, and checked again on the extracted tank. The Q
       resistors were raised by 20% to recover the Q that the lead costs.
       The layout keeps 7.4 fF on the common-source node and 3.5 fF on the
       cascode node (design notes, section 7).
     - Now: ai_re in signoff/arita.toml with the extracted tank in both
       instances at every corner, and tank_re in signoff/arita_tank.toml.
       The README gives the least Re(Z) before and after extraction.
   * - N2
     - A gm step of about 16.5% in f0 leaves the banks too little range for
       the difference between the tanks.
     - high
     - Exponential DAC stages 7/6, 15/11 and 13/7, steps of 10% to 12.6%
       in f0, nominal code still 4 (design notes, section 13).
     - Now: the trim bench prints ca_end_steps and cb_end_steps at every
       corner and for each of the 8 mismatch samples, and ``make
       crossings`` prints them at each crossing.
   * - N3
     - A model fitted from the ideal-bias block bench misses each corner's
       bias current.
     - high
     - The model's block runs use arita_bias and arita_tank_bias with the
       driving transconductor attached.
     - Now: the model bench at every corner prints the tank current and the
       untrimmed centre from its block runs beside the transistors', and
       model_gain_error_db holds there.
   * - N4
     - The compression target exceeds what the gyrator's current can carry.
     - medium
     - Three attempts, recorded in the design notes (sections 8 to 11). None
       reached 100 mV while holding the binding rows, so the stretch row
       stays listed with its best figure.
     - Now: p1db at tt prints tank 2's swing at compression. The block
       bench blk_compression tracks tank 2's resonance against amplitude.
   * - N5
     - The planned model fault cannot move the model row.
     - medium
     - The model fault is a top-level slip that block runs cannot see: the
       stage loads wired crossed (tank 1 gets R2 and the stagger MIM). The
       model with the two loads exchanged puts the midband gain at 23.7 dB
       against 28.7 dB at tt. The slip closes no loop, so no loop phase
       enters the estimate.
     - Now: the [[fault]] loads_swapped in signoff/arita.toml, declared on
       model_gain_error_db.

4 Repairs from the first cut's records
======================================

Reading the first cut's netlists and run records gave seven repairs. Each
is listed with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - F1
     - The untrimmed centre of the 8 mismatch samples at tt spread from
       -10.3% to +8.4%.
     - Larger beta-multiplier devices, mirrors and DAC units, and more
       units in the transconductors' pfet mirror paths (design notes,
       section 12).
     - The row centre_mismatch_mhz (8 samples) and the trim bench's
       fc_untrimmed_err_pct for each sample.
   * - F2
     - The least Re(Z) was 1.25 ohm at tt and 0.93 ohm at ss_1v7_m20 in
       the tank block bench, too thin for drawn wiring.
     - As N1.
     - As N1.
   * - F3
     - The trim pick traded 2.5 MHz of bandwidth margin for 1.8 MHz of
       centre.
     - The pick keeps the larger of the two smallest margins, each a share
       of its window (+-4 MHz about 200 MHz, +-6 MHz about 30 MHz).
     - tests/test_search.py, with a case where the old and new costs
       disagree.
   * - F4
     - ``make typ`` ran Python without building the private environment.
     - typ depends on the environment, as trim does.
     - ``make typ`` from a clean clone.
   * - F5
     - Output compression was 36.6 mV against the stretch row's 100 mV.
     - As N4.
     - As N4.
   * - F6
     - The pfet source's margin was thin at gm code 7 at the slow corner.
     - None in the circuit. The margins are printed at the chosen code.
     - ``make crossings`` (doc/crossings.rst).
   * - F7
     - A gm step of 16.5% in f0 with +-11% banks.
     - As N2.
     - As N2.

5 Review of the whole-range plan
================================

The plan for one trim over the whole range, and for a linear second tank,
was reviewed against the drawn design's run records. Its findings are
listed below. N9 and N10 belong to the linear second tank, whose first cut
is drawn but not yet in the amplifier, so their tests are partial.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N6
     - A held-code drift of +-0.03 %/K moves tt_rc_high's trimmed centre
       from 201.21 to 204.7 MHz between 27 C and 85 C, so one trim cannot
       hold 200 MHz +-2% with the trim's own residual.
     - high
     - The goal is a held-code excursion of at most 1.2% from a trim at
       -20 C, 27 C or 85 C to anywhere in the range. The bias reference
       got a temperature term (N7). Met at tt (at most 0.63%), missed at
       the hot and cold crossings (4.63% and 8.10%), so the datasheet keeps
       a re-trim rule (design notes, section 17, three attempts).
     - ``make retrim`` (doc/retrim.rst) trims at -20 C, 27 C and 85 C at
       tt and the hot and cold crossings and prints each trim's largest
       excursion. The miss is listed in signoff/pending.
   * - N7
     - res_high_po's body rises about 0.05 %/K, so a resistor of the
       opposite coefficient in the core makes the drift worse.
     - high
     - 69% of the beta multiplier's core resistance is n-diffusion
       (res_generic_nd), so the core current falls as the die warms and
       the tank devices' gm at a fixed code holds at tt (design notes,
       section 17). 85% over-corrected. The generic resistor has no
       mismatch term in these models, which the cell states.
     - ``make retrim``, ``make crossings`` (saturation margins at every
       crossing) and the bench blk_temp, which prints the core and tank
       gm against temperature.
   * - N8
     - With +-11% banks no DAC span keeps the gm code off its stops with
       the banks two codes from theirs at the 27 C crossings.
     - high
     - Banks of about +-13% (5.5 um units, 10 um of switch a unit, fixed
       MIM 11.3 um) and DAC stages 9/16 or 17/16, 13/13 or 18/13 and 11/11
       or 13/11, nominal gm code still 4 (design notes, section 19). Cff
       was raised to 4.2 um for the inductor's real part at
       ss_1v7_85_rc_low and the Q resistors by 10% for the gain at
       ff_1v9_m20_rc_high (sections 20 and 21).
     - ``make crossings`` (doc/crossings.rst) with 8 fixed-seed mismatch
       samples at every crossing, which prints every sample's codes and
       distance to the stops and judges the goals.
   * - N9
     - A degenerated tank 2 raises the noise at ss_1v7_m20 to about 22.5
       to 24.3 nV/rtHz.
     - high
     - gm_mid is to rise by about the degeneration factor, and tank 2's
       noise is to be budgeted from the model's split before the cell is
       drawn.
     - Now: the row noise_cold_nv (at most 16 nV/rtHz at ss_1v7_m20)
       with arita_tank_lin as tank 2 and gm_mid at 2.2 mS, 11.07 nV/rtHz
       after trim there. The model bench's noise split at ss_1v7_m20 puts
       3.35 nV/rtHz of 11.27 at the input from tank 2 (design notes,
       section 36).
   * - N10
     - A degenerated tank 2 moves its f0 about 7% a gm step against tank
       1's 10.6%, so cb reaches its stop at ss_1v7_m20.
     - medium
     - Tank 2 is to get its own DAC chain on the same pins or switched
       degeneration segments.
     - Now: the row tank2_f0_step_pct (f0_step at every corner), missed
       at 2.64% at tt and listed in signoff/pending, and ``make
       crossings`` (doc/crossings.rst), where cb stays two or more codes
       from its stops at every crossing's nominal trim (design notes,
       sections 36 and 37).

6 Review of the linear second tank and the trim mode
=====================================================

The plans for a linear second tank and for a trim driven by an on-chip phase
detector were reviewed by hand calculation against the built design. The
findings are listed below. N11 to N13 belong to the linear second tank,
which is now tank 2 of the amplifier, and each has its test. N15 to N19
belong to the trim mode, which is not built, so they have no test yet. N14
is covered now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N11
     - M4 at 360 uA with L near 400 nH swings about 0.73 of its bias at
       126 mV on t2, so gm2 falls about 5% and the 1 dB point lands near
       61 mV.
     - high
     - L and M4's current are to be sized together so that gm1 and gm2
       fall by at most 2.5% together at 126 mV on t2.
     - Now: blk_compression (``signoff sim signoff/arita.toml
       blk_compression --corner tt --schematic``) prints gm1's and gm2's
       change at each level at the codes of its own trim. With
       arita_tank_lin as tank 2, gm1 and gm2 fell 0.78% and 1.24% at
       127.4 mV on t2 (design notes, section 36).
   * - N12
     - A fixed degeneration resistor leaves a third of the source-node lag
       at gm code 0 (Re(Z) -34.9 ohm) and moves tank 2's f0 step per gm
       code 1.55% off tank 1's.
     - high
     - The degeneration is to scale as 1/g with the gm code, by segments
       switched from the gm pins or a triode device biased from the tank's
       own leg.
     - Partly now: the row inductor_re_margin_ohm (at least 2.5 ohm from
       ai_re at every code and corner, with arita_tank_lin driven by
       gm_mid in its third set-up), the row tank_lin_re_ohm (tank_re_lin
       on the drawn arita_tank_lin, signoff/arita_tank_lin.toml) and the
       row tank2_f0_step_pct, which is missed (design notes, sections 37
       and 38).
       Not built yet: the planted fault with the segments in the wrong
       order, which waits for that row to be met.
   * - N13
     - At tt and gm code 7 a tank 2 with M4 at 360 to 500 uA and gm_mid at
       2.2 mS takes 5.56 to 6.07 mW.
     - medium
     - The power ceiling is 5.5 mW at the trimmed codes and 7 mW at gm code
       7, with tank 2 on the shared DAC chain.
     - Now: the rows power_trimmed_mw and power_gm7_mw from the trim bench
       at tt, 4.06 and 5.17 mW with arita_tank_lin as tank 2 (``signoff
       sim signoff/arita.toml trim --corner tt``, 2026-12-25).
   * - N14
     - Compression read at the nominal codes reads high, because stage 2
       sits nearer 200 MHz there than at the trimmed stagger.
     - high
     - p1db, blk_compression and the overdrive recovery run their own trim
       search and read their figures at the codes it finds. The
       nominal-code compression is printed beside as an extra.
     - Now: the p1db bench prints its codes with op1db_mv and
       op1db_nominal_mv, and tests/test_compression.py checks that each
       bench's deck carries the codes that the trim search returned.
   * - N15
     - A one-bit search always rounds to one side, so the gm code can land
       a whole step from make trim's.
     - high
     - The gm search holds ca half a gm step from mid, and each bank's code
       is the midpoint of its boundary pair.
     - Not built yet: the trim mode and ``make hosttrim``.
   * - N16
     - Node 1 is not in quadrature with the stage input at resonance, and a
       tap on one input only adds 5 to 10 degrees of lag.
     - high
     - Identical taps and loads on both detector inputs, and a fixed offset
       for each tank from an AC run at resonance.
     - Not built yet: the trim mode. A recorded AC run of a3ff32d put the
       90-degree crossing 0.00% to 0.14% above tank 1's peak and 0.25% to
       0.41% above tank 2's.
   * - N17
     - A fixed stagger unit does not give a fixed stagger ratio across the
       bank codes.
     - medium
     - No stagger units. Each tank is trimmed to resonance and the stagger
       applied as a count of bank codes from the bank law.
     - Not built yet: the trim mode and ``make hosttrim``.
   * - N18
     - At the trim level tank 2 is already detuned by its own swing.
     - high
     - The linear second tank comes first, the trim runs at 1 mV at the
       source, and the codes must hold from 0.25 mV to 2 mV.
     - Not built yet: the trim mode and the linear second tank.
   * - N19
     - The detector-driven search does not fit in CI.
     - medium
     - CI checks the decision at each tank's resonance code and one code
       either side in short transients, and the whole search runs in
       ``make hosttrim``.
     - Not built yet: the trim mode.
   * - N20
     - Tank 2's cascode gate (0.5 pF behind 21 kohm) follows the tank, and
       Re(Z) falls to -7.2 ohm at ss, 85 C.
     - high
     - 2 pF from pcas to vdd in arita_tank_lin.
     - Now: signoff/arita_hot.toml (tank_re_lin, ai_re).
   * - N21
     - Held codes from ff_1v9_85 leave 200 MHz +-2% when the supply falls
       to 1.7 V; the re-trim rule named only temperature.
     - medium
     - The datasheet and README name supply moves.
     - Run: trim at ff_1v9_85, vdd 1.7 V, codes held.
