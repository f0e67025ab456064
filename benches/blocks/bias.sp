* bias bench: leg and bias unit currents, supply current in sleep, wake time, VLEG held in sleep
.include corner.spice
.include ../../design/tda_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Gear integration, because the trapezoidal rule rings on the currents read
* through the ammeters, which spoils the wake crossing
.option method=gear

VDD vdd 0 {vdd}
VBLOCK vdd vddbias 0
* IBIAS from its own supply, so that the block's supply current is what is read
VIBIAS ibsupply 0 {vdd}
IBIAS ibsupply ibias 10u

* awake, asleep from 2 us to 4 us, then awake again
VSLEEP sleepin 0 PWL(0 0 2u 0 2.00005u {vdd} 4u {vdd} 4.00005u 0)
RSLEEP sleepin sleepa 100
XBSLEEP sleepa 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

XBIAS ibias sleep vbp vbn vleg vddbias 0 tda_bias

* VBP loads as in the preset: leg unit and steering switch into a node about 0.7 V
* below VDD. One leg is measured, 26 more (the preset's 23 and the rest of the
* core's four cascode-bias legs) load VBP.
VSUM sum 0 {vdd-0.7}
VLEG vdd legtop 0
XLEG legdrain vbp legtop vdd sky130_fd_pr__pfet_01v8 W=4 L=2
XLEGS sum 0 legdrain legdrain sky130_fd_pr__pfet_01v8 W=4 L=0.5
XLOADS loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=26
XLOADSS sum 0 loaddrain loaddrain sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=26

* VLEG loads as in the gain DACs: seven leg units with their switches into a summing
* node about 0.7 V below VDD, opened in sleep, and the amplifiers' two quarter units.
* One leg is measured.
VGLEG vdd gaintop 0
XGLEG gaindrain vleg gaintop vdd sky130_fd_pr__pfet_01v8 W=15 L=3.75
XGLEGS sum sleep gaindrain gaindrain sky130_fd_pr__pfet_01v8 W=8 L=0.5
XGLOADS gainload vleg vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=3.75 m=6
XGLOADSS sum sleep gainload gainload sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=6
XGQUARTER quarterload vleg vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=3.75 m=2
XGQUARTERS sum sleep quarterload quarterload sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=2

* Bias unit loads as in the charge pump, drains at 0.9 V. One unit is measured,
* 19 more load VBN.
VPUMP pump 0 0.9
VUNIT pump unitdrain 0
XUNIT unitdrain vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
XUNITS pump vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=19

.tran 1n 6u

.control
set num_threads=1
save i(vleg) i(vgleg) i(vunit) i(vblock) v(vleg)
run

* Measured values carry a dot in their names, so that only the echoed figures
* read as name = number in the log.
meas tran awake.leg avg i(vleg) from=1.5u to=1.95u
meas tran awake.gainleg avg i(vgleg) from=1.5u to=1.95u
meas tran awake.vleg avg v(vleg) from=1.5u to=1.95u
meas tran asleep.vleg find v(vleg) at=3.95u
meas tran awake.unit avg i(vunit) from=1.5u to=1.95u
meas tran awake.supply avg i(vblock) from=1.5u to=1.95u
meas tran asleep.supply avg i(vblock) from=3.5u to=3.95u
let leg_current_ua = awake.leg * 1e6
let gain_leg_current_ua = awake.gainleg * 1e6
let vleg_v = awake.vleg
let vleg_sleep_step_mv = (asleep.vleg - awake.vleg) * 1000
let unit_current_ua = awake.unit * 1e6
let supply_awake_ua = awake.supply * 1e6
let supply_asleep_ua = asleep.supply * 1e6

* wake: leg current back within 1% of its awake value
let upper = awake.leg * 1.01
let lower = awake.leg * 0.99
let wake.upper = 4u
let wake.lower = 4u
meas tran wake.upper when i(vleg)=$&upper cross=last from=4u to=6u
meas tran wake.lower when i(vleg)=$&lower cross=last from=4u to=6u
let wake_ns = (wake.upper - 4u) * 1e9
if wake.lower > wake.upper
  let wake_ns = (wake.lower - 4u) * 1e9
end
let upper = awake.gainleg * 1.01
let lower = awake.gainleg * 0.99
let wake.gainupper = 4u
let wake.gainlower = 4u
meas tran wake.gainupper when i(vgleg)=$&upper cross=last from=4u to=6u
meas tran wake.gainlower when i(vgleg)=$&lower cross=last from=4u to=6u
let gain_leg_wake_ns = (wake.gainupper - 4u) * 1e9
if wake.gainlower > wake.gainupper
  let gain_leg_wake_ns = (wake.gainlower - 4u) * 1e9
end

echo "leg_current_ua = $&leg_current_ua"
echo "gain_leg_current_ua = $&gain_leg_current_ua"
echo "vleg_v = $&vleg_v"
echo "vleg_sleep_step_mv = $&vleg_sleep_step_mv"
echo "unit_current_ua = $&unit_current_ua"
echo "supply_awake_ua = $&supply_awake_ua"
echo "supply_asleep_ua = $&supply_asleep_ua"
echo "wake_ns = $&wake_ns"
echo "gain_leg_wake_ns = $&gain_leg_wake_ns"
.endc
.end
