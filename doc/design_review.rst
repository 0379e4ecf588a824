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
carries and the test or run that covers it. "Now" means the test runs in CI
on this design; "later" means the part that shows it is not built yet, and
the item stands in signoff/pending.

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
       centre and bandwidth at every corner. Later: the crossing runs.
   * - R2
     - Loss cancellation drives the inductor's real part negative below
       2 GHz.
     - high
     - No cancellation. Rs0 comes from node 1's conductance, and the loop's
       excess phase is nulled (section 2 below, case 1).
     - Now: ai_re at all 8 gm codes and 16 bank codes, gm code 0 first, at
       every corner. Later: the model's fitted Rs(f).
   * - R3
     - A Q resistor returned into the pair's reference gate adds loss.
     - high
     - R1 and R2 sit in arita_loads and return to vq1 and vq2, each with its
       own MIM fed from vcm through res_high_po.
     - Later: the model bench, fitting the tank with and without its load.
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
     - Later: the crossing runs of each block's shortest bench.
   * - R7
     - A circuit with no bias current passes the edge rows.
     - medium
     - Start-up leg that conducts at DC. Every bench reads the reference
       current at its own operating point and withholds its figures below
       half the design value.
     - Now: the gate in every bench, and startup with both ramps at every
       corner. Later: the planted fault that removes the start-up leg.
   * - R8
     - Codes found at power-up lose the centre as the die warms.
     - medium
     - Re-trim rule in the datasheet.
     - Later: the recorded run that trims at 27 C and measures at -20 C and
       85 C.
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
