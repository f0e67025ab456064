halves: replica C's current-starved delay and C against D at equal current, on the drawn halves
.include ../design/tda_core.spice

VDD vdd 0 {vdd}

* bias: diodes of the half's unit devices, C and D at the same 10 uA a unit
IVC vdd vctrl 10u
XDC vctrl vctrl dcf 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XDCF dcf vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
CVC vctrl 0 1p
IVG vdd vgain 15u
XDG vgain vgain 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
CVG vgain 0 0.5p
IVR vdd vref 10u
XDR vref vref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
CVR vref 0 0.5p
* cascode bias as in tda_core: four leg units into a half-width copy of the Ic
* cascode over a long triode device, with its 3 pF bypass
IBP vbp 0 5u
XBPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBP1 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBP2 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBP3 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBP4 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBK vcas vcas cfoot 0 sky130_fd_pr__nfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBT1 cfoot vcas 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBT2 cfoot vcas 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBC vcas 0 sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7

* CLK launches the replicas at 2 ns; INA and INB rise together at 22 ns, code 3
VCLK clk0 0 PULSE(0 {vdd} 2n 60p 60p 10n 100n)
VINA ina0 0 PULSE(0 {vdd} 22n 60p 60p 10n 100n)
VINB inb0 0 PULSE(0 {vdd} 22n 60p 60p 10n 100n)
RCLK clk0 clk 200
RINA ina0 ina 200
RINB inb0 inb 200

* the core's own edge buffers and both-high edge
XEA ina prea ta ca vdd 0 tda_edge
XEB inb preb tb cb vdd 0 tda_edge
XEL clk prel tl cl vdd 0 tda_edge
XAB ta tb tab vdd 0 tda_both

XDUT ta ca tb cb tab tl cl prea preb prel vdd vctrl vgain vref vcas oa ob oc od vdd 0 tda_halves

* each output loaded by its buffers in tda_core
XOA oa outa vdd 0 tda_inv WP=4 WN=2
XOB ob outb vdd 0 tda_inv WP=4 WN=2
XRC1 oc fb vdd 0 tda_inv WP=2 WN=1
XRC3 oc sfb vdd 0 tda_inv WP=4 WN=2
XRC5 oc rc5 vdd 0 tda_inv WP=2 WN=1
XRD1 od ref vdd 0 tda_inv WP=2 WN=1
XRD3 od sref vdd 0 tda_inv WP=4 WN=2
XRD5 od rd5 vdd 0 tda_inv WP=2 WN=1

.control
set num_threads=1
tran 20p 40n
let half = vdd/2
meas tran tcl when v(cl)=half fall=1
meas tran tfb when v(fb)=half cross=1
meas tran tref when v(ref)=half cross=1
meas tran toc when v(oc)=half cross=1
meas tran tina when v(ina)=half rise=1
meas tran touta when v(outa)=half cross=1
meas tran toutb when v(outb)=half cross=1
let tc_ns = (toc - tcl)*1e9
let replica_skew_ps = (tfb - tref)*1e12
let pair_skew_ps = (toutb - touta)*1e12
echo "tc_ns = $&tc_ns"
echo "replica_skew_ps = $&replica_skew_ps"
echo "pair_skew_ps = $&pair_skew_ps"
.endc
.end
