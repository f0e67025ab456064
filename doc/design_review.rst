Design review
=============

The plan was reviewed before design work, and again afterwards, from the specification and
the plan alone. Each fault that the reviews showed with a failing case is a row below, with the fix that the design now carries and the bench or run that covers it. The
figure is from the schematic at the typical corner and names its run; "not run yet" says
which part of the project will run it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 20 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 1
     - Switched starve currents put charge on X: a step at zero input of tens of ps.
     - Serious
     - Starve currents run all the time and are steered. The digitally controlled
       current is turned away by one both-high edge common to both halves, and every
       middle node starts at its working voltage.
     - Core bench (``make block-core``), codes 1, 3 and 5; gain_error and linearity rows
     - Step -0.08, 0.93 and 1.05 ps at codes 1, 3 and 5; gain +0.90%, +1.57%, -2.02%
       over +-25 to 100 ps (core bench, bias fixture, tt, schematic, 4 ps largest step,
       resolution 0.045 ps). The local slope over -2 to +2 ps is 3.3% high at code 3.
       Both are over their aims and listed in signoff/pending (core-local-slope).
   * - 2
     - Gating skew between two threshold crossings, 20 to 30 ps over corners.
     - Serious
     - Both halves start at their own edge and stop at the same both-high edge, so the
       skew of that edge cancels in the difference.
     - Core bench at tt, ss and ff
     - tt as in row 1. ss (1.62 V, -40 C): gain +1.91%, +1.17%, -0.61% and step 0.26,
       0.64, 1.01 ps at codes 1, 3 and 5. ff (1.98 V, 85 C): gain -0.77%, +1.81%,
       -3.19% and step -0.39, 1.02, 1.19 ps (core bench, schematic)
   * - 3
     - Starve drains moving kick Vctrl, so a replica firing alone runs at another
       current than A and B firing together.
     - Serious
     - A cascode holds every starve drain, and a fired stage turns the currents to
       their dumps after a half fires (finding 16).
     - Kicks bench (``make block-kicks``) in the real cycle, which replaced the replica
       bench's short-pulse figures (those read 0.0006 mV where the whole circuit moved
       1.6 mV); loop bench (lock residual)
     - See finding 16. Lock residual 0 ps (tt), 1 ps (ss), 2 ps (ff), loop bench,
       extracted halves, signoff run of e048c11
   * - 4
     - vgain and vref kicked by tens of mV per start.
     - Serious
     - Steering, a 0.5 pF bypass and an amplifier-closed diode in each gain DAC.
     - DAC bench (``make block-dac``); replica bench (kicks on a diode fixture with
       0.5 pF)
     - DAC bench: VGAIN step 1.34 mV for a 0.4 V drain step; code 3 to 1 settles in
       207 ns. Replica bench: VGAIN moves at most 0.65 mV as A and B fire (0.80 ss,
       0.71 ff); VREF at most 3.2 mV as D fires (1.1 ss, 7.6 ff), mostly after the
       ramp: its mean over the ramp moves -0.08 mV (-0.10 ss, -0.10 ff)
   * - 5
     - Unequal loads on the replica outputs set Ic 0.5 to 1% high.
     - Serious
     - Separate, identical buffers for the PFD and the comparator on each replica, with a
       dummy for the comparator's complement input.
     - Replica bench (``make block-replica``): C against D at equal current
     - Replica bench in the real cycle (schematic): C against D -3.2 ps (tt), +4.7 ps
       (ss), -0.3 ps (ff), 0.02 to 0.31% of tc. Halves bench on the extracted halves:
       -9.2 ps (tt), -3.0 ps (ss), -6.3 ps (ff), up to 0.45% of tc
   * - 6
     - The gain budget used the whole 3% at setting 2.5.
     - Serious
     - Budget at the worst code, starves and DAC diodes from one L=4 unit.
     - function and gain_error rows at every corner; gain_mismatch row
     - Worst code 1.71% (tt), 1.44% (ss), 2.61% (ff), extracted halves (README); the
       gain over mismatch misses (finding 17)
   * - 7
     - PD before the first READY, or EN with PD high, woke into tracking uncalibrated.
     - Serious
     - Calibrated flag; PD before it disconnects the preset and forces a full
       calibration; EN rising waits for PD low.
     - Logic bench (``make logic-test``); whole-circuit decks review_search (PD at SAR
       step 3, 10 us of sleep) and review_enable (EN rising during PD), ``make review``
     - Logic bench: failures = 0. Decks at tt (work tree of a0348fa, extracted halves):
       READY stays low and the preset stays off through the sleep; wake connects the
       preset and runs the whole calibration, with READY 4.75 us (search case) and 4.65 us
       (enable case) after PD falls, and the gain at code 3 is 1.25% high after it in both
   * - 8
     - PD cut the bias before the hold switch opened.
     - Serious
     - Every power-down action follows the synchronised PD in order.
     - Logic bench; wake bench prints vctrl_entry_step_mv
     - Logic bench: failures = 0. Vctrl moves -0.002 mV (ss) and -0.003 mV (ff) from
       before PD to the open hold switch, and -0.013 mV (ss) and -0.080 mV (ff) across the
       whole 100 us sleep (wake bench, 85 C, CI run of 3e12f4f)
   * - 9
     - The logic stayed clocked in power-down (2.5 uA).
     - Minor
     - The logic gates its own clock in power-down.
     - pd_current row
     - 14.0 uA at ff and 85 C against the 1 uA stretch row (wake bench, CI run of
       3e12f4f); the largest share is not found yet
   * - 10
     - GAIN sampled asynchronously could load a code that was neither old nor new.
     - Minor
     - A code is accepted after two equal samples.
     - Logic bench; amplify bench changes the code at a CLK fall seven times
     - Logic bench around the model (bench logic): failures = 0; it changes GAIN away
       from the falls only (see B3)
   * - 11
     - The first SAR trial starts Cloop from 0 V.
     - Minor
     - The preset is connected at the first trial code from EN, and the first trial is
       held two cycles.
     - startup rows at the slow corner
     - Preset bench: VCTRL settles from 0 V in 40 ns (tt) and 117 ns (ss)
   * - 12
     - The wake run is 107 us of circuit time.
     - Minor
     - Counted in the CI time.
     - CI time in the README
     - 32 minutes of CI on 8 cores, of which the wake bench took 18 to 19 minutes a corner
       alongside the others (CI run of 3e12f4f, README)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 28 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 13
     - A sleep far longer than 100 us lets Vctrl droop, and wake skips the SAR.
     - Serious
     - The logic counts CLK cycles in power-down; past 1024 cycles (204.8 us) it clears
       the calibrated flag, so wake runs the whole calibration.
     - Logic bench: 1100 cycles of power-down recalibrates fully (failures = 0)
   * - 14
     - The gain budget leaves no room for mismatch.
     - Serious
     - The gain DAC was rebuilt for matching (finding 17), and a row of the project's own,
       gain_mismatch, holds mean plus and minus three sigma of 30 seeds to +-3%.
     - Offset bench, row gain_mismatch: -1.68 to 6.88% (tt, extracted halves), missed and
       listed in signoff/pending; the DAC's own share is 0.31% sigma at code 3
   * - 15
     - The 200 start-up and wake records on the model are in no bench.
     - Serious
     - Not built yet: the model does not exist.
     - Listed in signoff/pending (model)

