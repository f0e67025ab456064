# maiden-stretch

maiden-stretch is a SKY130 time-difference amplifier macro. It takes two rising edges,
INA and INB, and returns OUTA and OUTB with the interval between them multiplied by
G = 1 + n/2, where n is the 3-bit GAIN code (1 to 5, so G is 1.5 to 3.5; codes 0, 6 and 7
give 2.5). It is the residue amplifier between the coarse and fine stages of the TDC in a
delay and jitter measurement unit. The gain is set by a ratio of currents, and a replica
loop calibrates it at every enable and holds the calibration through power-down.

## Design

Each amplifying half integrates on a node X, precharged to VDD. A current-starved
current Ic, set by Vctrl, is steered onto X at the half's own edge. A digitally controlled
current In = n x 20 uA is steered onto X at the same edge and steered away at a "both
inputs high" edge that is common to the two halves. The leading half therefore carries
Ic + In for the input interval longer than the lagging half, and the output edges cross
the threshold G x dTin apart, with G = 1 + In/Ic.

Every starve current runs all the time, through a cascode (gate VCASCODE) that holds its
drain still. Once a half has fired, a stage on its output turns both currents to their
dumps and pulls X down, so no starve drain moves after a firing either and nothing
couples back onto Vctrl, VGAIN or VREF while another half is still ramping.

Two replica halves, C (Ic alone) and D (two units of the digitally controlled current),
fire on every CLK rise. A phase-frequency detector and charge pump move Vctrl until they
fire together, so Ic equals two units and G = 1 + n/2 at every corner. At enable a 4-step
SAR, guided by a StrongARM time comparator, presets Vctrl before the pump takes over.
Both units come from one array of seven PMOS legs (five for the gain, two for the
reference), each into a diode of four starve units that is held at the starve drains'
potential.

```
 INA,INB ─► edge buffers ─► half A ◄── both-high edge ──► half B ─► output drivers ─► OUTA,OUTB
                              ▲  VGAIN (n units)            ▲        tda_core (schematic) around
                              │ Vctrl                       │        tda_halves (drawn)
 CLK ─► launch ─► replica C (Ic) ─┐   replica D (2 units, VREF) ─┐
 ─────────────────────────────────┼──────────────────────────────┼───────────────────────
                                  ▼                              ▼
                    tda_pfd ─► tda_cp (hold, discharge, Cloop) ─► Vctrl
                    tda_saff ─► tda_ctrl (SAR, handover, READY, power-down, gain decode)
 IBIAS ─► tda_bias ─► tda_gain_dac (legs n, diode) ─► VGAIN   tda_preset (4 bits) ─► Vctrl
              VLEG └► tda_gain_dac (legs 2, diode) ─► VREF
```

| Block | File | Function |
|---|---|---|
| tda_halves | design/tda_halves.spice, layout/halves.py | Half cells A, B, C, D: starve groups and cascodes, steering pairs, dumps, fired stage, CX, threshold stage. Drawn in common centroid |
| tda_core | design/tda_core.spice | Edge buffers, both-high edge, launch gate, cascode bias, output and replica drivers |
| tda_bias | design/tda_bias.spice | IBIAS diode, leg gates VBP and VLEG, bias gate VBN |
| tda_gain_dac | design/tda_gain_dac.spice | One leg array for VGAIN (code n) and VREF (code 2), each into an amplifier-regulated diode |
| tda_preset | design/tda_preset.spice | 4-bit preset current into a copy of the starve devices |
| tda_pfd | design/tda_pfd.spice | Tri-state phase-frequency detector |
| tda_cp | design/tda_cp.spice | Charge pump, dummy-node servo, hold and discharge switches, 1 pF loop capacitor |
| tda_saff | design/tda_saff.spice | StrongARM time comparator with a NAND SR latch |
| tda_ctrl | rtl/tda_ctrl.sv, design/tda_ctrl.spice | Control logic, run in ngspice through d_cosim and kit buffers |
| tda_top | design/tda_top.spice | Connects the blocks; tda_amplifier joins tda_core and tda_halves, tda_loop the PFD and pump |

tda_core and tda_halves are siblings inside tda_amplifier rather than parent and child, so
that sign-off simulates the extracted halves beside the schematic buffers and still sees
tda_core as a block of its own.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 5 MHz. Its rise launches the replicas; the logic runs on its fall. Keep it running while EN is high |
| IBIAS | input | 10 uA sourced into the pin |
| EN | input | Low powers down, resets the logic and discharges Cloop. Rising starts calibration |
| PD | input | High powers down and holds Vctrl. Falling wakes without a SAR once calibrated, unless the sleep passed 1024 cycles |
| GAIN[2:0] | input | Code n, accepted after two equal samples at CLK falls. READY is low for the cycle after a new code is accepted, while the gain DAC settles |
| INA, INB | input | Rising edge pair, 20 ns after CLK rises, low again at least 10 ns before the next rise |
| OUTA, OUTB | output | Amplified edge pair |
| READY | output | High while calibrated and tracking |

