Real-number model
=================

Design
------

model/tda_model.sv has the macro's pins (VDD, VSS and IBIAS as logic levels: 1 when the
supply is up and the bias current is fed) and runs rtl/tda_ctrl.sv unchanged inside.
Its body follows the design's equations:

* Each amplifying half integrates its node X down from VDD. Its own input edge steers Ic
  and In = n units onto X; the both-high edge, ``t_both`` after the later input, steers In
  away. The half fires once X has lost the charge ``cx (vdd - vm)``, and its output rises
  ``t_fixed`` later. In the linear range the outputs are ``(1 + In/Ic) dTin`` apart;
  beyond it the leading half fires on Ic + In alone and the transfer goes on with slope 1.
* At each launch, replica C fires after Ic has taken the same charge, and replica D after
  Iref. While tracking, the charge pump moves Vctrl once a cycle by a share ``alpha`` of
  the timing error, through the local slope of C's delay against Vctrl, and the loop
  settles where C fires ``lock_offset`` after D.
* While the search runs, the preset drives Vctrl towards its level at the trial code with
  time constant ``preset_tau``, and the comparator reports "Vctrl too low" when C fires
  more than ``cmp_offset`` after D. A replica that has not fired when CLK falls gives no
  decision and no pump step.
* With the hold switch open (power-down, and the cycles around the handover) Vctrl moves
  at the droop rate. EN low discharges it.

Parameters
----------

