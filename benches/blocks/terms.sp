gain terms in the loop: DAC ratio and lock from the DC currents of the starve groups at lock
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
.include ../loop_fixture.inc
.param code=3

* no input pairs: A and B idle, their starve currents in the dumps
vina ina 0 0
vinb inb 0 0

.ic v(vctrl)=0.80
.option reltol=1e-5
.control
set num_threads=1
let half = 0
foreach n 1 3 5
  alterparam code = $n
  reset
  save v(ref) v(fb) v(vdd)
  + @m.xcore.xhalves.xa.xic1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xhalves.xa.xic2.msky130_fd_pr__nfet_01v8[id]
  + @m.xcore.xhalves.xa.xic3.msky130_fd_pr__nfet_01v8[id] @m.xcore.xhalves.xa.xic4.msky130_fd_pr__nfet_01v8[id]
  + @m.xcore.xhalves.xa.xnc1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xhalves.xa.xnc2.msky130_fd_pr__nfet_01v8[id]
  + @m.xcore.xhalves.xa.xnc3.msky130_fd_pr__nfet_01v8[id] @m.xcore.xhalves.xa.xnc4.msky130_fd_pr__nfet_01v8[id]
  + @m.xcore.xhalves.xd.xnc1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xhalves.xd.xnc2.msky130_fd_pr__nfet_01v8[id]
  + @m.xcore.xhalves.xd.xnc3.msky130_fd_pr__nfet_01v8[id] @m.xcore.xhalves.xd.xnc4.msky130_fd_pr__nfet_01v8[id]
  + @m.xcore.xhalves.xa.xic1.msky130_fd_pr__nfet_01v8[gm]
  tran 1n 4.2u
  let half = vdd[0]/2
  let ic_a = @m.xcore.xhalves.xa.xic1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xhalves.xa.xic2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xhalves.xa.xic3.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xhalves.xa.xic4.msky130_fd_pr__nfet_01v8[id]
  let in_a = @m.xcore.xhalves.xa.xnc1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xhalves.xa.xnc2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xhalves.xa.xnc3.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xhalves.xa.xnc4.msky130_fd_pr__nfet_01v8[id]
  let in_d = @m.xcore.xhalves.xd.xnc1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xhalves.xd.xnc2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xhalves.xd.xnc3.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xhalves.xd.xnc4.msky130_fd_pr__nfet_01v8[id]
  * currents just before the last CLK rise, every half idle; edges of the last cycle
  meas tran ic_a_ua find ic_a at=3.995u
  meas tran in_a_ua find in_a at=3.995u
  meas tran in_d_ua find in_d at=3.995u
  meas tran gm_starve find @m.xcore.xhalves.xa.xic1.msky130_fd_pr__nfet_01v8[gm] at=3.995u
  meas tran id_starve find @m.xcore.xhalves.xa.xic1.msky130_fd_pr__nfet_01v8[id] at=3.995u
  meas tran tref when v(ref)=half rise=1 from=4.0u to=4.02u
  meas tran tfb when v(fb)=half rise=1 from=4.0u to=4.02u
  let dac = (in_a_ua/in_d_ua/($n/2) - 1)*100
  let lock = (in_d_ua/ic_a_ua - 1)*100
  let weight = $n/($n + 2)
  let dac_term = dac*weight
  let lock_term = lock*weight
  let skew = (tfb - tref)*1e12
  let ic = ic_a_ua*1e6
  let gm_over_id = gm_starve/id_starve
  echo "ic_a_ua_code$n = $&ic"
  echo "starve_gm_over_id_code$n = $&gm_over_id"
  echo "dac_ratio_error_pct_code$n = $&dac"
  echo "dac_term_pct_code$n = $&dac_term"
  echo "lock_error_pct_code$n = $&lock"
  echo "lock_term_pct_code$n = $&lock_term"
  echo "c_to_d_ps_code$n = $&skew"
end
.endc
.end