## Results

The whole-circuit figures come from `signoff run signoff/tda.toml` on the work tree of
commit a0348fa (the circuit of this release; the commit after it changed documents and
the pending list), with the four half cells simulated as their extracted layout
(capacitance only) and every other block as its schematic. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff
(1.98 V, 85 C); wake and power-down are at 85 C.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Gain error at setting 2.5 | at most 3% | 1.25% tt, 1.23% ss, 1.16% ff | met |
| Worst gain error over codes 0 to 7, typical | at most 3% | 1.28% (code 6) | met |
| Worst gain error over codes 0 to 7, every corner | at most 3% | 1.28% tt, 1.53% ss (code 5), 2.80% ff (code 1) | met, 0.2% margin at ff |
| Deviation from the best-fit line, +-100 ps | at most 2% | 0.084% (code 5) | met |
| Input-referred offset, sigma of 30 seeds | at most 6 ps | 6.31 ps (7.6 ps as the rms of the four extracted draws' sigmas, 120 seeds) | missed, pending |
| Enable to READY | at most 10 us | 4.65 us at every corner | met |
| Gain error in the first cycles after READY | at most 3% | 1.25% tt, 1.23% ss, 1.16% ff | met |
| Wake after 100 us of power-down | at most 2 us | 1.16 us ss, 0.96 us ff | met |
| Replica loop, ratio of successive errors | 0 to 0.9 | 0.29 ss, 0.48 tt, 0.63 ff | met |
| Active power, worst of codes 0 to 7, VDD and IBIAS pins | at most 1.5 mW | 1.444 mW at code 5 (1.155 mW at code 1, 1.299 mW at code 3) | met, 56 uW margin |
| Gain DAC amplifier, phase margin | at least 45 degrees | 55.8 ff to 85.4 ss | met |
| Pump servo, phase margin | at least 45 degrees | 74.8 to 75.7 | met |
| First pair after a code change with READY high, off by over 3% (own row) | 0 | 0 (READY low for the 5 changes of n; at most 1.13% for the 2 that keep n) | met |
| Gain over mismatch at setting 2.5, mean +- 3 sigma of 30 seeds (own row) | -3 to +3% | -1.50 to 4.89% (mean 1.69%, sigma 1.06%) | missed, pending |
| Power-down current (stretch) | at most 1 uA | 6.84 uA at ff | missed, gates nothing |
| Model gain against the transistors at setting 2.5 | at most 1.5% | 2.04% tt, 2.80% ss, 1.81% ff | missed, pending |
| Model deviation from the best-fit line, +-250 ps (stretch) | at most 3% | 0.0001% tt and ff, 6.25% ss (code 5 leaves its linear range at 185 ps) | missed at ss, gates nothing |
| Model start-up and wake records failed, 200 a corner (own row) | 0 | 0 at every corner | met |
| Logic bench and reset test, failed checks | 0 | 0 | met |
| Routed logic: worst setup and hold slack at the slow and fast corners, 5% derate | at least 0 | 7.09 ns setup, 0.188 ns hold | met |
| Routed logic: routing, antenna and design-rule violations (the flow's KLayout deck checks metal and via layers only) | 0 | 0 | met |

Gain error by code, in percent (amplify bench, same run):

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.26 | -0.56 | 1.10 | 1.25 | 1.10 | 0.97 | 1.28 | 1.26 |
| ss | 1.18 | 1.06 | 1.22 | 1.23 | 1.33 | 1.53 | 1.22 | 1.19 |
| ff | 1.16 | -2.80 | 0.35 | 1.16 | 1.22 | 1.17 | 1.18 | 1.15 |

One row is met with little margin: code 1 at ff reads -2.80%. Active power is highest at
code 5, because the halves' starve currents grow by 40 uA a step of n, and it is read
into both the VDD and IBIAS pins (IBIAS takes 7.7 uW) over each code's whole cycles; the
plan's aim of 1.40 mW at code 5 is not reached (doc/analysis.rst, Active current). The
power-down current rose from 4.57 to 6.84 uA (ff, 85 C) with the replicas' larger
threshold stages, whose short PMOS devices leak; the row is a stretch row.

The offset and the gain over mismatch are another draw of the same 30 seeds: the devices
added to the preset change the netlist, and the seeded draws with it (per-seed
correlation 0.20 against the run of be5bd52, which read 7.26 ps and -2.17 to 5.76%). The
improvement is not a design change.

The model, logic and flow rows come from the same run; the model's
figures are from the model, its parameters from block simulations at the same corner with
the extracted halves, and its comparison from a transistor run (doc/model.rst).

The drawn halves (`signoff run signoff/tda_halves.toml`, SIGNOFF PASS, same work tree) pass DRC with no error in the kit's
KLayout deck and in Magic's full rules, match the schematic in LVS, and meet their own
row: replica C's current-starved delay is 2.39 ns (tt), 2.72 ns (ss) and 2.33 ns (ff),
at least 0.9 ns. The cell is 91.4 by 298.2 um with 2121 fF of wiring; its planted fault
(a missing via from X_C to its capacitor) fails LVS.

![tda_halves](doc/layout_halves.png)

The split of the gain error into its terms, the bias kicks, the offset contributions,
the power-down current by block and the crossings are in doc/analysis.rst; design
failures and their fixes in doc/notes.rst; the review findings and the runs that cover
them in doc/design_review.rst.
The datasheet, with its plots and the runs that gave its figures, is doc/datasheet.rst;
the real-number model, its parameters and its benches are described in doc/model.rst.

## Use

`make` runs the main job: the whole circuit at the typical corner (the amplify bench), and
prints its figures. `make test` runs everything that CI runs: the build (the control
logic, the drawn halves, the routed logic and the benches' stimulus), the logic bench, the Python tests and
`signoff run` on every configuration in signoff/, then prints signoff/pending.

| Target | What it runs |
|---|---|
| `make layout` | layout/halves.py: Magic's device generators, placed and wired, into build/layout/tda_halves.gds |
| `make picture` | doc/layout_halves.png from that GDS |
| `make block-NAME CORNER=...` | One block bench of benches/blocks at tt, ss, ff or a crossing: core, replica, kicks, terms, bias, dac, preset, pfd, cp, saff, hold, sleep, active, ctrl, sizing |
| `make gain-terms CORNER=... [WHOLE=folder]` | Core, terms and kicks benches, then the gain-terms table of doc/analysis.rst |
| `make -j6 crossings` | Each block's shortest bench at the crossings of the supply and temperature ranges |
| `make gain-mismatch` | The offset bench's 30 seeds at codes 1 and 5 at ff (MISMATCH_CORNER) |
| `make sizing` | doc/sizing_table.rst from the gm/ID and delay sweeps |
| `make review` | The two whole-circuit decks of the design review, once at typical |
| `make flow` | flow/run.sh: the kit's stock OpenROAD flow on tda_ctrl (sky130hd, slow and fast corners, 5% derate) into build/flow, then its slack and violations; part of the build, and signoff's flow bench reads its reports |
| `make logic-test` | The logic bench around the model at nominal parameters (model/nominal.params); fails on any failed check |
| `make model-params` | The model bench at tt, then model/nominal.params from its extraction |
| `make datasheet-plots DATASHEET_COMMIT=... [DATASHEET_RUNS=prefix]` | doc/plots from the runs `signoff sim signoff/tda.toml amplify` and `wake` at tt, ss and ff (`--out PREFIXamplify_tt` and so on); CI does not make them, because the runs take 40 to 60 minutes each |

`python3 tools/offset_table.py --corner tt --write doc/offset_table.rst` rewrites the
offset contribution table.

The project needs the sign-off command `signoff`, which is installed on the machine and
is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off. Rows and parts that are not met or not built yet are listed in signoff/pending
with their reasons.

Other tools come from the machine image: ngspice 45, Icarus Verilog 13, Magic (the layout
script and, through signoff, DRC and extraction), Netgen, KLayout (DRC and the picture),
Yosys, OpenROAD and the OpenROAD flow scripts under FLOW_HOME (the logic's flow), and the
SKY130 kit under PDK_ROOT. CI installs make, gawk and diffutils from Debian and numpy and pytest from PyPI. The datasheet plots also need matplotlib from PyPI, which CI does not install.

A clean-clone CI run of commit d79d1c7 took 73 minutes (4399 s) on this machine's 8
cores, with an empty HOME, rc 0 (tda SIGNOFF OPEN on the three pending rows, tda_halves
SIGNOFF PASS, every planted fault caught), and its figures equal those of the results
above. Later commits changed only this paragraph and the active-current bench's list of
saved vectors. The amplify bench (22.4 us
of circuit time at each of three corners, 40 to 47 minutes each with the other benches
sharing the cores) is the longest, so its time-out is 90 minutes. The model bench adds 4
to 10 minutes a corner beside it, and its planted fault runs it again at every corner
after the specification's checks. The flow keeps Yosys' temporary files in /tmp, where
its ABC pass does not hang (doc/notes.rst, Real-number model), and runs in `make build`.
CI is over the 30 minutes that it aims at.
