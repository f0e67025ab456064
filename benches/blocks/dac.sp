* gain DAC bench: DAC ratio, code-change settling, mismatch table, sleep and wake
.include corner.spice
.include ../../design/tda_bias.spice
.include ../../design/tda_gain_dac.spice
.include ../../design/tda_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Gear integration: the trapezoidal rule rings on the currents read through the
* ammeters, which spoils the 0.3% crossings.
.option method=gear

VDD vdd 0 {vdd}
VDAC vdd vdddac 0
VBIAS vdd vddbias 0
* IBIAS from its own supply, so that the macro's supply current is what is read
VIBIAS ibsupply 0 {vdd}
IBIAS ibsupply ibias 10u

* Code n, changed at CLK falls (1.1 us, 2.1 us, ...): 1 2 3 4 5, then 1 5 3 1 3.
* SLEEP from 10.3 us to 14.3 us.
.param edge=50p
VN0 n0in 0 PWL(0 {vdd} 1.1u {vdd} {1.1u+edge} 0 2.1u 0 {2.1u+edge} {vdd} 3.1u {vdd}
+ {3.1u+edge} 0 4.1u 0 {4.1u+edge} {vdd})
VN1 n1in 0 PWL(0 0 1.1u 0 {1.1u+edge} {vdd} 3.1u {vdd} {3.1u+edge} 0 7.1u 0
+ {7.1u+edge} {vdd} 8.1u {vdd} {8.1u+edge} 0 9.1u 0 {9.1u+edge} {vdd})
VN2 n2in 0 PWL(0 0 3.1u 0 {3.1u+edge} {vdd} 5.1u {vdd} {5.1u+edge} 0 6.1u 0
+ {6.1u+edge} {vdd} 7.1u {vdd} {7.1u+edge} 0)
VSLEEP sleepin 0 PWL(0 0 10.3u 0 {10.3u+edge} {vdd} 14.3u {vdd} {14.3u+edge} 0)

* controls through kit buffers, 200 ohm source
RN0 n0in n0a 200
RN1 n1in n1a 200
RN2 n2in n2a 200
RSL sleepin sleepa 200
XBN0 n0a 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
XBN1 n1a 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
XBN2 n2a 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
XBSL sleepa 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

XBIAS ibias sleep vbp vbn vleg vddbias 0 tda_bias
XDAC n2 n1 n0 sleep vleg vgain vgain vref vref vcascode vdddac 0 tda_gain_dac

* VBP loads as in the macro besides the core: the preset's 23 leg units
XVBPLOAD vbpload vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=23
RVBPLOAD vbpload 0 20k

* VCASCODE from the core's own cascode bias, its edges idle and its half outputs low
XCORE 0 0 0 0 vbp ta ca tb cb tab tl cl prea preb prel vcascode 0 0 0 0 outa outb ref fb sref srefb sfb vdd 0 tda_core

* Starve group copies: four units under a copy of the core's cascode and dump path,
* so that their drains sit where the core's starve drains sit at each code and corner
.subckt starve gate vcascode vdd vss
VM vdd top 0
XO top vdd middle vss sky130_fd_pr__nfet_01v8 W=4 L=0.3
XI middle vdd upper vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XK upper vcascode drain vss sky130_fd_pr__nfet_01v8 W=16 L=0.6
XU1 drain gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=4
XU2 drain gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=4
XU3 drain gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=4
XU4 drain gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=4
.ends starve
* VGAIN carries the A and B halves' groups, VREF replica D's
XLOADA vgain vcascode vdd 0 starve
XLOADB vgain vcascode vdd 0 starve
XLOADD vref vcascode vdd 0 starve
CWIREG vgain 0 15f
CWIRER vref 0 15f
CWIREL vleg 0 20f
CWIREB vbp 0 20f

.tran 2n 16.3u

.control
set num_threads=1
save v(vdd) i(v.xloada.vm) i(v.xloadd.vm) i(vdac) i(vbias) v(vleg) v(xloada.drain)
+ @m.xdac.xl1.msky130_fd_pr__pfet_01v8[gm] @m.xdac.xl1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdac.xl1.msky130_fd_pr__pfet_01v8[vds] @m.xdac.xl1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdac.xlra.msky130_fd_pr__pfet_01v8[vds] @m.xdac.xlra.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xloada.xu1.msky130_fd_pr__nfet_01v8[gm] @m.xloada.xu1.msky130_fd_pr__nfet_01v8[id]
+ @m.xloadd.xu1.msky130_fd_pr__nfet_01v8[gm] @m.xloadd.xu1.msky130_fd_pr__nfet_01v8[id]
+ v(xdac.xgain.drain) v(xdac.xgain.xdo.middle)
run

* Measured values carry a dot in their names, so that only the echoed figures
* read as name = number in the log.

