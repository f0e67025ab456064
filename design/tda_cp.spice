* tda_cp: current-steering charge pump, dummy-node servo, hold and discharge switches
* DUMMY and DUMMY_SENSE are joined one level up; the stability bench breaks the servo
* loop between them.
.subckt tda_cp UP UPB DN DNB TRACK DISCHARGE SLEEP VBN VCTRL DUMMY DUMMY_SENSE VDD VSS

* local complements
xpi1 awake SLEEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni1 awake SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 hold TRACK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni2 hold TRACK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias gate, grounded in sleep
xnb1 VBN awake bias VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no DC current, settles the unit gates in tens of ns
xnb2 bias SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* down sink, 20 bias units
xnd0 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd3 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd4 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd5 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd6 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd7 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd8 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd9 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd10 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd11 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd12 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd13 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd14 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd15 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd16 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd17 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd18 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd19 sink bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* up mirror input, 5 bias units below a quarter-size copy of the NMOS steering switch
xnrc mirror VDD mirror_bottom VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the unit drains near the sink node
xnr0 mirror_bottom bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1 mirror_bottom bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 mirror_bottom bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3 mirror_bottom bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr4 mirror_bottom bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* servo: starve-density replicas compare the dummy with VCTRL and trim the mirror input
* A pair with a tail has no headroom at VCTRL near 0.8 V, so the replicas stand on VSS
* and the dummy side is folded back through a PMOS mirror. In sleep the replicas keep
* their sources at VSS and their drains are clamped to VSS, so the gate on VCTRL sees
* a fixed, reversible charge step instead of a floating source.
xna servo_a VCTRL VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ starve unit density at a quarter of its gate area
xnas mirror awake servo_a VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnaz servo_a SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb servo_b DUMMY_SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnbs servo_load awake servo_b VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbz servo_b SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl servo_load servo_load VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpk mirror servo_load VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpls servo_load awake VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* up source, 1:4 PMOS mirror with a quarter-size steering copy in the diode
xpm mirror_top mirror VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr mirror VSS mirror_top mirror_top sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the steering switch drop
xpu0 source mirror VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small drains keep the source node fast
xpu1 source mirror VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpu2 source mirror VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpu3 source mirror VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps mirror awake VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering pairs, PMOS wells tied to the source node
xpsu pump UPB source source sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsd DUMMY UP source source sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsu pump DN sink VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsd DUMMY DNB sink VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsuc pump DNB pump VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ balances UP against DN charge at zero error
xnsdc DUMMY DN DUMMY VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ equal load on DN and DNB
xcd DUMMY VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pF, dominant pole of the servo
xcp pump VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 100 fF, limits the pump swing behind the hold switch

* pump parked on the dummy while holding, at VDD in sleep
* Lifting the pump in sleep turns both hold devices off with negative drive, so only
* junction leakage reaches VCTRL. The servo returns it to VCTRL before TRACK rises.
xnp pump hold DUMMY VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpp pump awake VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold switch
xnh VCTRL TRACK pump VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low injection, settles the pump node in tens of ns at ss
xph VCTRL hold pump VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its well current offsets the NMOS junction leakage

* discharge, middle node lifted while off so the top device sees negative drive
xnx1 VCTRL DISCHARGE discharge_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx2 discharge_mid DISCHARGE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx discharge_mid DISCHARGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* loop capacitor
xcl VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pF
.ends
