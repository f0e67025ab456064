* tda_gain_dac: binary-weighted leg DAC into a regulated starve-unit diode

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

.subckt tda_gain_dac N2 N1 N0 SLEEP VBP VGAIN VDD VSS

* steering decode
XIS SLEEP AWAKE VDD VSS tda_dac_inv
XI0 N0 N0B VDD VSS tda_dac_inv
XI1 N1 N1B VDD VSS tda_dac_inv
XI2 N2 N2B VDD VSS tda_dac_inv
XG0S N0 AWAKE USE0B VDD VSS tda_dac_nand
XG0D N0B AWAKE DUMP0B VDD VSS tda_dac_nand
XG1S N1 AWAKE USE1B VDD VSS tda_dac_nand
XG1D N1B AWAKE DUMP1B VDD VSS tda_dac_nand
XG2S N2 AWAKE USE2B VDD VSS tda_dac_nand
XG2D N2B AWAKE DUMP2B VDD VSS tda_dac_nand

* legs
XL0A LEG0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1A LEG1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1B LEG1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2A LEG2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2B LEG2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2C LEG2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2D LEG2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steering pairs, 4 um of switch per leg unit, wells on the leg drain. Unused
* legs run into VSS, so no leg ever stops and VBP sees no gate-charge step. With
* the gate at VSS a switch sits near threshold, so at the slow corner it is a
* saturated cascode and the leg drain does not move with SUM or with the code.
XS0 SUM USE0B LEG0 LEG0 sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD0 VSS DUMP0B LEG0 LEG0 sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 SUM USE1B LEG1 LEG1 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD1 VSS DUMP1B LEG1 LEG1 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2 SUM USE2B LEG2 LEG2 sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XD2 VSS DUMP2B LEG2 LEG2 sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Diode unit with its drain where the starve drains sit. The series device is
* one unit's share of the steering device below the starves, so the diode drain
* follows the starve drain at every code and corner. The amplifier closes the
* loop from SUM to VGAIN. A plain gate-drain connection cannot do this, because
* VGAIN sits below the starve drain potential at the typical and fast corners.
XC SUM VDD DRAIN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU DRAIN VGAIN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Reference for SUM. A wide device at 1.25 uA sits about 0.1 V closer to VDD
* than the series device at code 1, which keeps that device saturated.
XR VDD VDD REFERENCE VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS REFERENCE BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier bias, one leg into a bias unit, 2.5 uA tail
XLB BIASLEG VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB BIAS SLEEP BIASLEG VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Amplifier. Wide inputs in weak inversion keep the tail above VSS at the slow
* corner (SUM is near 0.87 V there). The output comes from mirrors, so it can
* swing below the tail, which code 1 needs at the fast corner. The 1:4 output
* mirrors give 5 uA of slew current.
XA1 LOADS SUM TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 LOADR REFERENCE TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 LOADS LOADS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 LOADR LOADR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 VGAIN LOADS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP4 FOLD LOADR VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4 FOLD FOLD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5 VGAIN FOLD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Compensation, 1 pF from SUM with 37 kohm in series. The capacitor makes the
* unit a diode at high frequency. The resistor sets a zero near the diode pole,
* which damps the ringing that a code change otherwise starts.
XCC SUM ZERO sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRZ ZERO VGAIN VSS sky130_fd_pr__res_high_po W=0.35 L=40

* bypass, 0.5 pF
XCB VGAIN VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* sleep
XZ VGAIN SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tda_gain_dac
