sizing: gm/ID of the starve unit and the half cell's delay against current
.include corner.spice
.include ../../design/tda_core.spice
.include ../../design/tda_halves.spice
.include ../../design/tda_top.spice
.param unit=10u

VDD vdd 0 {vdd}

* starve unit as a diode, drain held near the starve drain voltage
IUNIT vdd gate {unit}
XUNIT gate gate 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4

* half cell delay: Ic alone, set by a starve-unit diode with its footer
IVBP vbp 0 5u
XPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
IVC vdd vctrl {unit}
XDC vctrl vctrl dcf 0 sky130_fd_pr__nfet_01v8 W=5 L=4
XDCF dcf vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
CVC vctrl 0 3p
VINA ina0 0 PULSE(0 {vdd} 2n 60p 60p 11n 30n)
RINA ina0 ina 200
XDUT ina ina 0 vdd vdd vctrl 0 0 vbp vcascode outa outb ref fb sref srefb sfb vdd 0 tda_amplifier

.control
set num_threads=1
foreach current 5u 10u 15u 20u 25u
  alterparam unit = $current
  reset
  tran 10p 14n
  meas tran vgs find v(gate) at=1n
  let half = vdd/2
  meas tran tin when v(ina)=half rise=1
  meas tran tout when v(outa)=half rise=1
  let delay = (tout - tin)*1e9
  echo "unit_ua $current vgs_v $&vgs delay_ns $&delay"
end
* gm/ID from a sweep of the unit's current
set wr_singlescale
set wr_vecnames
dc IUNIT 1u 30u 0.5u
wrdata sizing_gmid.txt v(gate)
.endc
.end
