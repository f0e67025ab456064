* phase-frequency detector: reset pulse and pulse widths into the charge pump
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../design/tda_bias.spice
.include ../../design/tda_pfd.spice
.include ../../design/tda_cp.spice

.param lead=0 clear_end=20n
.param tedge=100n period=200n

vdd vdd 0 {vdd}

* bias
* IBIAS from its own supply
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xbias ibias sleep vbp vbn vleg vdd 0 tda_bias

* replica edges through kit buffers, FB fixed, REF moved by lead
vref ref_source 0 pulse(0 {vdd} {tedge-lead} 50p 50p {period/2} {period})
vfb fb_source 0 pulse(0 {vdd} {tedge} 50p 50p {period/2} {period})
rref ref_source ref_in 100
rfb fb_source fb_in 100
xbref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbfb fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* controls
vclear clear_source 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end+0.1n} 0)
rclear clear_source clear_in 100
xbclear clear_in 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
xbtrack vdd 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbdis 0 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
xbsleep 0 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

* the charge pump is the load
xpfd ref fb clear up upb dn dnb vdd 0 tda_pfd
xcp up upb dn dnb track discharge sleep vbn vctrl dummy dummy vdd 0 tda_cp
vctrl vctrl 0 0.8

.control
set num_threads=1
save up upb dn dnb
let half = 0

* widths at half supply in the second cycle
foreach shift 0 20p -20p
  alterparam lead = $shift
  reset
  tran 1n 320n
  let half = v(vdd)[0] / 2
  meas tran up_rise when v(up)=half rise=2
  meas tran up_fall when v(up)=half fall=2
  meas tran dn_rise when v(dn)=half rise=2
  meas tran dn_fall when v(dn)=half fall=2
  meas tran upb_fall when v(upb)=half fall=2
  meas tran dnb_fall when v(dnb)=half fall=2
  let up_width = (up_fall - up_rise) * 1e12
  let dn_width = (dn_fall - dn_rise) * 1e12
  let up_skew = (upb_fall - up_rise) * 1e12
  let dn_skew = (dnb_fall - dn_rise) * 1e12
  if $shift = 0
    set reset_width = $&up_width
    set reset_width_dn = $&dn_width
    set skew_up = $&up_skew
    set skew_dn = $&dn_skew
  end
  if $shift = 20p
    set lead_up = $&up_width
    set lead_dn = $&dn_width
  end
  if $shift = -20p
    set lag_up = $&up_width
    set lag_dn = $&dn_width
  end
end

* CLEAR held high through both edges
alterparam lead = 0
alterparam clear_end = 400n
reset
tran 1n 320n
meas tran up_max max v(up) from=250n to=320n
meas tran dn_max max v(dn) from=250n to=320n

echo "reset_pulse_ps = $reset_width"
echo "reset_pulse_dn_ps = $reset_width_dn"
echo "up_width_ref_lead_20ps_ps = $lead_up"
echo "dn_width_ref_lead_20ps_ps = $lead_dn"
echo "up_width_ref_lag_20ps_ps = $lag_up"
echo "dn_width_ref_lag_20ps_ps = $lag_dn"
echo "up_complement_skew_ps = $skew_up"
echo "dn_complement_skew_ps = $skew_dn"
echo "clear_up_max_v = $&up_max"
echo "clear_dn_max_v = $&dn_max"
.endc
.end
