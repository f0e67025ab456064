* tda_bias: leg gate VBP, bias unit gate VBN and the gain DACs' leg gate VLEG from the
* 10 uA IBIAS input
.subckt tda_bias IBIAS SLEEP VBP VBN VLEG VDD VSS

XIP AWAKE SLEEP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN AWAKE SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* Input diode, two bias units. Its drain is held at VBP by the cascode, so the
* sink below the VBP diode, whose drain is VBP itself, sees the same VDS. At the
* slow corner VBP is only about 0.25 V and the sink would otherwise read 5% low.
XD1 INPUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 INPUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC IBIAS CASCODE INPUT VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink for the two VBP legs
XM1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBP diode. The switch copy keeps the leg drain where the DAC legs sit.
XPD DIODELEG VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPDS VBP VSS DIODELEG DIODELEG sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode gate one VGS above VBP, at the input cascode's current density. Its
* leg current also returns through the VBP node, so both legs set VBP.
XPC SHIFTLEG VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCS CASCODE VSS SHIFTLEG SHIFTLEG sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH CASCODE CASCODE VBP VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBN diode, one bias unit fed by a leg
XPN VBNLEG VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNS VBN VSS VBNLEG VBNLEG sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sleep. VBP at VDD turns every leg off, and IBIAS is shorted to VSS so that
* the input current has a path. The switch copies keep their gates at VSS, so
* their floating wells are not pumped above VDD when SLEEP rises.
XSP VBP AWAKE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN VBN SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSI IBIAS SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VLEG sinks, gate VLN. They are wide (a quarter of the bias unit's density), so
* they stay saturated at the 0.13 V of VLEG at the slow corner. The VLN diode is
* cascoded so that its drain sits at VLEG as well: with its drain at its own VGS
* the sinks read 9% low at the slow corner. The cascode's shift current returns
* through VLEG, so five sinks carry the VLEG diode's 20 uA and the shift's 5 uA.
XLF VLNLEG VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLFS VLN VSS VLNLEG VLNLEG sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLNC VLN VLNSHIFT VLNBOTTOM VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLN VLNBOTTOM VLN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLNZ VLN SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLG SHIFTLEGV VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLGS VLNSHIFT VSS SHIFTLEGV SHIFTLEGV sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLSH VLNSHIFT VLNSHIFT VLEG VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* in sleep the shift gate goes to VSS, or it would discharge into the held VLEG
XLSZ VLNSHIFT SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLM1 VLEG VLN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLM2 VLEG VLN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLM3 VLEG VLN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLM4 VLEG VLN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLM5 VLEG VLN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VLEG diode. In sleep its switch copy opens and the sinks stop, so VLEG is held on
* the leg gates (about 3 pF) and wake does not wait for it. It rises 75 to 100 mV
* as the opened legs' channels fill, and returns as they close (bias bench).
XLD VLEGDIODE VLEG VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=3.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
XLDS VLEG SLEEP VLEGDIODE VLEGDIODE sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tda_bias