Third review
------------

The third review read the first whole circuit, its benches and its CI figures.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 28 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 16
     - After a half fired, X fell to the clamp and pulled its starve drains with it; the
       starve gates stepped Vctrl by 1.6 and 3.0 mV and vref by 3 mV, and the steps lasted
       through the next ramp.
     - Serious
     - A cascode under each starve group (VCASCODE), and a fired stage that turns both
       currents to their dumps, then cuts the X side and pulls X down.
     - Kicks bench (``make block-kicks``), real cycle and loads, schematic. The old cell
       gave 2.17, 0.94 and 1.63 mV (Vctrl, vgain, vref, tt) and 4.40, 0.90, 0.94 mV (ff).
       The new cell: 0.020, 0.065, 0.013 mV (tt); 0.023, 0.051, 0.010 mV (ff); at ss and
       code 5, with the In cascode at W=16, 0.125, 0.275, 0.038 mV, over the 0.1 mV budget
       and listed in signoff/pending (bias-kicks). doc/analysis.rst, Bias kicks
   * - 17
     - The gain DACs' 8 um2 legs and single 20 um2 diodes gave a gain sigma of 0.7 to 1.1%.
     - Serious
     - One array of seven 56 um2 legs at gm/ID 5 for both DACs, each diode four starve
       units at the starve current, legs opened in sleep while VLEG stays biased.
     - DAC bench: gain sigma from the kit's threshold mismatch 0.23, 0.31 and 0.33% at
       n = 1, 3 and 5 (tt, legs and diodes together). Offset bench, row gain_mismatch (30 seeds, tt, extracted halves): -1.68 to
       6.88% on the first drawn cell, -2.17 to 5.76% with the replicas' larger threshold
       stages (signoff run of be5bd52), missed and listed in signoff/pending; gain table
       (doc/analysis.rst, Mismatch); the recorded run at codes 1 and 5 is in
       doc/analysis.rst
   * - 18
     - The first pair after a code change was 18% (tt) to 19% (ff) off while READY was
       high.
     - Serious
     - READY drops for the cycle after a new code is accepted; the gain DAC settles to
       0.3% within 146 ns at every corner, inside the 320 ns to the next pair.
     - Amplify bench, row code_change (first pairs with READY high that miss 3%), every
       corner; logic bench (failures = 0); DAC bench: 119, 105 and 139 ns from code 1 to 5
       (tt, ss, ff). Row code_change met at every corner (signoff run of be5bd52, extracted halves)
   * - 19
     - The planned model fault could not fail a row, and the gain DAC's amplifier and the
       pump's servo had no stability row.
     - Serious
     - Stability bench with Tian's probe at port pairs that tda_top joins; the model fault
       is one unit off a DAC leg, built with the model.
     - Stability bench, rows dac_stability and servo_stability: gain DAC 69.4, 85.4 and 55.8 degrees, pump servo 75.6, 75.7 and 74.8
       degrees (tt, ss, ff, signoff runs of e048c11 and be5bd52). The
       model fault dac_unit_off (one unit off the gain DAC's second leg) fails the
       model's records: 182 of the 200 records at tt on its extraction (model
       bench), against none without it.
   * - 20
     - CI could not stay near 30 minutes with a separate 30-seed gain bench, the model
       and the extracted halves.
     - Serious
     - The offset bench fits the gain on the same 30 seeds (row gain_mismatch); the
       30-seed runs at other codes and the crossings are make targets.
     - CI time in the README: 40 minutes on 8 cores (clean-clone run of 84432dd, before
       the model bench), over the 30 aimed at; amplify is the critical path at 40 to 47
       minutes a corner. No CI run with the model bench and its fault has finished yet
   * - 21
     - The power-down current counted the bench's own IBIAS source (10 of 14 uA).
     - Minor
     - Every bench feeds IBIAS from its own supply.
     - Sleep bench, current by block (doc/analysis.rst): 4.6 uA at ff and 85 C, of which
       2.5 uA in tda_core's short-channel buffers and 1.2 uA in the halves. Wake bench at the VDD pin: 4.57 uA on the first drawn cell and 6.84 uA
       with the replicas' larger threshold stages (ff, 85 C, extracted halves, signoff run
       of be5bd52), against the 1 uA stretch row
   * - 22
     - The reference DAC steered five idle legs (25 uA) to VSS all the time.
     - Minor
     - The reference keeps only its two legs, and the gain legs are a thermometer of five
       units, so at most four legs (80 uA) are dumped.
     - DAC bench: reference current 40.1 uA (tt)

