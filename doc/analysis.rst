Analysis
========

This page splits the macro's main figures into the terms that make them, each from a
bench of its own, so that a miss can be traced to a block. Every figure names the bench
and corner that gave it and whether it comes from the schematic or from the extracted
halves. Block benches run with ``make block-NAME CORNER=...`` and simulate the schematic.

Gain terms
----------

The gain error at a code is the sum of five terms (the architecture, Budgets). The core
bench gives the conversion (the fitted slope, with a step term fitted beside it, against
1 + In/Ic of half A's own starve currents) and the step term (what the step at zero adds
to a least-squares slope over the whole-circuit inputs of +-25 to +-100 ps). The terms
bench runs the loop's own blocks from near lock and reads the starve currents at lock:
the DAC term is In(n)/In(2) of half A and replica D against n/2, and the lock term is
In(2) of D against Ic of A, each times n/(n + 2). The kicks bench gives the largest bias
movement during a ramp, which is shown as a bound (times the starve's gm/ID), not added.
``make gain-terms CORNER=tt WHOLE=folder`` prints the table below from the benches' logs.

Terms in % of gain, schematic, block benches of commit 7d1726e (core bench at tt, ss and
ff; terms bench at codes 1 and 3, and 5 at tt), against the amplify bench on the schematic
(``signoff sim ... --schematic``, same commit; its ss run did not finish within its
60-minute limit while sharing the machine, so ss has no whole-circuit figure):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Conversion
     - Step
     - DAC
     - Lock
     - Sum
     - Whole circuit
   * - tt, 1
     - 0.84
     - -0.24
     - 0.00
     - 0.23
     - 0.82
     - 0.89
   * - tt, 3
     - 0.77
     - 0.97
     - 0.00
     - 0.41
     - 2.15
     - 2.11
   * - tt, 5
     - -0.06
     - 0.80
     - 0.02
     - 0.48
     - 1.24
     - 1.13
   * - ss, 1
     - 1.21
     - 0.49
     - 0.00
     - 0.03
     - 1.73
     - not run
   * - ss, 3
     - 0.54
     - 0.72
     - 0.00
     - 0.05
     - 1.31
     - not run
   * - ff, 1
     - -0.36
     - -0.83
     - -0.08
     - 0.28
     - -0.98
     - -0.74
   * - ff, 3
     - 1.02
     - 1.12
     - -0.03
     - 0.51
     - 2.62
     - 2.55

Where the whole circuit was run, the sum agrees with it within 0.25%. The kicks, as a
bound of gm/ID times the largest movement, are at most 0.1% at tt and ff. Against the budgets
(conversion 0.5%, DAC 0.4%, lock 0.3%, step 1 ps), the DAC term is well inside, and the
other three are not: the conversion reaches 1.2% (ss, code 1), the lock 0.5% (ff, code
3) and the step 1.0 to 1.2 ps at codes 3 and 5. The lock term is the difference between
replica C's Ic and replica D's In at lock (0.68% at tt, 0.85% at ff) while the two fire
within 1 ps of each other: the two paths convert their currents into delay differently.
The C path has the W=8 cascode and the D path the W=16 one, so their middle nodes differ;
this is the suspected cause and has no bench of its own yet. With the drawn halves the
whole circuit's worst code reads 1.71% (tt), 1.44% (ss) and 2.61% (ff, code 1), so the
gain rows are met (signoff run of e048c11, extracted).

The present cell (replica threshold stage at four times the area, tie switches at L=0.5,
C and D on identical cascodes; commit be5bd52) at tt, block benches on the schematic with
the core bench's cascoded bias fixture (``make gain-terms CORNER=tt WHOLE=build/signoff/tda``),
against the amplify bench on the extracted halves (signoff run of be5bd52):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Conversion
     - Step
     - DAC
     - Lock
     - Sum
     - Whole circuit (extracted)
   * - tt, 1
     - 1.19
     - -0.08
     - 0.00
     - 0.00
     - 1.11
     - -0.53
   * - tt, 3
     - 0.88
     - 1.04
     - 0.00
     - 0.00
     - 1.93
     - 1.26
   * - tt, 5
     - 0.11
     - 0.83
     - 0.01
     - 0.01
     - 0.96
     - 0.97

With C and D on identical cascodes the lock term has gone (0.004% against 0.41% at code
3), and the DAC term stays near zero. The conversion term rose by 0.3% at codes 1 and 3
and is over its 0.5% budget there, and the step term is 0.8 to 1.0% at codes 3 and 5. The
schematic terms and the extracted whole circuit agree at code 5 and differ by 1.65% at
code 1 and 0.67% at code 3: the extracted wiring on the In path's middle and dump nodes,
whose charge weighs most against the smallest In, is the suspected cause. A core bench
on the extracted halves (which needs its current probes mapped to the extracted device
names) has not been run, and the ss and ff terms of the present cell have not been run;
the row gain-terms stays in signoff/pending. The kicks bench on the present cell reads
0.021, 0.055 and 0.012 mV at tt (Vctrl, vgain, vref).

Bias kicks
----------

The kicks bench runs the real cycle (CLK high for 100 ns, the pair 20 ns after the CLK
rise and high for 40 ns) with the real bias, gain DAC and loop blocks, the pump held so
that only coupling moves Vctrl. It prints the largest movement of each bias during a
ramp, taken against its level just before that cycle's CLK rise, so that a step left by
an earlier firing counts. Budget: 0.1 mV.

Largest movement over the ramps of four cycles, codes 3 and 5, in mV (schematic):

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Vctrl
     - vgain
     - vref
   * - First cut (clamp on X)
     - tt
     - 2.17
     - 0.94
     - 1.63
   * - First cut
     - ss
     - 1.34
     - 1.57
     - 0.53
   * - First cut
     - ff
     - 4.40
     - 0.90
     - 0.94
   * - Cascoded, fired stage
     - tt
     - 0.020
     - 0.065
     - 0.013
   * - Cascoded, fired stage
     - ss
     - 0.106
     - 0.296
     - 0.047
   * - Cascoded, fired stage
     - ff
     - 0.023
     - 0.051
     - 0.010

On the first cut the bench reproduced the review's case: Vctrl -1.65 mV after C fired
and -3.15 mV more after A and B, vref -3.2 mV after D (tt). The cascoded rows were taken
before the In cascode was widened from W=8 to W=16. With W=16 the bench reads 0.125,
0.275 and 0.038 mV at ss (commit 56a80a5, code 5 during the pair ramp), and on the present
cell 0.021, 0.055 and 0.012 mV at tt (commit be5bd52). At ss Vctrl moves 0.12 mV during
the pair ramp at codes 3 and 5, and vgain 0.27 mV at code 5 (0.045 mV at code 3): at
1.62 V and 100 uA the In cascode's common node sits near its knee, and the own-edge and
cut transitions move it by tens of mV. The Vctrl movement at ss has not been split. A run with the extracted halves in place of the schematic (tt, a scratch
copy of the bench) gave 0.039, 0.105 and 0.040 mV.

Mismatch
--------

The gain DAC's legs and diodes give a gain sigma of 0.23, 0.31 and 0.33% at n = 1, 3
and 5 from the kit's threshold mismatch (dac bench, tt), inside the 0.25% budget for each
of the two terms. The whole circuit gives much more. The offset bench, run on 30 fixed
seeds at tt with the extracted halves, fits the gain at setting 2.5 from four pairs once
the loop has settled. The project row gain_mismatch holds mean minus and plus three sigma
within -3 to +3%.

``python3 tools/offset_table.py --table gain`` splits the halves' part. It shifts the
threshold of each device of replicas C and D and of half A in turn, reads the skew
between C and D on the real cycle and converts it to an Ic error at lock (-0.595 of gain
per unit of Ic on the first drawn cell), and multiplies by the device's sigma from the
kit. On the first drawn cell's schematic the replicas' threshold stages gave 0.72% each,
the tie switches 0.29% each and the starve groups 0.17% each, 1.145% in all
(doc/gain_table.rst):

.. include:: gain_table.rst

So the loop turns the replicas' timing mismatch into an Ic error, and mismatch between A
and B (offset) hardly moves the gain. The replicas' threshold stages now have four times
the area, their tie switches L=0.5, and C and D run on identical cascodes: the table falls
to 0.52% (threshold stage 0.42, starve groups 0.25, dump devices 0.10, tie switches 0.09,
inner pairs 0.08; schematic). On the extracted halves the table gives 0.58% for
the replicas (threshold stage 0.48, starve groups 0.24, dump devices 0.16, tie switches
0.12): the wiring on the middle and dump nodes raises the dump and tie terms 1.3 to 1.6
times, and the lock's conversion grows 1.12 times (``--halves
build/extracted/tda_halves.spice``):

