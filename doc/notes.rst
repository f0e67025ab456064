Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix.
Figures are from the schematic at the typical corner unless the entry says otherwise, and
name the bench that gave them.

Half cell
---------

**The output edge went the wrong way.** The first output chain had an odd number of
inversions after X, so OUTA fell when the half fired. Fix: one inverter from the threshold
stage to the pin.

**Complementary steering edges broke before they made.** The complement came through an
always-on transmission gate and fell 25 ps before the true edge rose. Every pair was off for
that time, its common node fell by 0.4 V, and the charge to restore it came from X. The
gain at code 3 varied from 1.97 to 3.0 with the input interval. Fix: C is the inverse of T,
so C falls one stage after T rises and each pair makes before it breaks (tda_edge).

**Two-level steering left a floating middle node (a step at zero).** With the other input's
pair below the own pair, the middle node of the leading half lost its current at the lagging
edge and floated up through X, taking about 1.1 fC from it: a step of about +38 ps at code 3
(core bench). With the order swapped, the middle node was charged from the current at the
own edge instead: about -36 ps. Splitting each current three to one between the two orders
nulled the step only at code 3 and left +11% gain error at code 1 and -7% at code 5.
Fix: the digitally controlled current is turned away from X by a single "both inputs high"
edge (tda_both), common to both halves. The leading half carries In from its own edge to the
lagging edge plus the AND delay, the lagging half for the AND delay alone, and every half
starts under the same conditions.

**The AND delay was shorter than the middle node's charging at code 1.** At code 1 (20 uA)
the middle node took about 140 ps to reach its working voltage, longer than the 70 ps AND
delay, so the lagging half got no boost and the leading half lost the charge: gain 1.02 at
code 1. Fix: the middle node is tied to its dump node, which carries the same current
through a copy of the outer device, while the own input is low. It starts at its working
voltage, and the AND delay (about 370 ps) only has to outlast the edges.

**The leading half fired before the stop at code 5.** With the AND delay in the boost, the
leading half at 140 uA reached the threshold before the stop for inputs over about 100 ps
(gain 2.3 at 300 ps). Fix: CX from 40 fF to 98 fF, which sets tc to about 3 ns and the linear
range past +-250 ps at code 5.

**The gain fell 2 to 4% short of 1 + n/2.** The outer devices (W=2, L=0.15) let the current
follow X while both halves were boosted during the AND delay, and the leading half, lower on
X, lost current. Fix: outer devices W=4, L=0.3. The core bench then gave -0.01%, -0.26% and
-0.87% at codes 1, 3 and 5, with a step under 1 ps.

**The clamp sat at the output threshold.** The first clamp stack (W=2, L=0.5 diode) put the
clamp at 0.74 V, right at the output threshold, and its leakage near the threshold varied
with mismatch: the offset bench gave a sigma of 54 ps. After the clamp was lowered to 0.56 V
and the threshold stage was made long-channel (W=4/2, L=0.5), the output never fired at
the slow corner: that stage's threshold was 0.61 V there, and the clamp held X at 0.60 V.
Fix: clamp device W=1 (X at 0.32 V typical, 0.41 V slow, 0.25 V fast at code 0) and a
threshold stage with a short PMOS (threshold 0.72 V slow, 0.90 V typical, 1.09 V fast).

**The offset was far above 6 ps.** Three attempts on the offset bench (30 seeds, typical):
54 ps sigma with CX = 98 fF and the high clamp; about 10 ps over 16 seeds with CX = 32 fF,
the AND delay cut to about 120 ps and the lower clamp; about 8 ps over 16 seeds with CX =
8 fF and a long-channel first edge-buffer stage. The remaining offset follows the same
seeds whatever the size of the threshold stage, so starve mismatch over the ramp time was
taken for the main term. The offset table later showed otherwise (the threshold stage's
short PMOS and the tie switches, doc/analysis.rst), and the larger threshold stage and
longer tie switches made for the gain over mismatch brought the offset from 13.6 to
7.3 ps (30 seeds, extracted halves). The row stays open in signoff/pending.

