* tda_ctrl: control logic in Icarus through d_cosim, outputs through kit buffers
.subckt tda_ctrl CLK EN PD G2 G1 G0 CMP N2 N1 N0 P3 P2 P1 P0 CONNECT CLEAR TRACK DISCHARGE SLEEP
+ ON LAUNCH READY VDD VSS

* inputs
* One threshold at half supply: a band between two thresholds reads as unknown, and an
* unknown between 1 and 0 on CLK would clock the logic twice.
ainputs [CLK EN PD G2 G1 G0 CMP] [clk_d en_d pd_d g2_d g1_d g0_d cmp_d] tda_ctrl_inputs
.model tda_ctrl_inputs adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* logic
* The deck defines tda_ctrl_logic, because Icarus opens build/tda_ctrl.vvp relative to the
* folder that ngspice runs in. A signoff deck writes
* .model tda_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tda_ctrl.vvp"]
alogic [clk_d en_d pd_d g2_d g1_d g0_d cmp_d]
+ [n2_d n1_d n0_d p3_d p2_d p1_d p0_d connect_d clear_d track_d discharge_d sleep_d on_d launch_d ready_d]
+ tda_ctrl_logic

* outputs at supply levels
aoutputs [n2_d n1_d n0_d p3_d p2_d p1_d p0_d connect_d clear_d track_d discharge_d sleep_d on_d launch_d ready_d]
+ [n2_a n1_a n0_a p3_a p2_a p1_a p0_a connect_a clear_a track_a discharge_a sleep_a on_a launch_a ready_a]
+ tda_ctrl_outputs
.model tda_ctrl_outputs dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* kit buffers
xbuffer_n2 n2_a VSS VSS VDD VDD N2 sky130_fd_sc_hd__buf_2
xbuffer_n1 n1_a VSS VSS VDD VDD N1 sky130_fd_sc_hd__buf_2
xbuffer_n0 n0_a VSS VSS VDD VDD N0 sky130_fd_sc_hd__buf_2
xbuffer_p3 p3_a VSS VSS VDD VDD P3 sky130_fd_sc_hd__buf_2
xbuffer_p2 p2_a VSS VSS VDD VDD P2 sky130_fd_sc_hd__buf_2
xbuffer_p1 p1_a VSS VSS VDD VDD P1 sky130_fd_sc_hd__buf_2
xbuffer_p0 p0_a VSS VSS VDD VDD P0 sky130_fd_sc_hd__buf_2
xbuffer_connect connect_a VSS VSS VDD VDD CONNECT sky130_fd_sc_hd__buf_2
xbuffer_clear clear_a VSS VSS VDD VDD CLEAR sky130_fd_sc_hd__buf_2
xbuffer_track track_a VSS VSS VDD VDD TRACK sky130_fd_sc_hd__buf_2
xbuffer_discharge discharge_a VSS VSS VDD VDD DISCHARGE sky130_fd_sc_hd__buf_2
xbuffer_sleep sleep_a VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__buf_2
xbuffer_on on_a VSS VSS VDD VDD ON sky130_fd_sc_hd__buf_2
xbuffer_launch launch_a VSS VSS VDD VDD LAUNCH sky130_fd_sc_hd__buf_2
xbuffer_ready ready_a VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
.ends tda_ctrl
