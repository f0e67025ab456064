* tda_gain_dac: gain DAC (code n, VGAIN) and reference DAC (code 2, VREF) from one leg
* array, each into an amplifier-regulated diode of four starve units

* Logic at L = 0.5 um. An L = 0.15 um PMOS leaks 57 nA when off at the fast
* corner and 85 C, which the power-down current cannot afford.
.subckt tda_dac_nand A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y A STACK VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNB STACK B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tda_dac_nand

.subckt tda_dac_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tda_dac_inv

* Regulated diode. SUM takes the leg current; OUT is the diode gate with the starve
* gates; DRIVE is the amplifier output, joined to OUT one level up (the stability
* bench breaks the loop there). TAIL sets the amplifier current in bias units.
.subckt tda_dac_diode SUM OUT DRIVE SLEEP VLEG VCASCODE VDD VSS TAIL=2

* Full-size copies of the core's path above an In starve group (dump device, inner
* pair, cascode on VCASCODE), at the group's current, so DRAIN sits at the starve
* drain voltage at every code and corner. SUM stays within a threshold of VDD, which
* keeps the dump copy saturated as its original, whose drain is at VDD.
XDO SUM VDD MIDDLE VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDI MIDDLE VDD UPPER VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDK UPPER VCASCODE DRAIN VSS sky130_fd_pr__nfet_01v8 W=16 L=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Diode: four starve units in parallel at the starve group's current, a 1:1 copy of
* the group it feeds. 80 um2 holds the diode term of the gain sigma to 0.24% at
* n = 5 (dac bench, tt).
XU1 DRAIN OUT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU2 DRAIN OUT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU3 DRAIN OUT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU4 DRAIN OUT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* amplifier bias: a quarter leg unit, 5 uA, opened in sleep. Tail units at a quarter
* of the bias unit's density stay saturated at the slow corner, where the tail sits
* near 0.1 V (0.08 V needed).
XLB BIASLEG VLEG VDD VDD sky130_fd_pr__pfet_01v8 W=3.75 L=3.75 ad=1.09 as=1.09 pd=8.08 ps=8.08
XSB BIAS SLEEP BIASLEG BIASLEG sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* BIAS to VSS in sleep: left to decay, the wide tail leaks tens of nA at 85 C
XBZ BIAS SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 m={TAIL} ad=2.32 as=2.32 pd=16.58 ps=16.58

* Target for SUM. A wide follower at about 1.2 uA sits just under a threshold below
* VDD: close enough to keep the outer copy saturated, low enough to leave the legs
* saturated.
XR VDD VDD REFERENCE VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS REFERENCE BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Amplifier. Wide inputs in weak inversion keep the tail above VSS at the slow
* corner; about 2 kohm in each source halves their gm, so the tail current (20 uA in
* the gain DAC) sets the slew rate without raising the loop's unity-gain frequency.
* The output comes from 1:1 mirrors, so it swings to the diode gate at every code
* and corner.
XA1 LOADS SUM SOURCES VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA2 LOADR REFERENCE SOURCER VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSS SOURCES TAIL VSS sky130_fd_pr__res_high_po W=0.35 L=1.7
XRSR SOURCER TAIL VSS sky130_fd_pr__res_high_po W=0.35 L=1.7
XP1 LOADS LOADS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 LOADR LOADR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 DRIVE LOADS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 FOLD LOADR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 FOLD FOLD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5 DRIVE FOLD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compensation, 1 pF and 12 kohm from SUM to the diode gate. The diode, not the
* amplifier, inverts in this loop: the capacitor splits the poles across the diode,
* and the resistor, above 1/gm of the diode at every code, puts the zero in the
* left half plane. A larger resistor helps code 1 and costs code 5, whose diode gm
* is twice as high. Stability bench, schematic: 59.6 degrees at ff code 1, the
* lowest over codes and corners. A code change settles to 0.3% in 118 ns at tt and
* up to 139 ns at ff, from 1 to 5 (dac bench).
XCC SUM ZERO sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRZ ZERO OUT VSS sky130_fd_pr__res_high_po W=0.35 L=11

* bypass, 0.5 pF
XCB OUT VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* sleep
XZ OUT SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tda_dac_diode

