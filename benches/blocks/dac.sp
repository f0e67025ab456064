* gain DAC bench: code n against code 2, a code change from 3 to 1, and a drain kick
.include corner.spice
.include ../../design/tda_bias.spice
.include ../../design/tda_gain_dac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* Code n steps 1, 2, 3, 4, 5 one microsecond each, then 3, then 1 at 6 us
VN0 n0in 0 PWL(0 {vdd} 1u {vdd} 1.00005u 0 2u 0 2.00005u {vdd} 3u {vdd} 3.00005u 0 4u 0 4.00005u {vdd})
VN1 n1in 0 PWL(0 0 1u 0 1.00005u {vdd} 3u {vdd} 3.00005u 0 5u 0 5.00005u {vdd} 6u {vdd} 6.00005u 0)
VN2 n2in 0 PWL(0 0 3u 0 3.00005u {vdd} 5u {vdd} 5.00005u 0)
VSLEEP sleepin 0 0
VHIGH highin 0 {vdd}

* controls through kit buffers
RN0 n0in n0a 100
RN1 n1in n1a 100
RN2 n2in n2a 100
RSL sleepin sleepa 100
RHI highin higha 100
XBN0 n0a 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
XBN1 n1a 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
XBN2 n2a 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
XBSL sleepa 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
XBHI higha 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

XBIAS ibias sleep vbp vbn vdd 0 tda_bias
XGAIN n2 n1 n0 sleep vbp vgain vdd 0 tda_gain_dac
XREF 0 high 0 sleep vbp vref vdd 0 tda_gain_dac

* In starves: four units, drain held near 1.0 V by a steering device from VDD
.subckt starve gate steer vdd vss
VM vdd top 0
XS top steer drain vss sky130_fd_pr__nfet_01v8 W=16 L=0.15
XU1 drain gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=4
XU2 drain gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=4
XU3 drain gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=4
XU4 drain gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=4
.ends starve

* Kick at 7.5 us: the steering gate dips 0.45 V, so that the drain drops about 0.4 V
VKICK kickin 0 PWL(0 {vdd} 7.5u {vdd} 7.50005u {vdd-0.45} 7.502u {vdd-0.45} 7.50205u {vdd})
RKICK kickin steer 100
XLOADN vgain steer vdd 0 starve
* the second half cell's starve on VGAIN, as in the core
XLOADB vgain vdd vdd 0 starve
XLOADR vref vdd vdd 0 starve

.tran 1n 8u

.control
set num_threads=1
save v(vgain) v(vref) v(xloadn.drain) i(v.xloadn.vm) i(v.xloadr.vm)
run

* Measured values carry a dot in their names, so that only the echoed figures
* read as name = number in the log.
* currents at the end of each code window
foreach code 1 2 3 4 5
  let t2 = $code * 1u - 50n
  let t1 = t2 - 200n
  meas tran load.n$code avg i(v.xloadn.vm) from=$&t1 to=$&t2
  meas tran reference.n$code avg i(v.xloadr.vm) from=$&t1 to=$&t2
end
let ratio_error_n1_pct = (load.n1 / reference.n1 - 0.5) / 0.5 * 100
let ratio_error_n2_pct = (load.n2 / reference.n2 - 1.0) / 1.0 * 100
let ratio_error_n3_pct = (load.n3 / reference.n3 - 1.5) / 1.5 * 100
let ratio_error_n4_pct = (load.n4 / reference.n4 - 2.0) / 2.0 * 100
let ratio_error_n5_pct = (load.n5 / reference.n5 - 2.5) / 2.5 * 100
let current_n2_ua = load.n2 * 1e6

* settling of VGAIN after the change from 3 to 1, to 0.1% of its final value
meas tran settle.final avg v(vgain) from=7.3u to=7.45u
let upper = settle.final * 1.001
let lower = settle.final * 0.999
let settle.upper = 6u
let settle.lower = 6u
meas tran settle.upper when v(vgain)=$&upper cross=last from=6u to=7.45u
meas tran settle.lower when v(vgain)=$&lower cross=last from=6u to=7.45u
let settle_3_to_1_ns = (settle.upper - 6u) * 1e9
if settle.lower > settle.upper
  let settle_3_to_1_ns = (settle.lower - 6u) * 1e9
end

* kick
meas tran kick.before avg v(vgain) from=7.45u to=7.5u
meas tran kick.low min v(vgain) from=7.5u to=7.6u
meas tran kick.high max v(vgain) from=7.5u to=7.6u
meas tran kick.drainbefore avg v(xloadn.drain) from=7.45u to=7.5u
meas tran kick.drainlow min v(xloadn.drain) from=7.5u to=7.502u
let kick_mv = (kick.high - kick.before) * 1000
if (kick.before - kick.low) > (kick.high - kick.before)
  let kick_mv = (kick.low - kick.before) * 1000
end
let drain_step_mv = (kick.drainlow - kick.drainbefore) * 1000

echo "ratio_error_n1_pct = $&ratio_error_n1_pct"
echo "ratio_error_n2_pct = $&ratio_error_n2_pct"
echo "ratio_error_n3_pct = $&ratio_error_n3_pct"
echo "ratio_error_n4_pct = $&ratio_error_n4_pct"
echo "ratio_error_n5_pct = $&ratio_error_n5_pct"
echo "current_n2_ua = $&current_n2_ua"
echo "settle_3_to_1_ns = $&settle_3_to_1_ns"
echo "kick_mv = $&kick_mv"
echo "drain_step_mv = $&drain_step_mv"
.endc
.end
