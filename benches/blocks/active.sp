active: supply current of each block while tracking and amplifying, each block on its own supply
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

* gain code, and the starting Vctrl near lock at each corner
.param code=5
.param vstart={vdd < 1.7 ? 0.90 : vdd > 1.9 ? 0.74 : 0.80}

* one supply a block, so that each current is read on its own
vbias_block vdd_bias 0 {vdd}
vgain_block vdd_gain 0 {vdd}
vpreset_block vdd_preset 0 {vdd}
vpfd_block vdd_pfd 0 {vdd}
vpump_block vdd_pump 0 {vdd}
vcomparator_block vdd_comparator 0 {vdd}
vcore_block vdd_core 0 {vdd}
vhalves_block vdd_halves 0 {vdd}
vbench vdd 0 {vdd}

* bench sources: IBIAS, CLK, an input pair every cycle (B 50 ps after A)
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vclock clk_source 0 PULSE(0 {vdd} 0 100p 100p 99.9n 200n)
rclock clk_source clk 200
vina ina_source 0 PULSE(0 {vdd} 20n 60p 60p 40n 200n)
vinb inb_source 0 PULSE(0 {vdd} 20.05n 60p 60p 39.95n 200n)
rina ina_source ina 200
rinb inb_source inb 200

* the control block's output buffers at the levels of tracking: awake, core clocked,
* pump tracking, preset disconnected at its first trial code
vn2 n2_source 0 {vdd*floor(code/4)}
vn1 n1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vn0 n0_source 0 {vdd*(code - 2*floor(code/2))}
xsleep 0 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
xon vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xclear 0 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
xtrack vdd 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xdischarge 0 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
xconnect 0 0 0 vdd vdd connect sky130_fd_sc_hd__buf_2
xlaunch vdd 0 0 vdd vdd launch sky130_fd_sc_hd__buf_2
xn2 n2_source 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
xn1 n1_source 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
xn0 n0_source 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xp3 vdd 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xp2 0 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xp1 0 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xp0 0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2

* the blocks as tda_top, tda_amplifier and tda_loop connect them
xbias ibias sleep vbp vbn vleg vdd_bias 0 tda_bias
xgain n2 n1 n0 sleep vleg vgain vgain vref vref vcascode vdd_gain 0 tda_gain_dac
xpreset p3 p2 p1 p0 connect sleep vbp vctrl vdd_preset 0 tda_preset
xpfd ref fb clear up upb dn dnb vdd_pfd 0 tda_pfd
xpump up upb dn dnb track discharge sleep vbn vctrl dummy dummy vdd_pump 0 tda_cp
xcomparator sfb sref srefb cmp cmpb vdd_comparator 0 tda_saff
xcore ina inb clk launch vbp ta ca tb cb tab tl cl prea preb prel vcascode oa ob oc od outa outb ref fb sref srefb sfb
+ vdd_core 0 tda_core
xhalves ta ca tb cb tab tl cl prea preb prel on vctrl vgain vref vcascode oa ob oc od vdd_halves 0 tda_halves

* wire loads of the long nets, as in tda_top
cwire_vctrl vctrl 0 20f
cwire_vgain vgain 0 15f
cwire_vref vref 0 15f
cwire_vbp vbp 0 20f
cwire_vleg vleg 0 20f
cwire_vcascode vcascode 0 20f
cwire_on on 0 30f
cwire_clk clk 0 10f

* two flip-flop inputs on each output, on the bench's supply
xfa1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
xfa2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
xfb1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
xfb2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1

.ic v(vctrl)={vstart}
.csparam supply={vdd}
.option reltol=1e-4
.control
set num_threads=1
save i(vbias_block) i(vgain_block) i(vpreset_block) i(vpfd_block) i(vpump_block) i(vcomparator_block)
+ i(vcore_block) i(vhalves_block) v(ibias)
tran 1n 1.6u

* two whole cycles, once the loop and the biases have settled from the starting Vctrl
let total = 0
foreach block bias gain preset pfd pump comparator core halves
  meas tran current_$block avg i(v{$block}_block) from=1.2u to=1.6u
  let ua = -current_$block*1e6
  let total = total + ua
  echo "active_{$block}_ua = $&ua"
end
meas tran bias_pin avg v(ibias) from=1.2u to=1.6u
let bias_uw = bias_pin*10
let power_mw = (total*supply + bias_uw)/1000
echo "active_total_ua = $&total"
echo "active_ibias_uw = $&bias_uw"
echo "active_power_mw = $&power_mw"
.endc
.end