.subckt tda_gain_dac N2 N1 N0 SLEEP VLEG VGAIN VGAIN_DRIVE VREF VREF_DRIVE VCASCODE VDD VSS

* Thermometer decode: gain leg k runs into SUMG while n >= k, otherwise into VSS.
* Five unit legs instead of 1, 2 and 4 units, so two legs fewer (40 uA) run all the
* time. Codes 6 and 7 give 5 here; the logic sends 1 to 5 only.
XIS SLEEP AWAKE VDD VSS tda_dac_inv
XI0 N0 N0B VDD VSS tda_dac_inv
XI1 N1 N1B VDD VSS tda_dac_inv
XI2 N2 N2B VDD VSS tda_dac_inv
XF2 N1B N2B AT2 VDD VSS tda_dac_nand
XF2B AT2 AT2B VDD VSS tda_dac_inv
XF1 N0B AT2B AT1 VDD VSS tda_dac_nand
XF1B AT1 AT1B VDD VSS tda_dac_inv
XF3A N1 N0 NOT10 VDD VSS tda_dac_nand
XF3 N2B NOT10 AT3 VDD VSS tda_dac_nand
XF3B AT3 AT3B VDD VSS tda_dac_inv
XF5A N1B N0B ANY10 VDD VSS tda_dac_nand
XF5B N2 ANY10 AT5B VDD VSS tda_dac_nand
XF5 AT5B AT5 VDD VSS tda_dac_inv
XG1S AT1 AWAKE USE1B VDD VSS tda_dac_nand
XG1D AT1B AWAKE DUMP1B VDD VSS tda_dac_nand
XG2S AT2 AWAKE USE2B VDD VSS tda_dac_nand
XG2D AT2B AWAKE DUMP2B VDD VSS tda_dac_nand
XG3S AT3 AWAKE USE3B VDD VSS tda_dac_nand
XG3D AT3B AWAKE DUMP3B VDD VSS tda_dac_nand
XG4S N2 AWAKE USE4B VDD VSS tda_dac_nand
XG4D N2B AWAKE DUMP4B VDD VSS tda_dac_nand
XG5S AT5 AWAKE USE5B VDD VSS tda_dac_nand
XG5D AT5B AWAKE DUMP5B VDD VSS tda_dac_nand

* Leg array, one common-centroid group: five gain units and two reference units.
* 20 uA a unit; 56 um2 at gm/ID 5 holds the leg term of the gain sigma to 0.24% at
* n = 5, and VLEG stays near 0.12 V at the slow corner with the legs saturated
* (dac bench).
XL1 LEG1 VLEG VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=3.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
XL2 LEG2 VLEG VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=3.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
XL3 LEG3 VLEG VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=3.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
XL4 LEG4 VLEG VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=3.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
XL5 LEG5 VLEG VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=3.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
XLRA LEGRA VLEG VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=3.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
XLRB LEGRB VLEG VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=3.75 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Steering pairs, 8 um of switch per leg unit, wells on the leg drain. Unused gain
* legs run into VSS, so no leg stops at a code change and VLEG sees no gate-charge
* step. In sleep both devices of every pair open, which stops the legs while VLEG
* stays biased.
XS1 SUMG USE1B LEG1 LEG1 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD1 VSS DUMP1B LEG1 LEG1 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2 SUMG USE2B LEG2 LEG2 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD2 VSS DUMP2B LEG2 LEG2 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS3 SUMG USE3B LEG3 LEG3 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD3 VSS DUMP3B LEG3 LEG3 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4 SUMG USE4B LEG4 LEG4 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD4 VSS DUMP4B LEG4 LEG4 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS5 SUMG USE5B LEG5 LEG5 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD5 VSS DUMP5B LEG5 LEG5 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* reference legs: a series switch each, opened in sleep
XSRA SUMR SLEEP LEGRA LEGRA sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRB SUMR SLEEP LEGRB LEGRB sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Regulated diodes. The reference amplifier runs at a quarter of the current: its
* code never changes, so it only has to hold VREF.
XGAIN SUMG VGAIN VGAIN_DRIVE SLEEP VLEG VCASCODE VDD VSS tda_dac_diode TAIL=4
XREFERENCE SUMR VREF VREF_DRIVE SLEEP VLEG VCASCODE VDD VSS tda_dac_diode TAIL=1
.ends tda_gain_dac
