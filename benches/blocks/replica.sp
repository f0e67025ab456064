replica C against D at equal current, in the real cycle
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
* Vctrl held on the loop capacitor as in tracking
RVC vctrl_dc vctrl 10Meg
CVC vctrl 0 1.02p

* real cycle: CLK high 100 ns, the pair 20 ns after CLK rises and high 40 ns
VCLK clk 0 PULSE(0 {vdd} 2n 100p 100p 99.9n 200n)
VINA ina0 0 PULSE(0 {vdd} 22n 60p 60p 40n 200n)
VINB inb0 0 PULSE(0 {vdd} 22n 60p 60p 40n 200n)
RCLK clk0 clk 200
RINA ina0 ina 200
RINB inb0 inb 200

XDUT ina inb clk vdd vdd vctrl vgain vref vbp outa outb ref fb sref srefb sfb vdd 0 tda_core

* two flip-flop inputs on each output
XFA1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
XFA2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
XFB1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
XFB2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1
.include ../../build/kit/dfxtp_1.spice

* 4 ps largest step for the edge times, as in the core bench
.option reltol=1e-5
.control
set num_threads=1
save v(clk) v(fb) v(ref) v(xdut.xhalves.xc) v(xdut.xhalves.xc.y1) v(vdd)
tran 100p 420n 0 4p
let supply = vdd[0]
let half = supply/2
* third cycle, after two cycles of the periodic state
let start = 401n
let stop = 415n
let edge.clk = -1
let edge.fb = -1
let edge.ref = -1
let edge.y1 = -1
meas tran edge.clk when v(clk)=half rise=1 from=400n to=$&stop
meas tran edge.fb when v(fb)=half rise=1 from=$&start to=$&stop
meas tran edge.ref when v(ref)=half rise=1 from=$&start to=$&stop
meas tran edge.y1 when v(xdut.xhalves.xc.y1)=half rise=1 from=$&start to=$&stop
if edge.clk < 0 or edge.fb < 0 or edge.ref < 0 or edge.y1 < 0
  echo "error: a replica edge was not found"
  quit 1
end
* tc from the slope of X_C between 0.2 and 0.4 V below VDD, to its level at the
* threshold stage's crossing
let upper = supply - 0.2
let lower = supply - 0.4
meas tran edge.upper when v(xdut.xhalves.xc)=$&upper fall=1 from=$&start to=$&stop
meas tran edge.lower when v(xdut.xhalves.xc)=$&lower fall=1 from=$&start to=$&stop
meas tran level.threshold find v(xdut.xhalves.xc) at=$&edge.y1
let slope = 0.2/(edge.lower - edge.upper)
let replica_skew_ps = (edge.fb - edge.ref)*1e12
let replica_delay_ns = (edge.fb - edge.clk)*1e9
let replica_tc_ns = (supply - level.threshold)/slope*1e9
let replica_threshold_v = level.threshold
let replica_skew_tc_pct = replica_skew_ps/(replica_tc_ns*1e3)*100
echo "replica_skew_ps = $&replica_skew_ps"
echo "replica_skew_tc_pct = $&replica_skew_tc_pct"
echo "replica_delay_ns = $&replica_delay_ns"
echo "replica_tc_ns = $&replica_tc_ns"
echo "replica_threshold_v = $&replica_threshold_v"
.endc
.end