**The gain runs high at the fast corner.** The first whole run gave a worst gain error of
2.50% at tt, 1.54% at ss and 3.55% at ff (setting 2.5 and most codes about 1% higher at
ff than at tt), so the function, startup_gain and gain_error rows miss at ff and the gain
after wake settles at 3.2% there. The core bench with a bias fixture gives about +2% at
code 3 already, and the step at zero (1.6 to 2.2 ps at codes 3 and 5) inflates the
least-squares slope. The main cause was found later: the starve drains followed X after
each firing and kicked the biases (the entry on still starve drains below). With that
fixed and the gain DAC rebuilt, the worst code reads 1.71% (tt), 1.44% (ss) and 2.61% (ff,
code 1), extracted halves, signoff run of e048c11.

**The wake figures could not be read.** The first wake post script required an output edge
in every pair after wake, but the amplifier is off for the first pairs, and the reader
refused the repeated time point that ngspice writes at a breakpoint. Fix: a pair without an
output edge counts as not settled, and equal time points are kept.

**Junction areas widened the gain spread over corners.** Adding ad, as, pd and ps to the
133 devices that had none (37 in the core: edge buffers, threshold stages, drivers and
clamp bias; and every device of the bias, gain DAC and preset blocks) moved the worst gain error from 2.50% to 2.35% at tt, 1.54% to 1.07% at ss and 3.55%
to 4.19% at ff (whole circuit, CI runs of f691859 and 3e12f4f). At ff the current ratio
In/Ic reads about 6% high at codes 2 to 5 and 4% low at code 1. The kicks of finding 16
(larger at ff) were the cause; see the entry on still starve drains.

**Starve drains followed X after a half fired.** The clamp held X near 0.35 V, and the
outer and inner steering devices passed that level down to the starve drains, which fell
from 0.78 to 0.33 V (tt) and left saturation at ff. The starve gates coupled it onto the
biases: Vctrl stepped -1.65 mV when replica C fired and -3.15 mV more when A and B fired,
and vref -3.2 mV when D fired (kicks bench, tt; -3.9, -7.0 and -7.4 mV at ff). The replica
bench had missed it, because its 10 ns pulses precharged the halves before its samples.
Fix: a cascode under each starve group (gate VCASCODE), and a fired stage on each half's
output that adds a path to the dump, cuts the X side one stage later and then pulls X
down. Every step left after a firing is now under 0.05 mV at every corner (kicks bench).

**Cutting the X side before the dump path was on starved the cascode's drain** for about
150 ps at ss, and the starve drain fell 30 mV. Fix: make before break, with the cut one
stage after FIRED.

**A shared VCASCODE carried kicks from one half to another** (6.5 mV with a 0.5 pF
bypass, kicks bench, ss). Fix: a 3 pF bypass.

**A series switch in the inner X branch cost 9% of gain at code 1.** Fix: the cut is made
at the outer device's gate instead.

**At code 5 the In cascode reached its knee.** With the Ic cascode's W=8 at 100 uA, the In
starve drain fell to 0.26 V and the core bench read 5.5% low at code 5. Fix: the In
cascode is W=16. At ss and code 5 the common node still sits near the knee, and vgain moves
0.30 mV during a ramp (kicks bench), over the 0.1 mV budget; not mended yet.

**The core bench's local slope was noise.** With the default 10 ps step, dTout at +2 ps
spread over 1 ps as both inputs moved together by 0 to 5 ps, so a local slope over a few
ps meant nothing. Fix: a 4 ps largest step; the spread is now 0.04 ps (tt), which the
bench prints as resolution_ps.

**Splitting every device of the halves between the two tiers cost 9% of gain.** The wiring
of CA and CB (37 fF), TAB (35 fF) and the dump nodes (45 fF) crossed the channel; amplify at
tt read -9.0% on the extracted halves. Fix: only the starve groups are split between the
tiers; each half's steering, dump and threshold devices stay in one column, A and B (and C
and D) as mirror images.

**Replica C and D differed by 28 to 55 ps in the first drawings.** Their two paths had
different trunk places, and the middle nodes move 5 to 8 ps per fF. Fix: D is drawn with
its paths exchanged and mirrored, and the middle nodes stay within one column.

