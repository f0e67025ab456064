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
     - Step 0.01, 1.44 and 2.35 ps at codes 1, 3 and 5, over the 1 ps aimed at; gain
       +0.45%, +1.55%, +0.54% over +-25 to 100 ps (core bench, bias fixture). The local
       slope between -1 and +1 ps is 9.8% high at code 3. Both are listed in
       signoff/pending.
   * - 2
     - Gating skew between two threshold crossings, 20 to 30 ps over corners.
     - Serious
     - Both halves start at their own edge and stop at the same both-high edge, so the
       skew of that edge cancels in the difference.
     - Core bench at tt, ss and ff
     - tt as in row 1. ss (1.62 V, -40 C): gain +0.84%, +0.62%, +0.10% and step 0.28,
       0.97, 1.78 ps at codes 1, 3 and 5. ff (1.98 V, 85 C): gain -0.96%, +1.78%,
       +0.83% and step -0.48, 0.65, 0.96 ps
   * - 3
     - Starve drains moving kick Vctrl, so a replica firing alone runs at another
       current than A and B firing together.
     - Serious
     - Steering keeps the starve drains still until a half has fired, and a clamp holds X
       near 0.5 V after firing, so no starve device leaves saturation.
     - Replica bench (``make block-replica``): the Vctrl step across a replica firing and
       across A and B firing together, Vctrl held on 1.02 pF; loop bench (lock residual)
     - Vctrl step 0.0006 mV for the replicas and 0.0013 mV for A and B together (tt);
       0.0003 and 0.0004 mV (ss), 0.008 and 0.003 mV (ff). Lock residual 1 ps (loop
       bench, tt, before junction areas were added)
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
     - C fires 0.38 ps after D (tt), -0.13 ps (ss), 0.72 ps (ff), on a 1.9 to 2.6 ns
       replica delay: under 0.04% of the delay
   * - 6
     - The gain budget used the whole 3% at setting 2.5.
     - Serious
     - Budget at the worst code, starves and DAC diodes from one L=4 unit.
     - function and gain_error rows at every corner; 30-seed gain run
     - See the results table in the README; the 30-seed gain run is not run yet
   * - 7
     - PD before the first READY, or EN with PD high, woke into tracking uncalibrated.
     - Serious
     - Calibrated flag; PD before it disconnects the preset and forces a full
       calibration; EN rising waits for PD low.
     - Logic bench (``make logic-test``); whole-circuit decks review_search (PD at SAR
       step 3, 10 us of sleep) and review_enable (EN rising during PD), ``make review``
     - Logic bench: failures = 0. Decks at tt: READY stays low and the preset stays off
       through the sleep; wake connects the preset and runs the whole calibration, with
       READY 4.75 us (search case) and 4.65 us (enable case) after PD falls, and the gain
       at code 3 is 2.28% high after it in both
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
     - Logic bench: failures = 0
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
     - Not fixed yet. The gain DAC's mismatch alone gave a ratio sigma near 1.5% in an
       8-seed trial at tt, because each DAC has one diode unit and W=4, L=2 legs.
     - Still open, listed in signoff/pending (gain mismatch run)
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
       KICKS_ROW
   * - 17
     - The gain DACs' 8 um2 legs and single 20 um2 diodes gave a gain sigma of 0.7 to 1.1%.
     - Serious
     - One array of seven 56 um2 legs at gm/ID 5 for both DACs, each diode four starve
       units at the starve current, legs opened in sleep while VLEG stays biased.
     - DAC bench: gain sigma from the kit's threshold mismatch 0.23, 0.31 and 0.33% at
       n = 1, 3 and 5 (tt, legs and diodes together). MISMATCH_ROW
   * - 18
     - The first pair after a code change was 18% (tt) to 19% (ff) off while READY was
       high.
     - Serious
     - READY drops for the cycle after a new code is accepted; the gain DAC settles to
       0.3% within 146 ns at every corner, inside the 320 ns to the next pair.
     - Amplify bench, row code_change (first pairs with READY high that miss 3%), every
       corner; logic bench (failures = 0); DAC bench: 119, 105 and 139 ns from code 1 to 5
       (tt, ss, ff). CODE_CHANGE_ROW
   * - 19
     - The planned model fault could not fail a row, and the gain DAC's amplifier and the
       pump's servo had no stability row.
     - Serious
     - Stability bench with Tian's probe at port pairs that tda_top joins; the model fault
       is one unit off a DAC leg, built with the model.
     - Stability bench, rows dac_stability and servo_stability: STABILITY_ROW. The
       model fault is not built yet (listed in signoff/pending, model).
   * - 20
     - CI could not stay near 30 minutes with a separate 30-seed gain bench, the model
       and the extracted halves.
     - Serious
     - The offset bench fits the gain on the same 30 seeds (row gain_mismatch); the
       30-seed runs at other codes and the crossings are make targets.
     - CI time in the README: CI_ROW
   * - 21
     - The power-down current counted the bench's own IBIAS source (10 of 14 uA).
     - Minor
     - Every bench feeds IBIAS from its own supply.
     - Sleep bench, current by block (doc/analysis.rst): 4.6 uA at ff and 85 C, of which
       2.5 uA in tda_core's short-channel buffers and 1.2 uA in the halves. PD_ROW
   * - 22
     - The reference DAC steered five idle legs (25 uA) to VSS all the time.
     - Minor
     - The reference keeps only its two legs, and the gain legs are a thermometer of five
       units, so at most four legs (80 uA) are dumped.
     - DAC bench: reference current 40.1 uA (tt)
