* charge pump: tda_pfd driving tda_cp
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../design/tda_bias.spice
.include ../../design/tda_pfd.spice
.include ../../design/tda_cp.spice

.param vc=0.8 lead=0 rhold=1
.param tedge=100n period=200n
.options reltol=1e-4 abstol=1e-14 chgtol=1e-18

vdd vdd 0 {vdd}

* bias
* IBIAS from its own supply
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xbias ibias sleep vbp vbn vleg vdd 0 tda_bias

* replica edges through kit buffers, FB fixed, REF moved by lead
vref ref_source 0 pulse(0 {vdd} {tedge-lead} 50p 50p {period/2} {period})
vfb fb_source 0 pulse(0 {vdd} {tedge} 50p 50p {period/2} {period})
rref ref_source ref_in 100
rfb fb_source fb_in 100
xbref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbfb fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* controls
vclear clear_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rclear clear_source clear_in 100
xbclear clear_in 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
xbtrack vdd 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbdis 0 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
xbsleep 0 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

* separate supplies to read each block's current
vsupply_pfd vdd vdd_pfd 0
vsupply_cp vdd vdd_cp 0
xpfd ref fb clear up upb dn dnb vdd_pfd 0 tda_pfd
xcp up upb dn dnb track discharge sleep vbn vctrl dummy dummy vdd_cp 0 tda_cp

* starve gates on VCTRL, 20 units with footers (about 2.2 pF)
vstarve starve_drain 0 1.0
xs0 starve_drain vctrl f0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf0 f0 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs1 starve_drain vctrl f1 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf1 f1 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs2 starve_drain vctrl f2 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf2 f2 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs3 starve_drain vctrl f3 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf3 f3 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs4 starve_drain vctrl f4 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf4 f4 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs5 starve_drain vctrl f5 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf5 f5 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs6 starve_drain vctrl f6 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf6 f6 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs7 starve_drain vctrl f7 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf7 f7 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs8 starve_drain vctrl f8 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf8 f8 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs9 starve_drain vctrl f9 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf9 f9 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs10 starve_drain vctrl f10 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf10 f10 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs11 starve_drain vctrl f11 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf11 f11 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs12 starve_drain vctrl f12 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf12 f12 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs13 starve_drain vctrl f13 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf13 f13 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs14 starve_drain vctrl f14 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf14 f14 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs15 starve_drain vctrl f15 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf15 f15 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs16 starve_drain vctrl f16 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf16 f16 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs17 starve_drain vctrl f17 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf17 f17 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs18 starve_drain vctrl f18 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf18 f18 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
xs19 starve_drain vctrl f19 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xf19 f19 vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5

* VCTRL held through 1 ohm to measure charge, or left free through 1 Tohm
vhold vctrl_set 0 {vc}
rvhold vctrl vctrl_set {rhold}
.ic v(vctrl)={vc}

.control
set num_threads=1
save vctrl i(vhold) i(vsupply_pfd) i(vsupply_cp)

* charge per cycle against lead, VCTRL held through 1 ohm
foreach level 0.6 0.8 1.0
  alterparam vc = $level
  alterparam rhold = 1
  alterparam lead = 0
  reset
  tran 1n 450n
  meas tran q integ i(vhold) from=250n to=450n
  set q_zero = $&q
  meas tran i_pfd avg i(vsupply_pfd) from=250n to=450n
  meas tran i_cp avg i(vsupply_cp) from=250n to=450n
  let i_pfd_ua = i_pfd * 1e6
  let i_cp_ua = i_cp * 1e6
  set supply_pfd = $&i_pfd_ua
  set supply_cp = $&i_cp_ua
  alterparam lead = 100p
  reset
  tran 1n 450n
  meas tran q integ i(vhold) from=250n to=450n
  set q_lead = $&q
  alterparam lead = -100p
  reset
  tran 1n 450n
  meas tran q integ i(vhold) from=250n to=450n
  set q_lag = $&q
  let i_up = ($q_lead - $q_zero) / 100p * 1e6
  let i_down = ($q_zero - $q_lag) / 100p * 1e6
  let q_static = $q_zero * 1e15
  let t_static = $q_zero / ((i_up + i_down) / 2 * 1e-6) * 1e12
  let tag = $level * 1000
  echo "up_current_{$&tag}mv_ua = $&i_up"
  echo "down_current_{$&tag}mv_ua = $&i_down"
  echo "static_charge_{$&tag}mv_fc = $&q_static"
  echo "static_offset_{$&tag}mv_ps = $&t_static"
  echo "pfd_supply_{$&tag}mv_ua = $supply_pfd"
  echo "cp_supply_{$&tag}mv_ua = $supply_cp"
end

* VCTRL change per cycle, VCTRL free on the loop capacitor and the starve gates
alterparam vc = 0.8
alterparam rhold = 1e12
alterparam lead = 0
reset
tran 1n 450n
meas tran v_before find v(vctrl) at=295n
meas tran v_after find v(vctrl) at=450n
let dv_zero = (v_after - v_before) * 1e6
set step_zero = $&dv_zero
alterparam lead = 10p
reset
tran 1n 450n
meas tran v_before find v(vctrl) at=295n
meas tran v_after find v(vctrl) at=450n
let dv_lead = (v_after - v_before) * 1e6
echo "vctrl_step_zero_error_uv = $step_zero"
echo "vctrl_step_10ps_lead_uv = $&dv_lead"
.endc
.end