.. include:: gain_table_extracted.rst

The kit's own mismatch, switched on in the halves only on the table's fixture
(``--table seeds``), agrees with the tables:

.. include:: gain_table_seeds.rst

The whole circuit's sigma is larger than these parts. Offset-bench runs with mismatch in
one subcircuit only (8 seeds each, tt) gave 0.53% with the schematic halves, 1.01% with
the extracted ones, and 0.14% from the PFD and pump; with the gain DAC's 0.31%, the parts
found add to about 0.74% against 1.32% over 30 seeds. The 8-seed doubling may be chance
(one-sided p of 0.055), and the fixture has no real loop or gain DAC; the rest of the
whole circuit's sigma is not found.

Attempts on the row (30 seeds, tt, extracted halves):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Mean (%)
     - Sigma (%)
     - Mean +- 3 sigma (%)
   * - Gain DAC rebuilt for matching (finding 17), first drawn cell
     - 2.60
     - 1.43
     - -1.68 to 6.88
   * - Replica threshold stage, tie switches and cascodes
     - 1.80
     - 1.32
     - -2.17 to 5.76

After the preset's change (signoff run of a0348fa's work tree) the same 30 seeds read
-1.50 to 4.89% (mean 1.69%, sigma 1.06%). The halves did not change, and the per-seed
correlation with the run before is 0.08, so this is another draw of the seeds, not an
attempt.