* DAC ratio term: In(n)/In(2) against n/2, times n/(n + 2), codes 1 to 5
foreach code 1 2 3 4 5
  let t2 = $code * 1u + 0.05u
  let t1 = t2 - 0.25u
  meas tran gain.n$code avg i(v.xloada.vm) from=$&t1 to=$&t2
  meas tran reference.n$code avg i(v.xloadd.vm) from=$&t1 to=$&t2
  meas tran leggm.n$code avg @m.xdac.xl1.msky130_fd_pr__pfet_01v8[gm] from=$&t1 to=$&t2
  meas tran legid.n$code avg @m.xdac.xl1.msky130_fd_pr__pfet_01v8[id] from=$&t1 to=$&t2
  meas tran starvegm.n$code avg @m.xloada.xu1.msky130_fd_pr__nfet_01v8[gm] from=$&t1 to=$&t2
  meas tran starveid.n$code avg @m.xloada.xu1.msky130_fd_pr__nfet_01v8[id] from=$&t1 to=$&t2
  meas tran legvds.n$code avg @m.xdac.xl1.msky130_fd_pr__pfet_01v8[vds] from=$&t1 to=$&t2
  meas tran legvdsat.n$code avg @m.xdac.xl1.msky130_fd_pr__pfet_01v8[vdsat] from=$&t1 to=$&t2
  meas tran refvds.n$code avg @m.xdac.xlra.msky130_fd_pr__pfet_01v8[vds] from=$&t1 to=$&t2
  meas tran refvdsat.n$code avg @m.xdac.xlra.msky130_fd_pr__pfet_01v8[vdsat] from=$&t1 to=$&t2
  meas tran drain.n$code avg v(xdac.xgain.drain) from=$&t1 to=$&t2
  meas tran starvedrain.n$code avg v(xloada.drain) from=$&t1 to=$&t2
end
meas tran referencegm avg @m.xloadd.xu1.msky130_fd_pr__nfet_01v8[gm] from=1.8u to=2.05u
meas tran referenceid avg @m.xloadd.xu1.msky130_fd_pr__nfet_01v8[id] from=1.8u to=2.05u
meas tran vleg.awake avg v(vleg) from=1.8u to=2.05u

let ratio_term_n1_pct = (gain.n1 / reference.n1 / 0.5 - 1) * 100 * 1 / 3
let ratio_term_n2_pct = (gain.n2 / reference.n2 / 1.0 - 1) * 100 * 2 / 4
let ratio_term_n3_pct = (gain.n3 / reference.n3 / 1.5 - 1) * 100 * 3 / 5
let ratio_term_n4_pct = (gain.n4 / reference.n4 / 2.0 - 1) * 100 * 4 / 6
let ratio_term_n5_pct = (gain.n5 / reference.n5 / 2.5 - 1) * 100 * 5 / 7
let reference_current_ua = reference.n2 * 1e6
let vleg_v = vleg.awake
* leg saturation: the smaller of |vds| - |vdsat| over the gain leg at codes 1 to 5 and a reference leg
let leg_saturation_mv = 1e4
foreach code 1 2 3 4 5
  let margin.gain = abs(legvds.n$code) - abs(legvdsat.n$code)
  let margin.ref = abs(refvds.n$code) - abs(refvdsat.n$code)
  if margin.gain * 1000 < leg_saturation_mv
    let leg_saturation_mv = margin.gain * 1000
  end
  if margin.ref * 1000 < leg_saturation_mv
    let leg_saturation_mv = margin.ref * 1000
  end
end
* diode drain against the starve drain, worst code
let drain_offset_mv = 0
foreach code 1 2 3 4 5
  let offset = (drain.n$code - starvedrain.n$code) * 1000
  if abs(offset) > abs(drain_offset_mv)
    let drain_offset_mv = offset
  end
end

* Gain sigma from the kit's threshold mismatch (3.36 mV um nfet, 5.86 mV um pfet),
* with gm/ID from this run: legs, n units against 2 units of 56.25 um2; diodes,
* four-unit (80 um2) diodes of code n and code 2, each at its starve's gm/ID.
let avt.n = 3.36e-3
let avt.p = 5.86e-3
let area.leg = 15 * 3.75
let area.diode = 4 * 5 * 4
let gmid.ref = referencegm / referenceid
foreach code 1 3 5
  let scale = $code / ($code + 2) * 100
  let gmid.leg = leggm.n$code / abs(legid.n$code)
  let gmid.starve = starvegm.n$code / starveid.n$code
  let sigma.legs$code = scale * gmid.leg * avt.p / sqrt(area.leg) * sqrt(1 / $code + 1 / 2)
  let sigma.diodes$code = scale * avt.n / sqrt(area.diode) * sqrt(gmid.starve^2 + gmid.ref^2)
end
let sigma_legs_n1_pct = sigma.legs1
let sigma_legs_n3_pct = sigma.legs3
let sigma_legs_n5_pct = sigma.legs5
let sigma_diodes_n1_pct = sigma.diodes1
let sigma_diodes_n3_pct = sigma.diodes3
let sigma_diodes_n5_pct = sigma.diodes5
let gmid_leg = leggm.n3 / abs(legid.n3)

