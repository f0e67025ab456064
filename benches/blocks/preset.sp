* preset bench: Ic starve current at codes 8, 0 and 15, VCTRL settling from 0 V, open-switch leakage
.include corner.spice
.include ../../design/tda_bias.spice
.include ../../design/tda_preset.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Leakage is read in picoamperes, so the shunt across each junction goes well below that
.option gmin=1e-15

VDD vdd 0 {vdd}
* IBIAS from its own supply
VBIAS_SUPPLY bias_supply 0 {vdd}
IBIAS bias_supply ibias 10u

* Code 8 until 2 us, code 0 until 3 us, then code 15. CONNECT rises and the
* discharge switch opens at 1 us, and CONNECT falls again at 4 us.
VP3 p3in 0 PWL(0 {vdd} 2u {vdd} 2.00005u 0 3u 0 3.00005u {vdd})
VP2 p2in 0 PWL(0 0 3u 0 3.00005u {vdd})
VP1 p1in 0 PWL(0 0 3u 0 3.00005u {vdd})
VP0 p0in 0 PWL(0 0 3u 0 3.00005u {vdd})
VCONNECT connectin 0 PWL(0 0 1u 0 1.00005u {vdd} 4u {vdd} 4.00005u 0)
VDISCHARGE dischargein 0 PWL(0 {vdd} 1u {vdd} 1.00005u 0)
VLOW lowin 0 0
VHIGH highin 0 {vdd}

* controls through kit buffers
RP3 p3in p3a 100
RP2 p2in p2a 100
RP1 p1in p1a 100
RP0 p0in p0a 100
RCO connectin connecta 100
RDI dischargein dischargea 100
RLO lowin lowa 100
RHI highin higha 100
XBP3 p3a 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
XBP2 p2a 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
XBP1 p1a 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
XBP0 p0a 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
XBCO connecta 0 0 vdd vdd connect sky130_fd_sc_hd__buf_2
XBDI dischargea 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
XBLO lowa 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
XBHI higha 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

XBIAS ibias low vbp vbn vleg vdd 0 tda_bias
XPRESET p3 p2 p1 p0 connect low vbp vctrl vdd 0 tda_preset

* loop capacitor and the discharge switch of the charge pump
XCLOOP vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XDIS vctrl discharge 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ic starves of halves A, B and C: four units with footers, drain held near
* 1.0 V by a steering device from VDD
.subckt icstarve gate steer vdd vss
VM vdd top 0
XS top steer drain vss sky130_fd_pr__nfet_01v8 W=16 L=0.15
XU1 drain gate f1 vss sky130_fd_pr__nfet_01v8 W=5 L=4
XU2 drain gate f2 vss sky130_fd_pr__nfet_01v8 W=5 L=4
XU3 drain gate f3 vss sky130_fd_pr__nfet_01v8 W=5 L=4
XU4 drain gate f4 vss sky130_fd_pr__nfet_01v8 W=5 L=4
XF1 f1 vdd vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5
XF2 f2 vdd vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5
XF3 f3 vdd vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5
XF4 f4 vdd vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5
.ends icstarve
XSTARVEA vctrl vdd vdd 0 icstarve
XSTARVEB vctrl vdd vdd 0 icstarve
XSTARVEC vctrl vdd vdd 0 icstarve

* open switch on a held VCTRL, preset asleep
VHOLD hold 0 0.9
VLEAK hold vctrlheld 0
XLEAK p3 p2 p1 p0 low high vbp vctrlheld vdd 0 tda_preset

.tran 1n 4.5u

.control
set num_threads=1
save v(vctrl) i(v.xstarvea.vm) i(vleak)
run

* Measured values carry a dot in their names, so that only the echoed figures
* read as name = number in the log.
* starve current at the end of each code window
meas tran starve.code8 avg i(v.xstarvea.vm) from=1.75u to=1.95u
meas tran starve.code0 avg i(v.xstarvea.vm) from=2.75u to=2.95u
meas tran starve.code15 avg i(v.xstarvea.vm) from=3.75u to=3.95u
let current_code0_ua = starve.code0 * 1e6
let current_code8_ua = starve.code8 * 1e6
let current_code15_ua = starve.code15 * 1e6

* settling from 0 V at code 8, to 1% of the final value
meas tran settle.final avg v(vctrl) from=1.8u to=1.95u
let upper = settle.final * 1.01
let lower = settle.final * 0.99
let settle.upper = 1u
let settle.lower = 1u
meas tran settle.upper when v(vctrl)=$&upper cross=last from=1u to=1.95u
meas tran settle.lower when v(vctrl)=$&lower cross=last from=1u to=1.95u
let settle_ns = (settle.upper - 1u) * 1e9
if settle.lower > settle.upper
  let settle_ns = (settle.lower - 1u) * 1e9
end

meas tran leak.open avg i(vleak) from=3.5u to=4u

* VCTRL step when the switch opens
meas tran step.before avg v(vctrl) from=3.9u to=3.99u
meas tran step.after avg v(vctrl) from=4.3u to=4.45u
let disconnect_step_mv = (step.after - step.before) * 1000
let off_leakage_pa = leak.open * 1e12

echo "current_code0_ua = $&current_code0_ua"
echo "current_code8_ua = $&current_code8_ua"
echo "current_code15_ua = $&current_code15_ua"
echo "vctrl_settle_ns = $&settle_ns"
echo "off_leakage_pa = $&off_leakage_pa"
echo "disconnect_step_mv = $&disconnect_step_mv"
.endc
.end