A third attempt, a threshold stage with long PMOS devices (two W=4 L=0.5), was measured on
the gain table's fixture only (schematic, replicas alone, 30 seeds of the kit's mismatch):
sigma 0.501% against 0.519% for the present cell, within the sampling error, while the
stage's level fell by 0.27 to 0.30 V and code 5 lost 2.4% of conversion. It was not
landed (doc/notes.rst).

The offset bench without mismatch reads 1.853% on the first drawn cell against the
amplify bench's 1.69% at the same corner, and the even-order terms of the table add
0.03%; the rest of the mean's excess over the nominal figure (0.71% on the first drawn
cell) is not found. The row is missed and listed in signoff/pending.

The recorded run at codes 1 and 5 (``make gain-mismatch``: the offset bench's 30 seeds
at ff, the corner with the largest systematic error, code 1 at -2.81%), on the extracted
halves of commit be5bd52:

.. list-table::
   :header-rows: 1

   * - Code
     - Gain error mean (%)
     - Sigma (%)
     - Mean +- 3 sigma (%)
     - Lowest and highest seed (%)
     - Offset sigma (ps)
   * - 1
     - -2.14
     - 0.91
     - -4.88 to 0.60
     - -4.10, -0.55
     - 9.31
   * - 5
     - 1.55
     - 0.92
     - -1.21 to 4.31
     - -0.23, 3.40
     - 4.53

