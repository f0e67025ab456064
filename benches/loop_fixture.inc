* amplifier and replica loop without the control logic: tracking, controls held by kit
* buffers from the rails, at the code that .param code sets (3, setting 2.5, unless --at code=N)
vsupply vdd 0 {vdd}
vclock clk_source 0 PULSE(0 {vdd} 0 100p 100p 99.9n 200n)
rclock clk_source clk 200
* IBIAS from its own supply, so that vsupply reads the macro's current alone
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

xhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xlow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

xbias ibias low vbp vbn vleg vdd 0 tda_bias
xgain gain2 gain1 gain0 low vleg vgain vgain vref vref vcascode vdd 0 tda_gain_dac

* gain code pins through 200 ohm; a deck or --at code=N sets another code
.param code=3
vgain2 gain2_source 0 {vdd*floor(code/4)}
vgain1 gain1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vgain0 gain0_source 0 {vdd*(code - 2*floor(code/2))}
rgain2 gain2_source gain2 200
rgain1 gain1_source gain1 200
rgain0 gain0_source gain0 200
xpreset low low low low low low vbp vctrl vdd 0 tda_preset
xloop ref fb low high low low vbn vctrl vdd 0 tda_loop
xcomparator sfb sref srefb cmp cmpb vdd 0 tda_saff
xcore ina inb clk high high vctrl vgain vref vbp vcascode outa outb ref fb sref srefb sfb vdd 0 tda_amplifier
cwire_vctrl vctrl 0 20f

* two flip-flop inputs on each output
xfa1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
xfa2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
xfb1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
xfb2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1
