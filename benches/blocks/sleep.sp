sleep: supply current of each block in power-down, each block on its own supply
.include corner.spice
.include ../../build/kit/buf_2.spice
.include ../../build/kit/dfxtp_1.spice
.include ../../design/tda_bias.spice
.include ../../design/tda_gain_dac.spice
.include ../../design/tda_preset.spice
.include ../../design/tda_pfd.spice
.include ../../design/tda_cp.spice
.include ../../design/tda_saff.spice
.include ../../design/tda_core.spice
.include ../../design/tda_halves.spice
.include ../../design/tda_top.spice

* one supply a block, so that each current is read on its own
vbias_block vdd_bias 0 {vdd}
vgain_block vdd_gain 0 {vdd}
vpreset_block vdd_preset 0 {vdd}
vloop_block vdd_loop 0 {vdd}
vcomparator_block vdd_comparator 0 {vdd}
vcore_block vdd_core 0 {vdd}
vcontrol_block vdd_control 0 {vdd}
vbench vdd 0 {vdd}

* bench sources: IBIAS, CLK running, inputs low
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vclock clk_source 0 PULSE(0 {vdd} 0 100p 100p 99.9n 200n)
rclock clk_source clk 200
rina 0 ina 200
rinb 0 inb 200

* the control block's output buffers at the levels that power-down sets: sleep, core
* clock gated, pump cleared and held, preset off, code 3, first trial code
xsleep vdd 0 0 vdd_control vdd_control sleep sky130_fd_sc_hd__buf_2
xon 0 0 0 vdd_control vdd_control on sky130_fd_sc_hd__buf_2
xclear vdd 0 0 vdd_control vdd_control clear sky130_fd_sc_hd__buf_2
xtrack 0 0 0 vdd_control vdd_control track sky130_fd_sc_hd__buf_2
xdischarge 0 0 0 vdd_control vdd_control discharge sky130_fd_sc_hd__buf_2
xconnect 0 0 0 vdd_control vdd_control connect sky130_fd_sc_hd__buf_2
xlaunch 0 0 0 vdd_control vdd_control launch sky130_fd_sc_hd__buf_2
xready 0 0 0 vdd_control vdd_control ready sky130_fd_sc_hd__buf_2
xn2 0 0 0 vdd_control vdd_control n2 sky130_fd_sc_hd__buf_2
xn1 vdd 0 0 vdd_control vdd_control n1 sky130_fd_sc_hd__buf_2
xn0 vdd 0 0 vdd_control vdd_control n0 sky130_fd_sc_hd__buf_2
xp3 vdd 0 0 vdd_control vdd_control p3 sky130_fd_sc_hd__buf_2
xp2 0 0 0 vdd_control vdd_control p2 sky130_fd_sc_hd__buf_2
xp1 0 0 0 vdd_control vdd_control p1 sky130_fd_sc_hd__buf_2
xp0 0 0 0 vdd_control vdd_control p0 sky130_fd_sc_hd__buf_2

* the blocks as tda_top connects them
xbias ibias sleep vbp vbn vleg vdd_bias 0 tda_bias
xgain n2 n1 n0 sleep vleg vgain vgain vref vref vcascode vdd_gain 0 tda_gain_dac
cwire_vleg vleg 0 20f
xpreset p3 p2 p1 p0 connect sleep vbp vctrl vdd_preset 0 tda_preset
xloop ref fb clear track discharge sleep vbn vctrl vdd_loop 0 tda_loop
xcomparator sfb sref srefb cmp cmpb vdd_comparator 0 tda_saff
xcore ina inb clk launch on vctrl vgain vref vbp vcascode outa outb ref fb sref srefb sfb vdd_core 0 tda_amplifier
cwire_vctrl vctrl 0 20f

* two flip-flop inputs on each output, on the bench's supply
xfa1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
xfa2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
xfb1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
xfb2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1

.ic v(vctrl)=0.8
.option reltol=1e-4
.control
set num_threads=1
tran 1n 3u
foreach block bias gain preset loop comparator core control
  meas tran current_$block avg i(v{$block}_block) from=1u to=3u
  let na = -current_$block*1e9
  echo "sleep_{$block}_na = $&na"
end
let total = -(current_bias + current_gain + current_preset + current_loop + current_comparator + current_core + current_control)*1e6
echo "sleep_total_ua = $&total"
.endc
.end
