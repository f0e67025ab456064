* tda_halves: the four matched half cells, the drawn block of the core

* Steered half cell. Both starve currents run all the time. The inner pair (ST, SC)
* steers each current from its dump onto the middle node at the half's own edge. The
* outer pair of the digitally controlled path (BT, BC) turns In away from X once both
* inputs are high, so the leading half carries In from its own edge to the lagging
* edge plus the AND delay, and the lagging half for the AND delay alone. The
* difference is the input interval, whatever the AND delay.
* While the own input is low, each middle node is tied to its dump node, which
* carries the same current through a copy of the outer device. The middle node then
* starts at its working voltage, and draws no charge from X at the own edge.
.subckt tda_half X OUT ICG NCG ST SC BT BC PRE ON VCLAMP VDD VSS

* current-starved path: four starve units of 10 uA at lock
XIC1 IS ICG IF1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XIC2 IS ICG IF2 VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XIC3 IS ICG IF3 VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XIC4 IS ICG IF4 VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
* footers cut Ic in sleep; Vctrl stays held on the loop capacitor
XIF1 IF1 ON VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XIF2 IF2 ON VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XIF3 IF3 ON VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XIF4 IF4 ON VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
* inner pair: small, its charge at each edge lands on the middle node
XIP1 IT ST IS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XIP2 ID SC IS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* dump through a copy of the outer device, tied to the middle node while idle
XID VDD VDD ID VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
XIS ID SC IT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* outer pair: L=0.3 keeps the current flat as X falls; always passes for Ic
XIO1 X VDD IT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
XIO2 VDD VSS IT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6

* digitally controlled path: four starve units of n x 5 uA
XNC1 NS NCG VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XNC2 NS NCG VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XNC3 NS NCG VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XNC4 NS NCG VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XNP1 NT ST NS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNP2 ND SC NS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XND VDD VDD ND VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNS ND SC NT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XNO1 X BC NT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNO2 VDD BT NT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6

* precharge, released by the early tap before the steering crossing
XPR X PRE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* clamp holds X near 0.35 V (0.45 V at the slow corner) after firing, so no starve
* device leaves saturation. W=1 keeps its leakage small at the output threshold,
* which is only 0.72 V at the slow corner.
XCL VDD VCLAMP X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* CX: 32 fF plus about 40 fF of devices, for a ramp of about 1.2 ns. A larger CX
* scales the offset from starve mismatch; a smaller one lets X of the leading half
* fall into the outer devices' triode region before the stop at code 5.
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* output threshold stage: long NMOS for matching, short PMOS to keep the threshold
* above the clamp at the slow corner
XO1P Y1 X VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1N Y1 X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2P OUT Y1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2N OUT Y1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tda_half

.subckt tda_halves TA CA TB CB TAB CAB TL CL PREA PREB PREL ON VCTRL VGAIN VREF VCLAMP OA OB OC OD VDD VSS
* amplifying halves
XA XA OA VCTRL VGAIN TA CA TAB CAB PREA ON VCLAMP VDD VSS tda_half
XB XB OB VCTRL VGAIN TB CB TAB CAB PREB ON VCLAMP VDD VSS tda_half
* replica C: current-starved path alone
XC XC OC VCTRL VSS TL CL VSS VDD PREL ON VCLAMP VDD VSS tda_half
* replica D: digitally controlled path alone, at two units
XD XD OD VSS VREF TL CL VSS VDD PREL ON VCLAMP VDD VSS tda_half
.ends tda_halves
