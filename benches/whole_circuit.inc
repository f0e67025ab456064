* whole-circuit fixture: the macro, its sources through 200 ohm, and its loads
.model tda_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tda_ctrl.vvp"]

vsupply vdd 0 {vdd}
vclock clk_source 0 PULSE(0 {vdd} 0 100p 100p 99.9n 200n)
rclock clk_source clk 200
venable en_source 0 PWL(0 0 250n 0 250.1n {vdd})
renable en_source en 200
rpower_down pd_source pd 200
rgain2 gain2_source gain2 200
rgain1 gain1_source gain1 200
rgain0 gain0_source gain0 200
rina ina_source ina 200
rinb inb_source inb 200
* IBIAS from its own supply, so that vsupply reads the macro's current alone
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

xdut clk ibias en pd gain2 gain1 gain0 ina inb outa outb ready vdd 0 tda_top

* two flip-flop inputs on each output, on a supply of their own
vload load_supply 0 {vdd}
xfa1 0 outa 0 0 load_supply load_supply qa1 sky130_fd_sc_hd__dfxtp_1
xfa2 0 outa 0 0 load_supply load_supply qa2 sky130_fd_sc_hd__dfxtp_1
xfb1 0 outb 0 0 load_supply load_supply qb1 sky130_fd_sc_hd__dfxtp_1
xfb2 0 outb 0 0 load_supply load_supply qb2 sky130_fd_sc_hd__dfxtp_1