Fourth review
-------------

Only finding 23 of this review has a row so far.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 20 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 23
     - Power judged at code 3, VDD pin only. Codes 4 and 5 drew 1.579 and 1.651 mW.
     - Serious
     - Preset legs stop once the pump tracks (115 uA).
     - Rows power and power_every_code, worst code
     - 1.444 mW, code 5, VDD and IBIAS (amplify, tt, extracted)

Found while building
--------------------

Faults that the benches showed in the built circuit, outside the reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 20 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - B1
     - The control logic's gated flops were never reset when EN started low without a
       falling edge: READY stayed unknown, the calibrated flag was never set, and every
       wake ran the whole calibration (wake 2.16 us at ss, 85 C).
     - Serious
     - The clock gate is open while EN is low, so every CLK fall applies the reset.
     - Logic bench (a second copy whose EN starts low with no edge); wake block bench
       (``make block-wake CORNER=ss_hot``: search at wake, READY level at the logic); wake row
     - Logic bench 0 failures (5 without the fix). Wake 1.16 us at ss and 0.96 us at ff,
       85 C (wake bench, extracted halves, branch run before the merge); first tracking
       step +0.37 mV at ss, 85 C (wake block bench, schematic)
   * - B2
     - The replica loop turned timing mismatch between replicas C and D into an Ic error:
       their short threshold-stage PMOS and W=1 tie switches gave 1.1% of gain sigma, and
       C and D ran on cascodes of different widths.
     - Serious
     - Threshold stage at four times the area, tie switches at L=0.5, the Ic cascode as
       wide as the In one.
     - Gain table (``python3 tools/offset_table.py --table gain``); offset bench, rows
       offset and gain_mismatch; replica bench
     - Table 1.145% to 0.52% (schematic); 30 seeds (extracted): gain -1.68 to 6.88% to
       -2.17 to 5.76%, offset 13.6 to 7.26 ps; replica skew -3.7 to -0.5 ps (tt). Both rows
       still missed: the drawn halves double the halves' gain sigma (1.01% against 0.53%,
       8 seeds), cause not found
   * - B3
     - The control logic loads n when the unsynchronised GAIN equals its last sample. If
       GAIN changes once, then again right at the CLK fall one cycle later, that compare
       can resolve differently in each bit of n and in the settle count, loading a code
       that is neither the old nor the new one for a cycle with READY high.
     - Minor
     - None yet: compare two registered samples instead of the pin. Listed in
       signoff/pending (gain-sampling).
     - Not covered: the logic bench changes GAIN away from the falls, and Icarus has no
       metastability
     - Found while constraining the OpenROAD flow (the SDC bounds the skew between GAIN
       bits to 10 ns); no failing run
