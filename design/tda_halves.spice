* tda_halves: the four matched half cells, the drawn block of the core

* Steered half cell. Both starve currents run all the time, each through a cascode
* whose gate sits at VCASCODE, so that the starve drains stay at one voltage whatever
* happens above it: the steering, the ramp of X down to the output threshold and the
* firing. Above each cascode, the inner pair (ST,
* SC) steers the current from its dump onto the middle node at the half's own edge.
* The outer pair of the digitally controlled path turns In away from X once both
* inputs are high (BT), so the leading half carries In from its own edge to the
* lagging edge plus the AND delay, and the lagging half for the AND delay alone. The
* difference is the input interval, whatever the AND delay.
* While the own input is low, each middle node is tied to its dump node, which
* carries the same current through a copy of the outer device. The middle node then
* starts at its working voltage, and draws no charge from X at the own edge.
* Once the half has fired, the third stage of its threshold chain adds a path from
* each cascode to its dump, the fourth turns the outer devices on the X side off,
* and the fifth pulls X to VSS.
.subckt tda_half X OUT ICG NCG ST SC BT PRE ON VCASCODE VDD VSS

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
* cascode: L=0.6 for output resistance; W=16 as the In one's, so that replicas C and D
* carry one current through like paths (W=8: C 2.9 ps ahead of D at equal current,
* replica fixture, first cycle, schematic, tt; W=16: 0.6 ps)
XIK IQ VCASCODE IS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.6 ad=4.64 as=4.64 pd=32.6 ps=32.6
* inner pair: small, its charge at each edge lands on IQ, behind the cascode
XIP1 IT ST IQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XIP2 ID SC IQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* fired: a second path to the dump, a copy of the inner pair's
XIR ID FIRED IQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* dump through a copy of the outer device, tied to the middle node while idle
XID VDD VDD ID VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
* tie switch: L=0.5 for matching; at L=0.15 its mismatch gave 0.29% of gain sigma in
* each replica, at L=0.5 0.06% (gain table, schematic, tt)
XIS ID SC IT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
* outer pair: L=0.3 keeps the current flat as X falls; passes Ic until the half fires
XIO1 X IGATE IT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
XIO2 VDD VSS IT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
* outer gate: a copy of the In path's, its both-high input held low
XIGP1 IGM VSS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIGP2 IGATE FIRED IGM VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIGN1 IGATE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIGN2 IGATE FIRED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* digitally controlled path: four starve units of n x 5 uA
XNC1 NS NCG VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XNC2 NS NCG VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XNC3 NS NCG VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XNC4 NS NCG VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
* cascode at twice the Ic one's width, for In up to 100 uA: at W=8, NS fell to 0.26 V
* at code 5 and the gain there read 5.5% low (core transfer at +-50 ps, schematic, tt)
XNK NQ VCASCODE NS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.6 ad=4.64 as=4.64 pd=32.6 ps=32.6
XNP1 NT ST NQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNP2 ND SC NQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNR ND FIRED NQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XND VDD VDD ND VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNS ND SC NT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XNO1 X NGATE NT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNO2 VDD BT NT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.6 ps=8.6
* Outer gate: NOR of the both-high edge and FIRED, so the X side falls one stage
* after either and each pair makes before it breaks. The FIRED side pulls down
* slowly: cut fast, the outer device's channel charge pulled IT and IS down (IS
* -15 mV against -7 mV, replica C on a bias fixture, schematic, ss).
XNGP1 NGM BT VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNGP2 NGATE FIRED NGM VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNGN1 NGATE BT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNGN2 NGATE FIRED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge, released by the early tap before the steering crossing
XPR X PRE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* pull-down once the X side is cut: weak, so that the precharge wins at once
XPD X PULL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CX: 8 fF; the threshold stage's gates now hold most of the charge on X. With them,
* about 90 fF in all, for a ramp of about 1.5 ns (replica tc 1.47 ns, schematic, tt).
* A smaller total lets X of the leading half fall into the outer devices' triode region
* before the stop at code 5; a larger one slows the loop (alpha grows with tc).
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* Output threshold stage: short PMOS for a threshold near 0.6 V at the slow corner (a
* long one puts it below 0.56 V at tt, where the cascodes leave saturation), long NMOS.
* Four times the first cut's area: the threshold mismatch of replicas C and D sets Ic
* through the lock: 0.72% of gain sigma each at W=4/2 (gain table, schematic, tt).
* (two W=8 devices, each within 15 um of an n-tap: LU.3)
XO1P1 Y1 X VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO1P2 Y1 X VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO1N Y1 X VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second stage: twice the area, L=0.3 NMOS; at W=1 L=0.15 it gave 0.24% in each replica
XO2P OUT Y1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO2N OUT Y1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Fired stage. FIRED adds the dump paths; the outer gates cut the X side one stage
* later, so that IQ always has a path, and PULL then pulls X down. Cut first, IQ lost
* its current for about 150 ps and IS fell 30 mV (replica C on a bias fixture,
* schematic, ss).
XO3P FIRED OUT VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3N FIRED OUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PULL: the complement of the Ic outer gate
XO5P PULL IGATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO5N PULL IGATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tda_half

.subckt tda_halves TA CA TB CB TAB TL CL PREA PREB PREL ON VCTRL VGAIN VREF VCASCODE OA OB OC OD VDD VSS
* amplifying halves
XA XA OA VCTRL VGAIN TA CA TAB PREA ON VCASCODE VDD VSS tda_half
XB XB OB VCTRL VGAIN TB CB TAB PREB ON VCASCODE VDD VSS tda_half
* replica C: current-starved path alone
XC XC OC VCTRL VSS TL CL VSS PREL ON VCASCODE VDD VSS tda_half
* replica D: digitally controlled path alone, at two units
XD XD OD VSS VREF TL CL VSS PREL ON VCASCODE VDD VSS tda_half
.ends tda_halves
