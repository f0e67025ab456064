* hold: VCTRL droop through power-down with the hold switch open
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../design/tda_bias.spice
.include ../../design/tda_pfd.spice
.include ../../design/tda_cp.spice

* Junction leakage is a few pA here, so gmin is lowered from 1 pS: at 1 pS across every
* junction on VCTRL the simulator alone would drain about 1 pA a junction.
.options gmin=1e-15 reltol=1e-4

.param t_open=1u t_sleep=1.2u t_wake=101.2u t_close=101.6u footer_sleep=0

vdd vdd 0 {vdd}

* bias
* IBIAS from its own supply
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xbias ibias sleep vbp vbn vleg vdd 0 tda_bias

* power-down order: hold switch opens, bias and pump cut one cycle later, and back
vtrack track_source 0 pwl(0 {vdd} {t_open} {vdd} {t_open+0.1n} 0 {t_close} 0 {t_close+0.1n} {vdd})
vsleep sleep_source 0 pwl(0 0 {t_sleep} 0 {t_sleep+0.1n} {vdd} {t_wake} {vdd} {t_wake+0.1n} 0)
* the starve footers stay on in the droop run, so only the pump leaks, and follow ON in the second
von on_source 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep+0.1n} {vdd*(1-footer_sleep)} {t_wake} {vdd*(1-footer_sleep)} {t_wake+0.1n} {vdd})
rtrack track_source track_in 100
rsleep sleep_source sleep_in 100
ron on_source on_in 100
xbtrack track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbsleep sleep_in 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
xbon on_in 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xbclear vdd 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
xbdis 0 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2

* detector cleared, replica edges idle
xpfd 0 0 clear up upb dn dnb vdd 0 tda_pfd
vsupply_cp vdd vdd_cp 0
xcp up upb dn dnb track discharge sleep vbn vctrl dummy dummy vdd_cp 0 tda_cp

* starve gates on VCTRL, 20 units with footers on ON (about 2.2 pF)
vstarve starve_drain 0 1.0
xs0 starve_drain vctrl f0 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf0 f0 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs1 starve_drain vctrl f1 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf1 f1 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs2 starve_drain vctrl f2 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf2 f2 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs3 starve_drain vctrl f3 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf3 f3 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs4 starve_drain vctrl f4 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf4 f4 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs5 starve_drain vctrl f5 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf5 f5 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs6 starve_drain vctrl f6 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf6 f6 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs7 starve_drain vctrl f7 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf7 f7 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs8 starve_drain vctrl f8 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf8 f8 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs9 starve_drain vctrl f9 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf9 f9 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs10 starve_drain vctrl f10 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf10 f10 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs11 starve_drain vctrl f11 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf11 f11 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs12 starve_drain vctrl f12 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf12 f12 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs13 starve_drain vctrl f13 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf13 f13 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs14 starve_drain vctrl f14 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf14 f14 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs15 starve_drain vctrl f15 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf15 f15 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs16 starve_drain vctrl f16 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf16 f16 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs17 starve_drain vctrl f17 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf17 f17 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs18 starve_drain vctrl f18 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf18 f18 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs19 starve_drain vctrl f19 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf19 f19 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5

.ic v(vctrl)=0.8

.control
set num_threads=1
save vctrl i(vsupply_cp)
tran 50n 102.4u
meas tran i_sleep avg i(vsupply_cp) from=50u to=100u
let i_sleep_na = i_sleep * 1e9
set sleep_na = $&i_sleep_na
meas tran v_tracking find v(vctrl) at=0.9u
meas tran v_asleep find v(vctrl) at=1.4u
meas tran v_end find v(vctrl) at=101.1u
meas tran v_woken find v(vctrl) at=101.5u
meas tran v_awake find v(vctrl) at=102.4u
let droop = (v_asleep - v_end) * 1e3
let leakage = (v_asleep - v_end) * 3.3e-12 / 99.7e-6 * 1e12
let entry_step = (v_asleep - v_tracking) * 1e3
let cycle_step = (v_awake - v_tracking) * 1e3
set droop_mv = $&droop
set leakage_pa = $&leakage
set entry_mv = $&entry_step
set cycle_mv = $&cycle_step
let wake_step = (v_woken - v_end) * 1e3
let close_step = (v_awake - v_woken) * 1e3
set wake_mv = $&wake_step
set close_mv = $&close_step

* whole power-down cycle with the footers switching as in the core
alterparam footer_sleep = 1
reset
tran 50n 102.4u
meas tran v_tracking find v(vctrl) at=0.9u
meas tran v_awake find v(vctrl) at=102.4u
let cycle_footer = (v_awake - v_tracking) * 1e3

echo "droop_100us_mv = $droop_mv"
echo "leakage_pa = $leakage_pa"
echo "sleep_entry_step_mv = $entry_mv"
echo "sleep_exit_step_mv = $wake_mv"
echo "track_close_step_mv = $close_mv"
echo "wake_net_change_mv = $cycle_mv"
echo "wake_net_change_footers_switching_mv = $&cycle_footer"
echo "cp_sleep_current_na = $sleep_na"
.endc
.end
