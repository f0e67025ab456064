* amplifier and replica loop without the control logic: tracking, controls held by kit
* buffers from the rails, setting 2.5
vsupply vdd 0 {vdd}
vclock clk_source 0 PULSE(0 {vdd} 0 100p 100p 99.9n 200n)
rclock clk_source clk 200
ibias vdd ibias 10u

xhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xlow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

xbias ibias low vbp vbn vleg vdd 0 tda_bias
xgain 0 high high low vleg vgain vgain vref vref vdd 0 tda_gain_dac
xpreset low low low low low low vbp vctrl vdd 0 tda_preset
xloop ref fb low high low low vbn vctrl vdd 0 tda_loop
xcomparator sfb sref srefb cmp cmpb vdd 0 tda_saff
xcore ina inb clk high high vctrl vgain vref vbp outa outb ref fb sref srefb sfb vdd 0 tda_core
cwire_vctrl vctrl 0 20f

* two flip-flop inputs on each output
xfa1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
xfa2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
xfb1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
xfb2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1
