wake: the whole macro calibrated, a short power-down, wake, cycle-by-cycle split of the first tracking step
* The macro as benches/wake.sp wires it, with the half cells as their schematic. The
* power-down lasts 4 us (20 cycles), not 100 us: the droop of Vctrl over 100 us is the
* hold bench's figure; this bench looks at what restarts at wake.
.include corner.spice
.include ../../build/kit/buf_2.spice
.include ../../build/kit/dfxtp_1.spice
.include ../../design/tda_bias.spice
.include ../../design/tda_gain_dac.spice
.include ../../design/tda_preset.spice
.include ../../design/tda_pfd.spice
.include ../../design/tda_cp.spice
.include ../../design/tda_saff.spice
.include ../../design/tda_ctrl.spice
.include ../../design/tda_core.spice
.include ../../design/tda_halves.spice
.include ../../design/tda_top.spice

* make runs this deck in build/blocks/wake/CORNER, three levels below build/
.model tda_ctrl_logic d_cosim simulation="ivlng" sim_args=["../../../tda_ctrl.vvp"]

* schedule: EN at 250 ns, READY near 4.7 us, PD high from 6.1 us to 10.1 us (both at a
* CLK fall, as in the whole-circuit bench), pairs from cycle 51, code 3
.csparam pd_end=10.1u
.csparam first_cycle=49
.csparam cycles=14

vsupply vdd 0 {vdd}
vclock clk_source 0 PULSE(0 {vdd} 0 100p 100p 99.9n 200n)
rclock clk_source clk 200
venable en_source 0 PWL(0 0 250n 0 250.1n {vdd})
renable en_source en 200
vpower_down pd_source 0 PWL(0 0 6.1u 0 6.10006u {vdd} 10.1u {vdd} 10.10006u 0)
rpower_down pd_source pd 200
vgain2 gain2_source 0 0
vgain1 gain1_source 0 {vdd}
vgain0 gain0_source 0 {vdd}
rgain2 gain2_source gain2 200
rgain1 gain1_source gain1 200
rgain0 gain0_source gain0 200

* Input pairs every cycle from cycle 51, 20 ns after the CLK rise, alternately -100 ps
* and +100 ps as in the whole-circuit bench: two pulse trains in series on each input.
vina_even ina_source ina_odd PULSE(0 {vdd} 10.2201u 60p 60p 39.9n 400n)
vina_odd ina_odd 0 PULSE(0 {vdd} 10.4200u 60p 60p 40n 400n)
vinb_even inb_source inb_odd PULSE(0 {vdd} 10.2200u 60p 60p 40n 400n)
vinb_odd inb_odd 0 PULSE(0 {vdd} 10.4201u 60p 60p 39.9n 400n)
rina ina_source ina 200
rinb inb_source inb 200

* IBIAS from its own supply
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

xdut clk ibias en pd gain2 gain1 gain0 ina inb outa outb ready vdd 0 tda_top

* two flip-flop inputs on each output
xfa1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
xfa2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
xfb1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
xfb2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1

* options of the whole-circuit benches
.option reltol=1e-4 klu
.control
set num_threads=1
save v(clk) v(ready) v(xdut.sleep) v(xdut.track) v(xdut.clear) v(xdut.connect)
+ v(xdut.vbp) v(xdut.vleg) v(xdut.vcascode) v(xdut.vgain) v(xdut.vref) v(xdut.vctrl)
+ v(xdut.ref) v(xdut.fb) v(xdut.xloop.up) v(xdut.xloop.dn)
+ v(xdut.xcore.xhalves.xc.is) v(xdut.xcore.xhalves.xd.ns) v(xdut.xcontrol.ready_a)
tran 10n 12.9u
let vdd_level = vecmax(v(clk))
let half = vdd_level/2

* wake sequence: sleep falls, tracking starts, no search (CONNECT stays low)
meas tran sleep_fall when v(xdut.sleep)=$&half fall=1 td=$&pd_end
meas tran track_rise when v(xdut.track)=$&half rise=1 td=$&pd_end
meas tran connect_high max v(xdut.connect) from=$&pd_end to=12.9u
meas tran ready_rise when v(ready)=$&half rise=1 td=$&pd_end
let first_tracking = floor(track_rise/200e-9) + 1

