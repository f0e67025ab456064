* tda_core: edge buffers, both-high edge, clamp bias and output buffers around the half cells


* Edge buffer: early tap for the precharge, then a true and complement pair.
* C falls one stage after T rises, so every pair makes before it breaks and
* its common node stays put. The switching instant is C falling.
.subckt tda_edge IN PRE T C VDD VSS
* first stage: L=0.3 for matching, it sees the slowest edge
XI1P A1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI1N A1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2P PRE A1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2N PRE A1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3P A3 PRE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI3N A3 PRE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4P T A3 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT4N T A3 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC5P C T VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC5N C T VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wiring to the four pairs that this edge steers
CWT T VSS 5f
CWC C VSS 5f
.ends tda_edge

* Both-high edge: a NAND drawn twice with its inputs swapped, so its delay is the
* same whichever input comes last, then the true output. Each half makes its own
* complement (its outer gate). The delay must outlast the edges of both inputs.
.subckt tda_both A B T VDD VSS
XP1 N A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 N B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 N A M1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 M1 B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 N B M2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 M2 A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* delay: three long-channel inverters
XI2P N2 N VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N N2 N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3P N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI3N N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4P T N3 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT4N T N3 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWT T VSS 5f
.ends tda_both

* Plain inverter
.subckt tda_inv A Y VDD VSS WP=2 WN=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W={WP} L=0.15 ad={WP*0.29} as={WP*0.29} pd={2*WP+0.58} ps={2*WP+0.58}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={WN} L=0.15 ad={WN*0.29} as={WN*0.29} pd={2*WN+0.58} ps={2*WN+0.58}
.ends tda_inv

.subckt tda_core INA INB CLK LAUNCH ON VCTRL VGAIN VREF VBP OUTA OUTB REF FB SREF SREFB SFB VDD VSS

* edge buffers
XEA INA PREA TA CA VDD VSS tda_edge
XEB INB PREB TB CB VDD VSS tda_edge
* replica launch: CLK gated by LAUNCH
XLGP LN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLGP2 LN LAUNCH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLGN1 LN CLK LM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLGN2 LM LAUNCH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLI LN LCK VDD VSS tda_inv WP=1 WN=0.5
XEL LCK PREL TL CL VDD VSS tda_edge

* Cascode bias: four leg units into a half-width copy of the Ic cascode, over a long
* device in triode. The copy sits at the cascode's current density, so the Ic starve
* drains sit at the triode device's drop: 0.34 V typical, 0.31 V slow, 0.35 V fast.
* Lower costs starve output resistance; higher puts the cascodes' knee above where X
* has fallen to by the time the X side is cut at the slow corner.
XCBP1 VCASCODE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBP2 VCASCODE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBP3 VCASCODE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBP4 VCASCODE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBK VCASCODE VCASCODE CASCODEFOOT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBT1 CASCODEFOOT VCASCODE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBT2 CASCODEFOOT VCASCODE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Bypass, 3 pF: a cascode that nears its knee as its X fires pulls on its gate, and
* VCASCODE is common to the four halves.
XCBC VCASCODE VSS sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7

* both inputs high
XAB TA TB TAB VDD VSS tda_both
* the four half cells
XHALVES TA CA TB CB TAB TL CL PREA PREB PREL ON VCTRL VGAIN VREF VCASCODE OA OB OC OD VDD VSS tda_halves

* output drivers, each into two flip-flop inputs
XOA OA OUTA VDD VSS tda_inv WP=4 WN=2
XOB OB OUTB VDD VSS tda_inv WP=4 WN=2

* replica drivers: separate buffers for the PFD and the comparator on each
* replica, so C and D carry the same load
XRC1 OC FB VDD VSS tda_inv WP=2 WN=1
XRC3 OC SFB VDD VSS tda_inv WP=4 WN=2
XRC5 OC RC5 VDD VSS tda_inv WP=2 WN=1
XRC6 RC5 RC6 VDD VSS tda_inv WP=2 WN=1
XRD1 OD REF VDD VSS tda_inv WP=2 WN=1
XRD3 OD SREF VDD VSS tda_inv WP=4 WN=2
XRD5 OD RD5 VDD VSS tda_inv WP=2 WN=1
XRD6 RD5 SREFB VDD VSS tda_inv WP=2 WN=1
* dummy load matching the comparator's complement input
CRCD RC6 VSS 2f

.ends tda_core