The model reads its parameters from a file, ``+model_params=FILE``. A missing file, a line
that is not ``name value``, an unknown, repeated or missing key, or an Ic table that does
not rise with Vctrl stops the simulation with a message (tests/test_model_params.py). The
model bench writes the file at each corner from block simulations through the corner's
models and the listed cells (model/extract.py); model/nominal.params is that file at tt,
written by ``make model-params``, and the logic bench runs on it.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Key
     - Meaning
     - Block simulation
   * - vdd_v, vm_v
     - Supply; X at the moment a half's threshold stage output crosses VDD/2
     - Corner; replica C at the lock point (sweep at lock)
   * - t_fixed_ns, cx_ff
     - Delay that is not the ramp of X; effective capacitance of X
     - Least-squares fit of replica C's delay against 1/Ic over the eight Vctrl points
   * - t_both_ns
     - Later input edge to the both-high edge
     - Zero-input pair at the lock point
   * - step_ps
     - Step at zero input: the lagging half fires this much later
     - Loop fixture at lock, code 3, pairs within +-5 ps
   * - vctrl_v_k, ic_ua_k, tc_ns_k
     - Ic of a half against Vctrl, and replica C's delay from launch there (tc against Ic)
     - Vctrl held from a stiff source over the preset's range and the lock point; Ic is the DC drain current of half A's starve group, read from the extracted halves' own devices
   * - in_ua_n, iref_ua
     - In(n) of the gain DAC at codes 1 to 5; In(2) of the reference DAC
     - DC drain currents of half A's and replica D's starve groups, fed by the real bias, gain DAC and cascode bias, Vctrl at the lock estimate
   * - lock_offset_ps, alpha
     - C minus D at lock; share of an error removed each cycle
     - Loop fixture: six cycles from the DC lock estimate; from 0.86 V, one minus the mean ratio of successive errors above 2 ps (the loop bench's method)
   * - droop_mv_per_us
     - Vctrl drift across a power-down
     - Change of Vctrl across power-downs of 5 and 25 us, read with the hold switch open after wake (in power-down itself Vctrl sits about 155 mV high while the starve footers are off, and gives it back at wake)
   * - preset_v_k, preset_tau_ns
     - Vctrl at preset code k; time constant from 0 V to the first trial
     - Preset with the pump off, DC at each code; from CONNECT to 63.2% of the level at 700 ns, code 8
   * - cmp_offset_ps, cmp_sigma_ps
     - Comparator time offset at typical, and its sigma over mismatch
     - tda_core's replica drivers into tda_saff at typical (transistors, resistors and capacitors typical, 27 C, 1.8 V) at every corner; sigma over 8 draws of the kit's mismatch models

Benches
-------

The model bench (signoff/tda.toml, bench ``model``, model/bench.py) runs at every corner.
It extracts the parameters, runs the short transistor run of the gain at setting 2.5
(model/transistor_gain.py: the loop fixture from near lock, eight input pairs over
+-100 ps) beside it, and then the model (model/tda_model_tb.sv):

* the gain at setting 2.5 from lock, eight pairs over +-100 ps, against the transistor
  run: ``model.gain_agreement_pct``;
* 21 pairs over +-250 ps at each code, the largest deviation from the fitted line as a
  share of the output span, worst code: ``model.linearity_250_pct`` (stretch row);
* 200 start-up and wake records: ``model.record_failures`` (row model_records of
  signoff/tda.toml, at most 0).

The records take turns among five kinds: a start-up; a start-up, a power-down of 3 to
1000 cycles (or 1025 to 1104 cycles in one record of four) at any phase against CLK, and
a wake; PD in the search after 1 to 8 cycles; EN falling in the search after 1 to 8
cycles; and EN rising while PD is high. Each draws its code from 0 to 7, its EN and PD
phases, and its comparator offset uniformly within three sigma of the nominal offset,
from one fixed seed. A record fails when READY is missing or late (over 10 us from the
event that starts a calibration, over 2 us from a wake that keeps it; a wake after more
than 1024 cycles runs the whole calibration and is judged as a start-up), or when the gain
of the two pairs after READY (+50 and -50 ps) is more than 3% from 1 + n/2.

The logic bench (bench ``logic``, ``make logic-bench``; tests/logic/tda_ctrl_tb.sv) checks
tda_ctrl's sequences inside the model at nominal parameters. It sets the comparator's
offset for each target code halfway between the replica timing errors of that code and
the next, so the search must end on the target: calibration to every code at several EN
phases, PD at each search step and during tracking, EN falling at each search step, EN
rising while PD is high, sleeps of 500, 1000 and 1100 cycles, every GAIN code including
0, 6 and 7, and a skewed code change. From the first CLK fall after reset it counts any
unknown output of the logic or of the model as a failure, and a second copy whose EN
starts low with no edge must match the first.

Results
-------

The model bench ran at each corner in ``signoff run signoff/tda.toml`` on the work tree of
commit a0348fa, with the halves extracted; model/nominal.params comes from
``make model-params`` on the same tree. The model's figures come from the model, with its
parameters from block simulations at that corner; the transistor gain comes from the
transistor run.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Model gain at setting 2.5
     - 2.5000
     - 2.5004
     - 2.5006
     -
   * - Transistor gain at setting 2.5
     - 2.552
     - 2.572
     - 2.547
     -
   * - model.gain_agreement_pct
     - 2.04
     - 2.80
     - 1.81
     - at most 1.5: missed
   * - model.linearity_250_pct
     - 0.0001
     - 6.25
     - 0.0001
     - at most 3 (stretch): missed at ss
   * - model.record_failures
     - 0
     - 0
     - 0
     - 0: met
   * - alpha
     - 0.520
     - 0.706
     - 0.446
     - 0.2 to 0.9 (plan)
   * - t_both_ns, cx_ff
     - 0.345, 93.6
     - 0.492, 92.8
     - 0.280, 94.3
     -
   * - Comparator offset (typical), its sigma
     - 49.2, 1.98 ps
     - same
     - same
     -

The agreement misses at every corner: the model's 1 + In/Ic leaves out the core's
conversion term, which puts the transistors' gain 1.4 to 2% above it already within
+-2 ps of zero at tt (doc/notes.rst, Real-number model; signoff/pending). The stretch
linearity misses at ss because at code 5 the leading half crosses VM before the both-high
edge once the input exceeds cx (vdd - vm)/(Ic + In) - t_both = 185 ps; the transistor
benches do not go beyond +-100 ps, so this range is the model's figure only.

Every record passed at every corner. With the planted fault dac_unit_off (one unit off
the gain DAC's second leg: In(2) falls from 40.1 to 20.1 uA and In(3) from 60.2 to
40.1 uA at tt, the reference unchanged), 182 of the 200 records fail at tt, all those
whose code uses the second leg (every code but 1), on the gain after READY. The logic
bench gives 0 failures at nominal parameters, and 484 with the planted fault
ready_early (READY one tracking cycle after the handover).

The preset's first trial from 0 V has a slow tail at ss (about 20 mV between 100 and
300 ns), which the model's single time constant leaves out; the search holds its first
trial for two cycles, and no record fails on it.
