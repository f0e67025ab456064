maiden-stretch datasheet
========================

maiden-stretch is a SKY130 time-difference amplifier macro. It takes two rising edges,
INA and INB, and returns OUTA and OUTB with the interval between them multiplied by
G = 1 + n/2, where n is the GAIN code (1 to 5, so G is 1.5 to 3.5; codes 0, 6 and 7 give
n = 3, G = 2.5). Each amplifying half integrates a current-starved current Ic onto a
precharged node, and the leading half also carries a digitally controlled current of
n units for the input interval, so the output edges come G times the input interval
apart with G = 1 + In/Ic. A replica loop locks Ic to two units at every enable (a 4-step
SAR, then a phase-frequency detector and charge pump), so the gain is set by a ratio of
currents at every corner, and the loop capacitor holds the calibration through
power-down.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - input
     - 5 MHz. Its rise launches the replicas and its fall clocks the logic. It must keep
       running while EN is high.
   * - IBIAS
     - input
     - 10 uA sourced into the pin
   * - EN
     - input
     - Low powers down, resets the logic and discharges the loop capacitor. A rising EN
       starts calibration.
   * - PD
     - input
     - High powers down and holds Vctrl. A falling PD wakes the macro without a SAR once it
       is calibrated, unless the sleep lasted more than 1024 cycles.
   * - GAIN[2:0]
     - input
     - Code n, taken after two equal samples at CLK falls
   * - INA, INB
     - input
     - Rising edge pair, 20 ns after the CLK rise, low again at least 10 ns before the next
       CLK rise
   * - OUTA, OUTB
     - output
     - Amplified edge pair
   * - READY
     - output
     - High while the macro is calibrated and tracking

Operation
---------

Enable and calibration
~~~~~~~~~~~~~~~~~~~~~~

Each 200 ns cycle starts at the CLK rise, which launches the two replica halves. The input
pair follows 20 ns later, and the logic changes its outputs at the CLK fall, away from
every timing event. When EN rises, with the loop capacitor discharged, the logic connects
a preset current onto Vctrl and runs a 4-step SAR on it, guided by a time comparator that
sees which replica fired first. It then hands Vctrl over to the charge pump, which tracks
every cycle, and raises READY after 16 tracking cycles. The sequence counts cycles, so
READY comes at the same time at every corner.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

PD is synchronised to CLK. At the first CLK fall after it the pump stops and holds Vctrl,
the core's clock is gated and READY falls; at the next the bias, both gain DACs and the
pump are cut. A falling PD reverses the order: bias on, two cycles of settling, tracking,
and READY four cycles later. No SAR runs, because the loop capacitor still holds Vctrl,
unless PD came before the first calibration finished or the sleep lasted more than 1024
cycles, in which case the whole calibration runs again.

Gain code change
~~~~~~~~~~~~~~~~

A new code is taken after two equal samples at CLK falls. When it changes n, READY is low
for the cycle after the change while the gain DAC settles; a change that keeps n (for
example 3 to 0) leaves READY high. The first input pair may come 120 ns after the CLK fall
at which the code is taken.

Electrical characteristics
--------------------------

The figures come from the runs below. Every run simulates the whole circuit with every
block on transistors: the four half cells as their extracted layout (capacitance only)
and every other block as its schematic. Typical is tt (1.8 V, 27 C); minimum and maximum
are over tt, ss (1.62 V, -40 C) and ff (1.98 V, 85 C), and name their corner. The wake
bench runs every corner at 85 C. Where runs A and W and run S give the same figure, they
agree to the digits printed.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - What was run
     - Circuit
   * - A
     - ``signoff sim signoff/tda.toml amplify --corner C``, C = tt, ss and ff, commit a0348fa
     - extracted halves, transistors
   * - W
     - ``signoff sim signoff/tda.toml wake --corner C --at temp=85``, C = tt, ss and ff, commit a0348fa
     - extracted halves, transistors
   * - S
     - ``signoff run signoff/tda.toml`` on the work tree of commit a0348fa, as recorded in
       the README's results
     - extracted halves, transistors
   * - M
     - the model bench at tt, ss and ff in run S (doc/model.rst, Results)
     - model, with parameters from block simulations (extracted halves); transistor run for
       the comparison

