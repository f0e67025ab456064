* tda_top: maiden-stretch time-difference amplifier, blocks connected

* replica loop: phase detector into the pump
.subckt tda_loop REF FB CLEAR TRACK DISCHARGE SLEEP VBN VCTRL VDD VSS
xpfd REF FB CLEAR UP UPB DN DNB VDD VSS tda_pfd
xpump UP UPB DN DNB TRACK DISCHARGE SLEEP VBN VCTRL DUMMY DUMMY VDD VSS tda_cp
.ends tda_loop

* Amplifier: the drawn half cells and the schematic buffers around them. The two are
* siblings here, not parent and child, so that each is a block of its own for sign-off.
.subckt tda_amplifier INA INB CLK LAUNCH ON VCTRL VGAIN VREF VBP VCASCODE OUTA OUTB REF FB SREF SREFB SFB VDD VSS
xcore INA INB CLK LAUNCH VBP TA CA TB CB TAB TL CL PREA PREB PREL VCASCODE OA OB OC OD OUTA OUTB REF FB SREF SREFB SFB
+ VDD VSS tda_core
xhalves TA CA TB CB TAB TL CL PREA PREB PREL ON VCTRL VGAIN VREF VCASCODE OA OB OC OD VDD VSS tda_halves
.ends tda_amplifier

.subckt tda_top CLK IBIAS EN PD GAIN2 GAIN1 GAIN0 INA INB OUTA OUTB READY VDD VSS

* bias and currents
xbias IBIAS SLEEP VBP VBN VLEG VDD VSS tda_bias
* gain DAC at code n and reference DAC at code 2, one leg array
xgain N2 N1 N0 SLEEP VLEG VGAIN VGAIN VREF VREF VCASCODE VDD VSS tda_gain_dac
xpreset P3 P2 P1 P0 CONNECT SLEEP VBP VCTRL VDD VSS tda_preset

* replica loop
xloop REF FB CLEAR TRACK DISCHARGE SLEEP VBN VCTRL VDD VSS tda_loop
xcomparator SFB SREF SREFB CMP CMPB VDD VSS tda_saff

* control
xcontrol CLK EN PD GAIN2 GAIN1 GAIN0 CMP N2 N1 N0 P3 P2 P1 P0 CONNECT CLEAR TRACK DISCHARGE SLEEP
+ ON LAUNCH READY VDD VSS tda_ctrl

* amplifier
xcore INA INB CLK LAUNCH ON VCTRL VGAIN VREF VBP VCASCODE OUTA OUTB REF FB SREF SREFB SFB VDD VSS tda_amplifier

* estimated wire loads of the long nets
cwire_vctrl VCTRL VSS 20f
cwire_vgain VGAIN VSS 15f
cwire_vref VREF VSS 15f
cwire_vbp VBP VSS 20f
cwire_vleg VLEG VSS 20f
cwire_vcascode VCASCODE VSS 20f
cwire_on ON VSS 30f
cwire_clk CLK VSS 10f
.ends tda_top