Both codes miss the +-3% band at ff: code 1 by its systematic error, code 5 by its mean
and sigma together. The sigma at ff (0.91%) is below the 1.32% at tt and setting 2.5. The
run's post script first failed on all 60 runs, because signoff passes the swept code as
"1.0"; the script now reads it as a number and checks that it is a gain code, and the
figures above come from running it again on the same waveforms
(build/gain-mismatch/spec/offset/*/post_rerun.log).

Offset contributions
--------------------

``python3 tools/offset_table.py --corner tt`` shifts the threshold of each device of half
A and of its edge buffer in turn (a source in series with its gate, in a copy of the
netlist under build/), reads the core's output interval at zero input at +5 and -5 mV,
and multiplies the input-referred slope by the device's threshold sigma from the kit's
mismatch model (3.356 mV um for nfet_01v8 with the model's small-size factors, 5.856 mV um
for pfet_01v8 without them; 0.47% um for the MIM). Half B holds the same devices with the
opposite sign, so each term counts twice in quadrature. Only threshold mismatch is
modelled, as in the kit. Core bench fixture, schematic, tt, present cell:

.. include:: offset_table.rst

The sum, 4.86 ps, sits below the 30-seed figures on the extracted halves (7.26 ps on
be5bd52, 6.31 ps on another draw of the same seeds after the preset's change). The
largest groups are the steering pairs and dumps (3.15 ps, mostly the dump device XND),
the threshold stage (2.58 ps) and the starve groups (2.35 ps). On the first drawn cell the
table gave 10.9 ps with the threshold stage at 5.3 ps and the tie switches at 3.0 and
3.5 ps, against 13.6 ps over 30 seeds; the larger threshold stage and the longer tie
switches halved both. The drawn halves' wiring raises the whole, as for the gain.

Active current
--------------

The active bench (``make block-active CORNER=tt``) powers each block from its own supply
while the macro tracks and amplifies at code 5, the highest-power code: the control
block's output buffers sit at the levels of tracking, CLK runs, an input pair arrives
every cycle, Vctrl starts near lock, and IBIAS comes from its own source. Each supply is
averaged over two whole cycles after 1.2 us (schematic, tt, 1.8 V, 27 C).

.. list-table::
   :header-rows: 1

   * - Block
     - Before (uA)
     - Now (uA)
   * - tda_halves
     - 368.3
     - 368.3
   * - tda_gain_dac
     - 206.3
     - 206.3
   * - tda_cp
     - 142.1
     - 142.1
   * - tda_preset
     - 115.4
     - under 0.001
   * - tda_bias
     - 45.1
     - 45.1
   * - tda_core buffers and cascode bias
     - 24.0
     - 24.0
   * - tda_pfd
     - 1.5
     - 1.5
   * - tda_saff
     - 0.4
     - 0.4
   * - Total
     - 903.2
     - 787.8
   * - Power with IBIAS (7.7 uW), mW
     - 1.633
     - 1.426

Every starve current runs all the time, so the halves draw 160 + 40·n uA and only they
change with the code. The preset's 23 legs ran into its diode or into VSS whenever the
macro was awake, although the diode only drives Vctrl during the search. Its legs now run
while the diode is connected, and the preset draws leakage only once the pump tracks.
The bench does not run the control logic, whose buffers hold still, and reads 1.633 mW
before the change where the whole circuit read 1.652 mW at code 5 (amplify bench,
extracted halves), so it accounts for all but about 1% of the power. The next largest
consumers that do not change with the code are the gain DAC (140 uA of legs, of which at
most 80 uA are dumped, and its two amplifiers) and the charge pump's steered 100 uA.

Power-down current
------------------

The sleep bench (``make block-sleep CORNER=ff``) powers each block from its own supply,
with the control block's output buffers at the levels that power-down sets, CLK running
and IBIAS from its own source, and averages each supply over 2 us of a transient at ff,
1.98 V and 85 C (schematic).

.. list-table::
   :header-rows: 1

   * - Block
     - Current (nA)
   * - tda_core buffers and cascode bias
     - 2526
   * - tda_halves
     - 1202
   * - tda_loop (PFD and pump)
     - 660
   * - tda_saff
     - 224
   * - tda_ctrl output buffers
     - 2.5
   * - tda_gain_dac
     - 0.73
   * - tda_preset
     - 0.25
   * - tda_bias
     - 0.05
   * - Total
     - 4616

The table is from the first drawn cell (commit e048c11). With the present cell's larger
replica threshold stages, whose short PMOS devices leak, the bench reads 6017 nA for
tda_core and tda_halves together (3729 nA before) and 6.90 uA in all (commit be5bd52),
and the wake bench reads 6.84 uA at the VDD pin.

The split between tda_core and tda_halves comes from a scratch copy of the bench in which
tda_amplifier gives the halves their own supply; the committed bench reads them together
(3729 nA). The wake bench reads 4.57 uA at the VDD pin (extracted halves, ff, 85 C). The
current is leakage of short-channel logic: the edge, both-high, launch and output
buffers of tda_core (W up to 6 um at L = 0.15 um), the fired and threshold stages of the
halves, and the PFD and comparator. Sleep headers on those supplies, or long-channel
devices where timing allows, are the cheap fixes that the table shows; the gain DAC and
bias already use L = 0.5 um logic and are under 1 nA. None is applied yet: the row is a
stretch row.

Crossings
---------

``make -j6 crossings`` runs each block's shortest bench at the corners that the supply
and temperature ranges allow beyond the three sign-off corners: ff at 1.62 V and 85 C,
ss at -40 C with resistors and capacitors low, and ff at 85 C with them high. Results are
in build/crossings.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 1.62 V, 85 C
     - ss, passives low
     - ff, passives high
   * - pfd: reset pulse (ps)
     - 130
     - 179
     - 91
   * - cp: static offset at Vctrl 0.6, 0.8, 1.0 V (ps)
     - -2.1, 2.6, 3.8
     - -87.8, 1.2, -5.9
     - 3.8, -1.6, 4.1
   * - saff: time offset (ps), resolve time (ps)
     - -5.5, 334
     - 3.1, 787
     - -5.5, 229
   * - hold: droop over 100 us (mV), step at track close (mV)
     - 0.021, -0.11
     - 0.004, 2.50
     - 0.016, 0.47
   * - preset: settle (ns), disconnect step (mV)
     - 86, -0.23
     - 101, -0.26
     - 82, -0.03
   * - bias: leg current (uA), wake (ns)
     - 5.02, 188
     - 5.00, 186
     - 5.04, 191
   * - dac: reference current (uA), leg headroom (mV), worst ratio term (%)
     - 39.98, 105, 0.062
     - 39.96, 55, 0.023
     - 40.65, 166, -0.080
   * - dac: worst code-change settling to 0.3% (ns), wake (ns)
     - 146, 335
     - 93, 340
     - 154, 319
   * - replica: skew of C against D at equal currents (ps), delay of C (ns), threshold (V)
     - -0.2, 1.91, 0.85
     - -1.0, 2.61, 0.61
     - -0.3, 2.32, 1.08

Every bench ran and every block worked (schematic; the PFD, pump, comparator and hold
benches on commit 8107934, whose circuits have not changed since; the preset bench with
its legs stopped while disconnected, so each settle starts from a stopped diode as at
enable (it read 48, 111 and 40 ns with the legs already running); the bias and
gain DAC benches on commit df6f922; the replica bench on commit be5bd52, the present
halves). The gain DAC's leg headroom is the drain-source
voltage of a leg beyond its saturation voltage; the code change from 1 to 5 at 1.62 V
and 85 C settles in 146 ns, inside the cycle for which READY is low. The comparator has no resistor or capacitor of
the kit, so its passive crossings equal ss and ff. The pump's 88 ps static offset at
Vctrl = 0.6 V with the passives low is the largest pump figure; where Vctrl locks at that
crossing was not read, so whether it matters is not known. One
figure stands out at a sign-off corner rather than a crossing: at ss (-40 C) the hold
bench's Vctrl step when the hold switch closes at wake is 10.4 mV (2.5 mV with the
passives low), which tracking must remove after a wake at -40 C. The wake row is set at
85 C; the hold bench gives 0.48 mV at ff and 85 C, and was not run at ss and 85 C. At tt the replica bench reads -0.5 ps, 2.34 ns and
0.86 V: the threshold stage's level moves from 0.61 to 1.08 V over the crossings, and C
and D stay within 1 ps of each other at equal currents.