.. list-table::
   :header-rows: 1
   :widths: 20 22 9 9 9 6 13 12

   * - Parameter
     - Condition
     - Min
     - Typical
     - Max
     - Unit
     - Specification
     - Source
   * - Gain error at setting 2.5
     - Code 3, best-fit slope over +-100 ps, after calibration
     - 1.16 (ff)
     - 1.25
     - 1.25 (tt)
     - %
     - within +-3, every corner
     - A, extracted
   * - Worst gain error over codes 0 to 7
     - Magnitude, the worst code of each corner
     - 1.28 (tt, code 6)
     - 1.28
     - 2.80 (ff, code 1)
     - %
     - at most 3, every corner
     - A, extracted
   * - Deviation from the best-fit line
     - +-100 ps, settings 1.5 to 3.5, share of output span, tt
     -
     - 0.084 (code 5)
     -
     - %
     - at most 2
     - S, extracted
   * - Input-referred offset
     - Zero input, setting 2.5, untrimmed, sigma of 30 seeds, tt
     -
     - 6.31
     -
     - ps
     - at most 6
     - S, extracted
   * - Gain error over mismatch
     - Setting 2.5, 30 seeds, tt: mean - 3 sigma, mean, mean + 3 sigma
     - -1.50
     - 1.69
     - 4.89
     - %
     - -3 to +3
     - S, extracted
   * - Enable to READY
     - Loop capacitor discharged at enable
     - 4.65
     - 4.65
     - 4.65
     - us
     - at most 10
     - A, extracted
   * - Gain error after READY
     - Setting 2.5, the first pairs after READY
     - 1.16 (ff)
     - 1.25
     - 1.25 (tt)
     - %
     - at most 3
     - A, extracted
   * - Wake time
     - After 100 us of power-down, until the gain stays within 3%, 85 C
     - 0.96 (tt)
     - 0.96
     - 1.16 (ss)
     - us
     - at most 2, ss and ff at 85 C
     - W, extracted
   * - Gain error after wake
     - Setting 2.5, last pair of the run (2.96 us after wake), 85 C
     - 0.95 (ff)
     - 1.03
     - 2.00 (ss)
     - %
     -
     - W, extracted
   * - Pairs off by over 3% after a code change
     - First pair, 120 ns after the change, with READY high
     - 0
     - 0
     - 0
     - pairs
     - 0
     - A, extracted
   * - Replica loop, ratio of successive errors
     - From a Vctrl offset, on the way to lock
     - 0.29 (ss)
     - 0.48
     - 0.63 (ff)
     -
     - 0 to 0.9
     - S, extracted
   * - Gain DAC amplifier, phase margin
     - Worst code
     - 55.8 (ff)
     - 69.4
     - 85.4 (ss)
     - degrees
     - at least 45
     - S, extracted
   * - Pump servo, phase margin
     -
     - 74.8 (ff)
     - 75.6
     - 75.7 (ss)
     - degrees
     - at least 45
     - S, extracted
   * - Active power
     - 5 MHz CLK, a pair every cycle, worst code (5), VDD and IBIAS pins
     - 1.271 (ss)
     - 1.444
     - 1.659 (ff)
     - mW
     - at most 1.5, tt
     - A, extracted
   * - Idle power
     - 5 MHz CLK, no input pairs, code 3, VDD and IBIAS pins
     - 1.129 (ss)
     - 1.281
     - 1.465 (ff)
     - mW
     -
     - A, extracted
   * - Power-down current
     - VDD pin, second half of 100 us of power-down, 85 C
     - 0.048 (ss)
     - 0.56
     - 6.84 (ff)
     - uA
     - at most 1, ff at 85 C (stretch)
     - W, extracted
   * - Model agreement
     - Model gain against the transistors, setting 2.5, each corner
     - 1.81 (ff)
     - 2.04
     - 2.80 (ss)
     - %
     - at most 1.5
     - M, model
   * - Model linearity
     - +-250 ps, worst setting
     - 0.0001 (ff)
     - 0.0001
     - 6.25 (ss, code 5)
     - %
     - at most 3 (stretch)
     - M, model
   * - Start-up and wake records failed
     - 200 records a corner: PD phase, sleep length, interrupted search, comparator offset, code
     - 0
     - 0
     - 0
     - records
     - none
     - M, model

