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

GAIN_TERMS_TABLE

Bias kicks
----------

The kicks bench runs the real cycle (CLK high for 100 ns, the pair 20 ns after the CLK
rise and high for 40 ns) with the real bias, gain DAC and loop blocks, the pump held so
that only coupling moves Vctrl. It prints the largest movement of each bias during a
ramp, taken against its level just before that cycle's CLK rise, so that a step left by
an earlier firing counts. Budget: 0.1 mV.

KICKS_TABLE

Mismatch
--------

MISMATCH_TEXT

Offset contributions
--------------------

``python3 tools/offset_table.py --corner tt`` shifts the threshold of each device of half
A and of its edge buffer in turn (a source in series with its gate, in a copy of the
netlist under build/), reads the core's output interval at zero input at +5 and -5 mV,
and multiplies the input-referred slope by the device's threshold sigma from the kit's
mismatch model (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, with the model's
small-size factors; 0.47% um for the MIM). Half B holds the same devices with the opposite
sign, so each term counts twice in quadrature. Only threshold mismatch is modelled, as in
the kit. Core bench fixture, schematic, tt:

.. include:: offset_table.rst

OFFSET_TEXT

Power-down current
------------------

The sleep bench (``make block-sleep CORNER=ff``) powers each block from its own supply,
with the control block's output buffers at the levels that power-down sets, CLK running
and IBIAS from its own source, and averages each supply over 2 us of a transient at ff,
1.98 V and 85 C (schematic).

SLEEP_TABLE

Crossings
---------

``make -j6 crossings`` runs each block's shortest bench at the corners that the supply
and temperature ranges allow beyond the three sign-off corners: ff at 1.62 V and 85 C,
ss at -40 C with resistors and capacitors low, and ff at 85 C with them high. Results are
in build/crossings.

CROSSINGS_TEXT
