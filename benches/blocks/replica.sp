replica C against D at equal current, and the bias kicks of a replica firing against A and B firing
.include corner.spice
.include ../../design/tda_core.spice
.include ../../design/tda_halves.spice

VDD vdd 0 {vdd}

* bias fixture: diodes of the core's unit devices, C and D at the same 10 uA a unit
IVBP vbp 0 5u
XPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
IVC vdd vctrl_dc 10u
XDC vctrl_dc vctrl_dc dcf 0 sky130_fd_pr__nfet_01v8 W=5 L=4
XDCF dcf vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
* VGAIN at code 3: three units of 5 uA
IVG vdd vgain 15u
XDG vgain vgain 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
CVG vgain 0 0.5p
IVR vdd vref 10u
XDR vref vref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
CVR vref 0 0.5p

* Vctrl held on the loop capacitor as in tracking: 10 Meg keeps the DC point and lets
* each kick stay for the 40 ns of the run
RVC vctrl_dc vctrl 10Meg
CVC vctrl 0 1.02p

* CLK launches the replicas at 2 ns; INA and INB rise together at 22 ns, code 3
VCLK clk 0 PULSE(0 {vdd} 2n 60p 60p 10n 100n)
VINA ina0 0 PULSE(0 {vdd} 22n 60p 60p 10n 100n)
VINB inb0 0 PULSE(0 {vdd} 22n 60p 60p 10n 100n)
RINA ina0 ina 200
RINB inb0 inb 200

XDUT ina inb clk vdd vdd vctrl vgain vref vbp outa outb ref fb sref srefb sfb vdd 0 tda_core

* two flip-flop inputs on each output
XFA1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
XFA2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
XFB1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
XFB2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1
.include ../../build/kit/dfxtp_1.spice

.option reltol=1e-5
.control
set num_threads=1
tran 10p 40n
let half = vdd/2
meas tran tclk when v(clk)=half rise=1
meas tran tfb when v(fb)=half cross=1
meas tran tref when v(ref)=half cross=1
meas tran tina when v(ina)=half rise=1
meas tran touta when v(outa)=half cross=1
meas tran toutb when v(outb)=half cross=1
meas tran vc0 find v(vctrl) at=1.5n
meas tran vc1 find v(vctrl) at=20n
meas tran vc2 find v(vctrl) at=39n
meas tran vg0 find v(vgain) at=21.5n
meas tran vgmax max v(vgain) from=21.5n to=30n
meas tran vgmin min v(vgain) from=21.5n to=30n
meas tran vr0 find v(vref) at=1.5n
meas tran vrmax max v(vref) from=1.5n to=10n
meas tran vrmin min v(vref) from=1.5n to=10n
meas tran vravg avg v(vref) from=tclk to=tfb
meas tran vcavg avg v(vctrl) from=tclk to=tfb
let replica_skew_ps = (tfb - tref)*1e12
let replica_delay_ns = (tfb - tclk)*1e9
let half_delay_ns = (touta - tina)*1e9
let pair_skew_ps = (toutb - touta)*1e12
let vctrl_replica_step_mv = (vc1 - vc0)*1e3
let vctrl_pair_step_mv = (vc2 - vc1)*1e3
let vgain_pair_kick_mv = max(abs(vgmax - vg0), abs(vgmin - vg0))*1e3
let vref_ramp_shift_mv = (vravg - vr0)*1e3
let vctrl_ramp_shift_mv = (vcavg - vc0)*1e3
let vref_replica_kick_mv = max(abs(vrmax - vr0), abs(vrmin - vr0))*1e3
echo "replica_skew_ps = $&replica_skew_ps"
echo "replica_delay_ns = $&replica_delay_ns"
echo "half_delay_ns = $&half_delay_ns"
echo "pair_skew_ps = $&pair_skew_ps"
echo "vctrl_replica_step_mv = $&vctrl_replica_step_mv"
echo "vctrl_pair_step_mv = $&vctrl_pair_step_mv"
echo "vgain_pair_kick_mv = $&vgain_pair_kick_mv"
echo "vref_replica_kick_mv = $&vref_replica_kick_mv"
echo "vref_ramp_shift_mv = $&vref_ramp_shift_mv"
echo "vctrl_ramp_shift_mv = $&vctrl_ramp_shift_mv"
.endc
.end
