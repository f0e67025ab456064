* tda_top: maiden-stretch time-difference amplifier, blocks connected
* tda_core is the level above the drawn halves, so it is included, not listed
.include tda_core.spice

* replica loop: phase detector into the pump
.subckt tda_loop REF FB CLEAR TRACK DISCHARGE SLEEP VBN VCTRL VDD VSS
xpfd REF FB CLEAR UP UPB DN DNB VDD VSS tda_pfd
xpump UP UPB DN DNB TRACK DISCHARGE SLEEP VBN VCTRL DUMMY DUMMY VDD VSS tda_cp
.ends tda_loop

.subckt tda_top CLK IBIAS EN PD GAIN2 GAIN1 GAIN0 INA INB OUTA OUTB READY VDD VSS

* bias and currents
xbias IBIAS SLEEP VBP VBN VLEG VDD VSS tda_bias
* gain DAC at code n and reference DAC at code 2, one leg array
xgain N2 N1 N0 SLEEP VLEG VGAIN VGAIN VREF VREF VDD VSS tda_gain_dac
xpreset P3 P2 P1 P0 CONNECT SLEEP VBP VCTRL VDD VSS tda_preset

* replica loop
xloop REF FB CLEAR TRACK DISCHARGE SLEEP VBN VCTRL VDD VSS tda_loop
xcomparator SFB SREF SREFB CMP CMPB VDD VSS tda_saff

* control
xcontrol CLK EN PD GAIN2 GAIN1 GAIN0 CMP N2 N1 N0 P3 P2 P1 P0 CONNECT CLEAR TRACK DISCHARGE SLEEP
+ ON LAUNCH READY VDD VSS tda_ctrl

* amplifier
xcore INA INB CLK LAUNCH ON VCTRL VGAIN VREF VBP OUTA OUTB REF FB SREF SREFB SFB VDD VSS tda_core

* estimated wire loads of the long nets
cwire_vctrl VCTRL VSS 20f
cwire_vgain VGAIN VSS 15f
cwire_vref VREF VSS 15f
cwire_vbp VBP VSS 20f
cwire_vleg VLEG VSS 20f
cwire_on ON VSS 30f
cwire_clk CLK VSS 10f
.ends tda_top