**The gain over mismatch was set by the replicas' threshold stages.** The loop turns any
timing mismatch between replicas C and D into an Ic error. The W=4/2 threshold stage gave
0.72% of gain sigma in each replica and the W=1 L=0.15 tie switches 0.29% (gain table,
schematic, tt), and C ran on the W=8 Ic cascode while D ran on the W=16 In one. Fix: a
threshold stage of four times the area, tie switches at L=0.5, the Ic cascode as wide as
the In one, and CX at 8 fF to hold the node's total capacitance. The replicas' table
total fell from 1.13% to 0.52%, the replica skew at equal currents from -3.7 to -0.5 ps
(replica bench, schematic), and the offset sigma from 13.6 to 7.3 ps (30 seeds,
extracted). The gain over mismatch moved less than the table: from -1.68 to 6.88% to
-2.17 to 5.76% (30 seeds, extracted; the entry below).

**The larger threshold stage cost power.** With the replicas' threshold stages at four
times the area, active power rose from 1.488 to 1.4997 mW at tt (amplify bench, extracted
halves, signoff run of be5bd52), 0.3 uW under the 1.5 mW limit at code 3 on the VDD pin
alone (the Power entry below has every code): X ramps slowly through the wider inverter
and its crossing current grows. Its two W=8 L=0.15 PMOS devices also leak, and the
power-down current rose from 4.57 to 6.84 uA at ff and 85 C (wake bench, same run; a
stretch row). The sleep bench puts the rise in tda_amplifier (6.02 against 3.73 uA, ff,
schematic), where the halves are the only change. Not mended yet: a threshold stage with a
longer PMOS, now possible without the clamp, would cut both and keep the area.

**The extracted halves seemed to double the gain sigma.** Offset-bench runs with
mismatch in the halves only (8 seeds, tt) gave 0.53% with the schematic halves and 1.01%
with the extracted ones. The gain table on the extracted halves (tt) sums to 0.58% for
replicas C and D, against 0.52% on the schematic: the threshold stage is 0.48%, and the
dump devices and tie switches grow 1.56 and 1.34 times from the wiring on the middle and
dump nodes (8 to 11 fF). The kit's own mismatch on the table's fixture, switched on in the
halves only, agrees: C and D give 0.519% (schematic) and 0.540% (extracted) over 30
seeds, and all four extracted halves 0.662% over 16 seeds. The extracted devices carry
the schematic's sizes and no nf or mult, so the kit's mismatch reaches them alike. The
rest of the 1.01% is not found: the 8-seed comparison has a one-sided p of 0.055, and the
fixture has no real loop or gain DAC. The 30-seed whole-circuit sigma (1.32%) stays above
the sum of the parts found (about 0.74% with the gain DAC and the pump), for a cause not
yet found.

**A threshold stage with a long PMOS lost its level** (third attempt on the gain over
mismatch, schematic, not landed). With the clamp gone, the threshold stage was tried with
two W=4 L=0.5 PMOS and a W=1 L=2 NMOS (4 and 2 um2), for matching, crossing charge and
leakage. The long pfet_01v8's high threshold holds the stage near 0.8 V DC at tt whatever
the NMOS, and its weak drive lets X fall further while Y1 rises: X crosses at 0.57 V tt,
0.34 V ss and 0.81 V ff against 0.86, 0.61 and 1.08 V, and the replica delay grows from
2.33 to 2.83 ns (tt) and from 2.70 to 3.63 ns (ss) (replica bench). The smaller widths take
about a third off X's load, and the conversion at code 5 falls from 0.11 to -2.31% (core
bench, tt). Leakage and crossing charge fell as intended: tda_amplifier draws 3142 against
6017 nA in power-down (sleep bench, ff), and the replica bench's supply 342.5 against
345.1 uA (tt). The gain over mismatch hardly moved: sigma 0.501 against 0.519% (replicas
alone, 30 seeds of the kit's mismatch on the gain table's fixture, schematic, tt); the
skew sigma rose from 16.7 to 17.9 ps while the slower crossing lowered the gain per ps. At
L=0.2 (two W=6, NMOS W=4 L=1) the level is 0.76 V tt and 0.48 V ss, the core gain matches
the present cell's, and the sigma is 0.627%. To land a long PMOS, the stage first needs a
level that stays on the linear ramp at ss and X's load restored in CX, then the layout,
DRC, LVS and the whole 30-seed run on the extracted halves.