* Code changes at CLK falls: In within 0.3% of its new value, and its error 120 ns
* after the change (the next input pair). From, to and the time of each change.
let settle_worst_ns = 0
let error_worst_pct = 0
let k = 0
foreach change 1_to_2 2_to_3 3_to_4 4_to_5 5_to_1 1_to_5 5_to_3 3_to_1 1_to_3
  let tc = (k + 1) * 1u + 0.1u
  let tf1 = tc + 0.75u
  let tf2 = tc + 0.95u
  meas tran final.in avg i(v.xloada.vm) from=$&tf1 to=$&tf2
  let t120 = tc + 120n
  meas tran at.in find i(v.xloada.vm) at=$&t120
  let hi = final.in * 1.003
  let lo = final.in * 0.997
  let cross.hi = tc
  let cross.lo = tc
  meas tran cross.hi when i(v.xloada.vm)=$&hi cross=last from=$&tc to=$&tf1
  meas tran cross.lo when i(v.xloada.vm)=$&lo cross=last from=$&tc to=$&tf1
  let settle = (cross.hi - tc) * 1e9
  if cross.lo > cross.hi
    let settle = (cross.lo - tc) * 1e9
  end
  let error = (at.in / final.in - 1) * 100
  echo "settle_{$change}_ns = $&settle"
  echo "error_{$change}_at_120ns_pct = $&error"
  if settle > settle_worst_ns
    let settle_worst_ns = settle
  end
  if abs(error) > abs(error_worst_pct)
    let error_worst_pct = error
  end
  let k = k + 1
end

* supply current awake (code 3) and asleep, each block
meas tran awake.dac avg i(vdac) from=9.5u to=10.25u
meas tran awake.bias avg i(vbias) from=9.5u to=10.25u
meas tran asleep.dac avg i(vdac) from=13.5u to=14.25u
meas tran asleep.bias avg i(vbias) from=13.5u to=14.25u
meas tran supply avg v(vdd) from=9.5u to=10.25u
let power_dac_uw = awake.dac * supply * 1e6
let power_bias_uw = awake.bias * supply * 1e6
let sleep_dac_na = asleep.dac * 1e9
let sleep_bias_na = asleep.bias * 1e9

* VLEG held through sleep, and wake: In back within 0.3% of its value before sleep
meas tran vleg.before avg v(vleg) from=10.1u to=10.25u
meas tran vleg.early find v(vleg) at=11.3u
meas tran vleg.end find v(vleg) at=14.25u
let vleg_sleep_step_mv = (vleg.early - vleg.before) * 1000
let vleg_sleep_drift_mv_per_us = (vleg.end - vleg.early) * 1000 / 2.95
meas tran before.in avg i(v.xloada.vm) from=10.0u to=10.25u
let hi = before.in * 1.003
let lo = before.in * 0.997
let wake.hi = 14.3u
let wake.lo = 14.3u
meas tran wake.hi when i(v.xloada.vm)=$&hi cross=last from=14.3u to=16.3u
meas tran wake.lo when i(v.xloada.vm)=$&lo cross=last from=14.3u to=16.3u
let wake_ns = (wake.hi - 14.3u) * 1e9
if wake.lo > wake.hi
  let wake_ns = (wake.lo - 14.3u) * 1e9
end

echo "ratio_term_n1_pct = $&ratio_term_n1_pct"
echo "ratio_term_n2_pct = $&ratio_term_n2_pct"
echo "ratio_term_n3_pct = $&ratio_term_n3_pct"
echo "ratio_term_n4_pct = $&ratio_term_n4_pct"
echo "ratio_term_n5_pct = $&ratio_term_n5_pct"
echo "reference_current_ua = $&reference_current_ua"
echo "drain_offset_mv = $&drain_offset_mv"
echo "vleg_v = $&vleg_v"
echo "leg_saturation_mv = $&leg_saturation_mv"
echo "gmid_leg = $&gmid_leg"
echo "sigma_legs_n1_pct = $&sigma_legs_n1_pct"
echo "sigma_legs_n3_pct = $&sigma_legs_n3_pct"
echo "sigma_legs_n5_pct = $&sigma_legs_n5_pct"
echo "sigma_diodes_n1_pct = $&sigma_diodes_n1_pct"
echo "sigma_diodes_n3_pct = $&sigma_diodes_n3_pct"
echo "sigma_diodes_n5_pct = $&sigma_diodes_n5_pct"
echo "settle_worst_ns = $&settle_worst_ns"
echo "error_worst_at_120ns_pct = $&error_worst_pct"
echo "power_dac_uw = $&power_dac_uw"
echo "power_bias_uw = $&power_bias_uw"
echo "sleep_dac_na = $&sleep_dac_na"
echo "sleep_bias_na = $&sleep_bias_na"
echo "vleg_sleep_step_mv = $&vleg_sleep_step_mv"
echo "vleg_sleep_drift_mv_per_us = $&vleg_sleep_drift_mv_per_us"
echo "wake_ns = $&wake_ns"
.endc
.end
