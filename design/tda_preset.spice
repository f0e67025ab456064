* tda_preset: 4-bit preset current into a copy of two Ic starves, switched onto VCTRL

* logic at L = 0.5 um to keep its off leakage low at the fast corner and 85 C
.subckt tda_preset_nand A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y A STACK VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNB STACK B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tda_preset_nand

.subckt tda_preset_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tda_preset_inv

* Ic starve unit with its footer, drain and gate joined
.subckt tda_preset_unit DIODE VDD VSS
XS DIODE DIODE FOOT VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF FOOT VDD VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends tda_preset_unit

.subckt tda_preset P3 P2 P1 P0 CONNECT SLEEP VBP VCTRL VDD VSS

* Legs run only while the diode is connected, so the preset draws nothing once the
* pump tracks (115 uA before, active bench, tt). GATEB falls tens of ns after CONNECT,
* so the legs stop after both switches are open and the diode never pulls on VCTRL.
XIS SLEEP AWAKE VDD VSS tda_preset_inv
XRN GATEB AWAKE IDLE VDD VSS tda_preset_nand
XRI IDLE RUN VDD VSS tda_preset_inv

* steering decode
XI0 P0 P0B VDD VSS tda_preset_inv
XI1 P1 P1B VDD VSS tda_preset_inv
XI2 P2 P2B VDD VSS tda_preset_inv
XI3 P3 P3B VDD VSS tda_preset_inv
XG0S P0 RUN USE0B VDD VSS tda_preset_nand
XG0D P0B RUN DUMP0B VDD VSS tda_preset_nand
XG1S P1 RUN USE1B VDD VSS tda_preset_nand
XG1D P1B RUN DUMP1B VDD VSS tda_preset_nand
XG2S P2 RUN USE2B VDD VSS tda_preset_nand
XG2D P2B RUN DUMP2B VDD VSS tda_preset_nand
XG3S P3 RUN USE3B VDD VSS tda_preset_nand
XG3D P3B RUN DUMP3B VDD VSS tda_preset_nand

* base, eight leg units
XLB1 BASE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB2 BASE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB3 BASE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB4 BASE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB5 BASE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB6 BASE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB7 BASE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB8 BASE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB DIODE IDLE BASE BASE sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* code legs, 1, 2, 4 and 8 units
XL01 LEG0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL11 LEG1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL12 LEG1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL21 LEG2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL22 LEG2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL23 LEG2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL24 LEG2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL31 LEG3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL32 LEG3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL33 LEG3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL34 LEG3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL35 LEG3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL36 LEG3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL37 LEG3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL38 LEG3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steering pairs, switch width 4 um per leg unit. Unused legs run into VSS, so
* a code step moves no leg drain far and kicks VBP very little.
XS0 DIODE USE0B LEG0 LEG0 sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD0 VSS DUMP0B LEG0 LEG0 sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 DIODE USE1B LEG1 LEG1 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD1 VSS DUMP1B LEG1 LEG1 sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2 DIODE USE2B LEG2 LEG2 sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XD2 VSS DUMP2B LEG2 LEG2 sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS3 DIODE USE3B LEG3 LEG3 sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XD3 VSS DUMP3B LEG3 LEG3 sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Diode of eight starve units with footers, two copies of the Ic starve. Its
* drain sits at VGS, about 0.1 V below the core's starve drains, which moves the
* preset by a fraction of an LSB. The SAR and the loop absorb that.
XU1 DIODE VDD VSS tda_preset_unit
XU2 DIODE VDD VSS tda_preset_unit
XU3 DIODE VDD VSS tda_preset_unit
XU4 DIODE VDD VSS tda_preset_unit
XU5 DIODE VDD VSS tda_preset_unit
XU6 DIODE VDD VSS tda_preset_unit
XU7 DIODE VDD VSS tda_preset_unit
XU8 DIODE VDD VSS tda_preset_unit

* Connect switch, two NMOS in series with the middle pulled to VDD while open.
* The device on VCTRL then sits at VGS = -VCTRL, so its channel leakage is far
* below the junction leakage of its drain, and L = 0.5 um serves. NMOS only,
* because at the slow corner VCTRL is below the PMOS threshold.
XCA VCTRL GATEA MIDDLE VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* the diode-side device is wide for the slow corner, its junctions are not on VCTRL
XCB MIDDLE GATEB DIODE VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XCP MIDDLE GATEB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy, a little under half size, takes back the charge that the VCTRL device
* releases onto VCTRL
XCD VCTRL REPLACE VCTRL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6

* Switch gates. The VCTRL device opens first and fast, with the dummy one gate
* delay later. The diode-side device opens tens of nanoseconds later, on a long
* pull-down, so that the diode holds the middle while the VCTRL device opens.
* Opened together, the two devices step VCTRL by 10 to 20 mV.
XGI CONNECT OPENING VDD VSS tda_preset_inv
XGA OPENING GATEA VDD VSS tda_preset_inv
XGD GATEA REPLACE VDD VSS tda_preset_inv
XGP GATEB OPENING VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN GATEB OPENING VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tda_preset