**The offset table overstated PMOS mismatch.** It applied the nfet's small-size factors to
the pfet, whose mismatch the kit adds without them, so the PMOS terms were 1.4 to 1.6
times too high. Fix: the pfet sigma is 5.856 mV um over the square root of WL.

Bias and digitally controlled currents
---------------------------------------

**A plain diode in the gain DAC gave a ratio error.** The diode's drain sat at its own VGS
(0.68 to 0.96 V) while the starve drains sat at 0.73 to 1.32 V: +0.6% at code 1 and -0.7% at
code 5. A series NMOS with its gate at VDD cannot lift the drain above the gate. Fix: a small
amplifier closes the diode so that its drain follows the starve drain at every code.

**The first DAC amplifier could not swing low enough** to pull VGAIN below its tail at the
fast corner and code 1. Fix: a three-mirror amplifier whose output swings below the tail.

**Plain Miller compensation rang** for about 600 ns, with a large undershoot, because 1.25 uA
had to move a 2 pF node. Fix: a 37 kOhm zero resistor, 1:4 output mirrors and a 2.5 uA tail.
VGAIN settles to 0.1% in 158 to 236 ns after a code change.

**The bias sink worked at 0.25 V** under the VBP diode at the slow corner and read about 5%
low. Fix: the IBIAS diode is cascoded so its drain follows VBP.

**Sleep current was 57 nA** at the fast corner and 85 C from L=0.15 PMOS in the local logic
and the VBP pull-up. Fix: L=0.5 in the block's logic and pull-ups (45 pA).

**Wells of the switch copies floated** to 2.25 V when SLEEP rose. Fix: their gates go to VSS.

**Opening the preset switches together stepped VCTRL** by -11 mV (tt) and -22 mV (ff), and
slower gate edges made it worse. Fix: the VCTRL-side device opens first and fast, a dummy
takes its charge back, and the diode-side device opens tens of ns later. The step is now
0.21 mV or less.

**The preset switch was too small at the slow corner** (W=8, L=0.5 took 154 ns and never
finished the code-15 step) or leaked too much when wide. Fix: 10/0.5 on the VCTRL side and
40/1 on the diode side, 117 ns at the slow corner.

**A diode at the leg current could not settle.** A 2 by 2 diode at 5 uA had a gm of 54 uS
on about 2 pF of vgain, and the trial loop had a negative phase margin. Fix: four starve
units in parallel at the starve group's current, a 1:1 copy of the group, with four times
the gm; it costs 0.24 mW.

**The first probe point gave meaningless phase margins.** The DAC's amplifier does not
invert, so the compensation capacitor closes a positive loop around it, and a break at
the diode gate left that loop inside. Fix: the loop is broken at the amplifier output,
through which both loops pass (port pair VGAIN_DRIVE and VGAIN, joined in tda_top).

**The DAC's margin was 40 degrees at ff and code 1 in sign-off, 49 in the block bench.**
The block benches then used nominal resistors and capacitors at ff, and sign-off's ff
corner has both low. Fix: a degenerated input pair with a 20 uA tail, 1:1 mirrors and a
12 kohm zero resistor (59.6 degrees). The block benches' ss and ff now carry the same
resistor and capacitor corners as sign-off.

**The leg sinks read 9% low at ss**, working at 0.13 V while their reference sat at its own
VGS. Fix: wide sinks and a diode cascoded to VLEG.

**The DAC's sleep current was 37 nA at tt**: the amplifier's bias node decayed slowly and
the wide tail leaked. Fix: the bias node is pulled to VSS in sleep (2.9 nA at ff).

**The diode drains sat 0.5 V above the starve drains once the starves were cascoded.**
Fix: the diode's drain copy now includes the In cascode on VCASCODE; the diode drain is
0.17 mV from a starve copy's (dac bench, tt).