* per cycle, at the CLK rise: biases and loop state, replica edges, pump widths
echo cycle, time, sleep, track, then vbp, vleg, vcascode, vgain, vref, vctrl, is_c, ns_d in mV, ref and fb in ns after CLK, fb-ref in ps, up and dn in ns
let k = first_cycle
let last = first_cycle + cycles
while k < last
  let t0 = k*200e-9 + 50e-12
  let t1 = t0 + 30e-9
  meas tran s_sleep find v(xdut.sleep) at=$&t0
  meas tran s_track find v(xdut.track) at=$&t0
  meas tran b_vbp find v(xdut.vbp) at=$&t0
  meas tran b_vleg find v(xdut.vleg) at=$&t0
  meas tran b_vcas find v(xdut.vcascode) at=$&t0
  meas tran b_vgain find v(xdut.vgain) at=$&t0
  meas tran b_vref find v(xdut.vref) at=$&t0
  meas tran b_vctrl find v(xdut.vctrl) at=$&t0
  meas tran b_isc find v(xdut.xcore.xhalves.xc.is) at=$&t0
  meas tran b_nsd find v(xdut.xcore.xhalves.xd.ns) at=$&t0
  meas tran w_up integ v(xdut.xloop.up) from=$&t0 to=$&t1
  meas tran w_dn integ v(xdut.xloop.dn) from=$&t0 to=$&t1
  * Replica delays from the CLK rise, and D's lag behind C, from trig-targ pairs: a
  * WHEN result is kept to 7 digits, 10 ps here. A replica that does not fire in this
  * cycle reads its next cycle's edge; such a cycle is shown as -1.
  let t_clk = k*200e-9 - 1e-9
  meas tran d_ref trig v(clk) val=$&half rise=1 td=$&t_clk targ v(xdut.ref) val=$&half rise=1 td=$&t_clk
  meas tran d_fb trig v(clk) val=$&half rise=1 td=$&t_clk targ v(xdut.fb) val=$&half rise=1 td=$&t_clk
  meas tran skew trig v(xdut.ref) val=$&half rise=1 td=$&t_clk targ v(xdut.fb) val=$&half rise=1 td=$&t_clk
  let d_ref = d_ref*1e9
  let d_fb = d_fb*1e9
  let skew = skew*1e12
  if (d_ref gt 30) or (d_fb gt 30)
    let d_ref = -1
    let d_fb = -1
    let skew = 0
  end
  let levels = vector(8)
  let levels[0] = b_vbp*1000
  let levels[1] = b_vleg*1000
  let levels[2] = b_vcas*1000
  let levels[3] = b_vgain*1000
  let levels[4] = b_vref*1000
  let levels[5] = b_vctrl*1000
  let levels[6] = b_isc*1000
  let levels[7] = b_nsd*1000
  let up_ns = w_up/vdd_level*1e9
  let dn_ns = w_dn/vdd_level*1e9
  let l_sleep = s_sleep gt half
  let l_track = s_track gt half
  echo $&k $&t0 $&l_sleep $&l_track  $&levels  $&d_ref $&d_fb $&skew  $&up_ns $&dn_ns
  let k = k + 1
end

* figures
meas tran vctrl_before find v(xdut.vctrl) at=5.9u
let t_first = first_tracking*200e-9 + 50e-12
let t_second = t_first + 200e-9
meas tran vctrl_first find v(xdut.vctrl) at=$&t_first
meas tran vctrl_second find v(xdut.vctrl) at=$&t_second
let t_first_clk = t_first - 1e-9
meas tran skew_first trig v(xdut.ref) val=$&half rise=1 td=$&t_first_clk targ v(xdut.fb) val=$&half rise=1 td=$&t_first_clk
let first_skew_ps = skew_first*1e12
let wake_to_tracking_ns = (track_rise - pd_end)*1e9
let vctrl_held_mv = (vctrl_first - vctrl_before)*1000
let first_step_mv = (vctrl_second - vctrl_first)*1000
let search_at_wake = connect_high gt half
let wake_to_ready_ns = (ready_rise - pd_end)*1e9
* The logic's READY before its buffer: an unknown state reads half the supply there
meas tran ready_logic find v(xdut.xcontrol.ready_a) at=12.8u
let ready_logic_level = ready_logic/vdd_level
echo "wake_to_tracking_ns = $&wake_to_tracking_ns"
echo "search_at_wake = $&search_at_wake"
echo "vctrl_held_mv = $&vctrl_held_mv"
echo "first_step_mv = $&first_step_mv"
echo "first_skew_ps = $&first_skew_ps"
echo "wake_to_ready_ns = $&wake_to_ready_ns"
echo "ready_logic_level = $&ready_logic_level"
.endc
.end
