ctrl calibration sequence through d_cosim, CMP held high
.include corner.spice
.include ../../design/tda_ctrl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* make runs this deck in build/blocks/ctrl/CORNER, three levels below build/
.model tda_ctrl_logic d_cosim simulation="ivlng" sim_args=["../../../tda_ctrl.vvp"]
.csparam half={0.5*vdd}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}
.csparam enable_time=250n

VDD vdd 0 {vdd}

* clock and enable with real edges
VCLK clock_source 0 pulse(0 {vdd} 0 50p 50p 99.95n 200n)
RCLK clock_source clk 100
VEN enable_source 0 pulse(0 {vdd} 250n 50p 50p 10u 20u)
REN enable_source en 100

* static inputs: PD low, code 3, comparator always reporting Vctrl too low
RPD pd 0 10k
RG2 g2 0 10k
RG1 g1 vdd 10k
RG0 g0 vdd 10k
RCMP cmp vdd 10k

xctrl clk en pd g2 g1 g0 cmp n2 n1 n0 p3 p2 p1 p0 connect clear track discharge sleep on launch
+ ready vdd 0 tda_ctrl

* gate loads of the next stages (estimates)
XLON 0 on 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=20
XLSLEEP 0 sleep 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=8
XLCONNECT 0 connect 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=2
XLTRACK 0 track 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=2
XLDISCHARGE 0 discharge 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
XLCLEAR 0 clear 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4
XLLAUNCH 0 launch 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2
XLREADY 0 ready 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2
XLN2 0 n2 0 0 sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=2
XLN1 0 n1 0 0 sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=2
XLN0 0 n0 0 0 sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=2
XLP3 0 p3 0 0 sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=2
XLP2 0 p2 0 0 sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=2
XLP1 0 p1 0 0 sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=2
XLP0 0 p0 0 0 sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=2

.control
set num_threads=1
save v(en) v(clk) v(connect) v(track) v(sleep) v(on) v(discharge) v(ready) v(p3) v(p2) v(p1) v(p0)
tran 1n 6u

* Icarus runs once a process, so this deck has one analysis
meas tran connect_rise when v(connect)=$&half rise=1
meas tran connect_fall when v(connect)=$&half fall=1
meas tran track_rise when v(track)=$&half rise=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran on_rise when v(on)=$&half rise=1
meas tran ready_edge trig v(ready) val=$&low rise=1 targ v(ready) val=$&high rise=1
let ready_us = (ready_rise - enable_time)*1e6
let connect_ns = (connect_rise - enable_time)*1e9
let handover_us = (connect_fall - enable_time)*1e6
let track_us = (track_rise - enable_time)*1e6
let on_ns = (on_rise - enable_time)*1e9
let ready_edge_ps = ready_edge*1e12
let final_code = 8*(v(p3)[length(v(p3))-1] gt half) + 4*(v(p2)[length(v(p2))-1] gt half) + 2*(v(p1)[length(v(p1))-1] gt half) + (v(p0)[length(v(p0))-1] gt half)
echo "ready_us = $&ready_us"
echo "connect_ns = $&connect_ns"
echo "on_ns = $&on_ns"
echo "handover_us = $&handover_us"
echo "track_us = $&track_us"
echo "ready_edge_ps = $&ready_edge_ps"
echo "final_code = $&final_code"
.endc
.end