**A code change could not settle within 120 ns at ff.** From code 1 to 5 the gain DAC
takes 139 ns to reach 0.3% (dac bench, ff): the code step saturates the amplifier through
the compensation capacitor. Slower steering edges only delayed the change, a larger zero
resistor cost margin at code 5, and compensation into the diode drain was unstable. Fix:
the logic holds READY low for the cycle after a new code is accepted, so the first pair
after a change (120 ns) is not a calibrated one, and the next (320 ns) is.

**Wake took 2.16 us at ss and 85 C, over its 2 us.** The first tracking cycle seemed to
step Vctrl by -42 mV. The wake block bench (schematic, ss, 1.62 V, 85 C) showed the step at
the fourth CLK fall after PD fell, with the hold switch still open: it was the preset's
first trial, because every wake ran the whole calibration (the entry on the gated flops
under Control logic). At the first tracking cycle the biases had recovered (VCASCODE
4.5 mV under its level; VREF, VGAIN and VBP within 0.15 mV), and replica D lagged C by
5.8 ps. Fix: the reset in the control logic. Wake then took 1.16 us at ss and 0.96 us at
ff, both at 85 C (wake bench, extracted halves, on the branch that made the fix).

Power
-----

**Active power was over its limit at codes 4 and 5, and the bench judged code 3 alone.**
The amplify bench averaged the VDD source over the first block of pairs, which runs at
code 3, and left out the power that goes into IBIAS from its own source. Every starve
current runs all the time, so the halves draw 160 + 40·n uA and each step of n adds 72 uW.
Read per code over whole cycles, into both pins, the circuit drew 1.363, 1.435, 1.507,
1.579 and 1.651 mW at codes 1 to 5 (amplify bench, extracted halves, tt). The active
bench, which gives each block its own supply at code 5, showed that the preset drew 115 uA
while the pump tracked: its legs ran into its diode or into VSS whenever the macro was
awake, although the diode drives Vctrl only during the search. Fix: the legs run while the
diode-side switch gate is high, which falls tens of ns after CONNECT, so they stop only
once both switches are open. The amplify bench now reads both pins, with the flip-flop
loads on a supply of their own, prints the worst code's power with the code, and reads
1.155 to 1.444 mW over codes 1 to 5 (worst at code 5). At tt every gain, start-up and
code-change figure stayed within 0.013% (amplify bench before and after), and against the
amplify runs of 84432dd the gain errors by code moved by at most 0.016% at ss and ff. The
preset now settles from a stopped diode on its bench (73 ns at tt, against 40 ns with its
legs already running), which is the condition at enable in the whole circuit too. The
plan's aim of 1.40 mW at code 5 is not reached. The next consumers that run whatever the
code are the gain DAC's legs and amplifiers (206 uA) and the pump's steered 100 uA, whose
cut would lower the loop gain and move the pump's static offset while code 1 at ff has
0.2% of gain margin. The preset's two added gates changed the netlist and with it the
seeded mismatch draws: the offset bench read 6.31 ps against 7.26 ps with a per-seed
correlation of 0.20, so that is another draw of the same seeds, not a better circuit.

Control logic
-------------

**The gated flops missed their reset, so READY stayed unknown and every wake
recalibrated.** The clock gate was shut while EN was low, so the gated flops reset only on
a falling EN edge, and d_cosim starts EN low without one. The code-settle counter kept its
unknown start value, READY was unknown (half the supply at the output bridge, read as high
by the kit buffer), and the calibrated flag was never set. Fix: the gate is open while EN
is low. The logic bench checks a second copy whose EN starts low with no edge (0 failures,
5 without the fix). Every whole-circuit figure before this fix that involves READY came
from the unknown signal; the amplify bench at tt gives the same enable-to-READY time
(4.652 us) and code-change result with the real one.

**Icarus 13 crashed** on a variable declared with an initial value inside an automatic
function. Fix: the declaration and the assignment are separate.

**d_cosim could not take the vvp path from the block file.** Icarus opens it relative to the
run folder, and the sign-off tool puts the project root into the deck and what the deck
includes, not into cell files. Fix: the wrapper only names the model, and each deck defines
it with the project-root path.

Benches
-------