Gain error by code after calibration, in percent, as the bench printed it (run A, extracted
halves):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 1.258
     - -0.5578
     - 1.103
     - 1.251
     - 1.104
     - 0.9719
     - 1.277
     - 1.258
   * - ss
     - 1.175
     - 1.062
     - 1.216
     - 1.225
     - 1.327
     - 1.525
     - 1.224
     - 1.191
   * - ff
     - 1.159
     - -2.798
     - 0.3516
     - 1.161
     - 1.218
     - 1.17
     - 1.179
     - 1.15

On a code change that changes n, READY is low for the first pair at every corner (five of
the seven changes in the amplify bench). The two changes that keep n leave READY high, and
their first pairs are at most 1.13% off (ss). The specification sets active power at tt,
where it is highest at code 5, 1.444 mW into the VDD and IBIAS pins, and lowest at code 1,
1.155 mW: each step of n adds 72 uW of starve current in the two amplifying halves. At ff
the macro draws 1.659 mW at code 5.

Plots
-----

The plots are made by ``make datasheet-plots DATASHEET_RUNS=PREFIX DATASHEET_COMMIT=a0348fa``
from the waveforms of runs A and W, whose folders are PREFIXamplify_tt, PREFIXwake_tt and so
on. The script measures the waveforms with the benches' own post script and edge
measurement, and fails unless every figure that it computes equals the one that the bench
printed. CI does not make the plots, because each run takes 40 to 60 minutes.

.. image:: plots/transfer.png

The output interval against the input interval at every code at tt, with the best-fit line
of each code n; codes 0, 6 and 7 lie on code 3's (run A, extracted halves, transistors).

.. image:: plots/gain_error.png

The gain error of each code at each corner after calibration, of which code 1 at ff is the
worst (run A, extracted halves, transistors).

.. image:: plots/startup.png

Vctrl and READY from EN with the loop capacitor discharged show the four SAR steps, the
handover to the charge pump and READY 4.65 us after EN at every corner (run A, extracted
halves, transistors).

.. image:: plots/wake.png

The gain of each two neighbouring input pairs (-100 and +100 ps) after 100 us of
power-down at 85 C is plotted against the time after PD falls, and pairs before the macro
is awake have no output edge (run W, extracted halves, transistors).

Limits not met
--------------

Three rows of the specification are missed and stand in signoff/pending:

* Input-referred offset: sigma 6.31 ps over 30 seeds at tt against at most 6 ps (run S,
  extracted halves), after four recorded attempts. Earlier draws of the same seeds on the
  drawn halves read 7.26, 8.47 and 8.33 ps; the rms of the four sigmas is 7.6 ps.
* Gain error over mismatch at setting 2.5: mean 1.69% and sigma 1.06% over 30 seeds at tt,
  so -1.50 to 4.89% against -3 to +3% (run S, extracted halves), after three recorded
  attempts. The recorded run at ff (``make gain-mismatch``, commit be5bd52, extracted
  halves) gives -4.88 to 0.60% at code 1 and -1.21 to 4.31% at code 5.
* Model agreement: the model's gain is 1.81 to 2.80% from the transistors' at setting 2.5
  against at most 1.5% (run M, model): it leaves out the core's conversion term
  (doc/model.rst), after two recorded attempts.

The stretch rows, which gate nothing, are also missed: the power-down current, 6.84 uA at
ff and 85 C against 1 uA (run W, extracted halves), and the model's linearity over
+-250 ps at ss, 6.25% against 3% (run M, model), where code 5's linear range ends at
185 ps.