**The first CI run of the whole configuration did not finish its sign-off in time.** With
reltol 1e-5, the amplify bench (22.4 us of circuit time) took 58 minutes a corner while eight
runs shared the eight cores, against its 60-minute limit, and the CI run that followed
ended SIGNOFF FAIL after 66 minutes. Its printed tail did not name the failing item; a
bench past its limit counts as a failure. Run here on the same commit, the spec check
ended OPEN (every failing row pending) and the planted fault's run failed its loop row as
it should. Fix: reltol 1e-4 for every bench. The amplify bench at tt then took 25 minutes
alone, and each code's gain error moved by +0.05 to +0.09% against the 1e-5 run (2.57%
against 2.50% at code 3). The clean-clone CI run of commit 3e12f4f then took 32 minutes,
with amplify at 26.5 to 28.5 minutes a corner.

Real-number model
-----------------

**The model's gain misses the transistors' by 2.04% at tt, 2.80% at ss and 1.81% at ff**
(model bench, extracted halves; limit 1.5%). The model computes the gain as 1 + In/Ic
from the DC currents of the halves' own starve groups, which give 2.500 at lock at every
corner, while the short transistor run at setting 2.5 gives 2.552 (tt), 2.572 (ss) and
2.547 (ff). Attempt 1 is that model. Fitting a step term to the transistor run's eight
pairs suggested a step of 1.82 ps (tt) and 1.0 ps (ff) at zero input, worth about 1% of
the eight-point slope. Attempt 2 took the step as a model parameter from its own block
simulation (the loop fixture at lock, pairs at +-1 and +-2 ps with the time step held to
4 ps around them, branch ``step``): 0.068 ps at tt and 0.066 ps at ff, which closes 0.04%
of the gap, so it was not landed. The same run shows the cause: the slope between +-2 ps is
already 2.551 and between +-1 ps 2.536 at tt, 1.4 to 2% above 1 + In/Ic. The gap is the
core's conversion term (the gain-terms item of signoff/pending: 0.88% at code 3 on the
schematic core bench, more in the extracted whole circuit), not a step, and the model does
not carry it. Not found yet: why the loop fixture reads more gain than the whole circuit
at the same code, +2.08, +2.90 and +1.87% against the amplify bench's +1.26, +1.22 and
+1.16% (tt, ss, ff). The offset bench, and so the gain_mismatch row, uses the same
fixture: its mean of 1.80% at tt may carry part of this difference.

**The extraction failed at ss twice.** The preset's first trial from 0 V has a slow tail
at ss and -40 C (Vctrl still rose 20 mV between 100 and 300 ns), so the settled level that
the time constant is read against was not reached in 300 ns; the deck now runs to 700 ns.
The power-down deck's initial operating point failed at ss with a 1 fS shunt on each
junction; 10 fS works at every corner and adds under 0.2 pA on Vctrl.

**Vctrl sits about 155 mV high in power-down** (tt; 180 mV at ff) while the starve footers
are off, and gives it back at wake, so a droop rate read from its slope while asleep
(-0.16 mV/us at ff) would have failed wake records that pass on transistors. The droop is
the change of Vctrl across whole power-downs of 5 and 25 us instead.

**The comparator flips at +49.2 ps on its real drivers** (typical), against -5.5 ps in the
comparator's block bench, whose kit inverters drive both inputs alike: in tda_core the
complement input comes through two more inverters. The search therefore ends about 1.7% of
Ic low, within one preset step, and the 16 tracking cycles remove it (no record fails on
it). Not changed.

**The flow hung in CI.** In the clean-clone runs of 61e2f78, 930afb2 and 1acd7ef, Yosys
and its ABC child sat with no CPU at the start of technology mapping, Yosys waiting to
read ABC's answer and ABC polling its input. The same script finished in 5 to 6 minutes
from /work/main and from clones in short paths, with the CI's environment, stack limit
and ignored signals copied, and inside and outside signoff. It hung again from a clone
in /tmp/ci2/maiden-stretch, and not there once Yosys' temporary folder was /tmp instead
of the flow's build/flow/tmp: the length or the hyphen of that path breaks the ABC pass
(which of the two was not tried). Fix: flow/run.sh leaves TMPDIR at /tmp for the flow.
The flow also runs in ``make build`` again, before signoff starts, and the bench reads
its reports.
