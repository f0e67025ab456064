* time comparator: decision flip point and resolve time
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../design/tda_saff.spice

* lead = C edge time - D edge time, first cycle sets the latch, second is measured
.param lead1=-30p lead2=0 t1=1n t2=6n width=4n edge=50p
.param d1={t1-lead1} d2={t2-lead2}

vdd vdd 0 {vdd}

* replica C edge to CK, replica D edge to INP and its complement to INN, each through a kit inverter
vc c_source 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t1+width} 0 {t1+width+edge} {vdd}
+ {t2} {vdd} {t2+edge} 0 {t2+width} 0 {t2+width+edge} {vdd})
vp p_source 0 pwl(0 {vdd} {d1} {vdd} {d1+edge} 0 {d1+width} 0 {d1+width+edge} {vdd}
+ {d2} {vdd} {d2+edge} 0 {d2+width} 0 {d2+width+edge} {vdd})
vn n_source 0 pwl(0 0 {d1} 0 {d1+edge} {vdd} {d1+width} {vdd} {d1+width+edge} 0
+ {d2} 0 {d2+edge} {vdd} {d2+width} {vdd} {d2+width+edge} 0)
rc c_source c_in 100
rp p_source p_in 100
rn n_source n_in 100
xic c_in 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2
xip p_in 0 0 vdd vdd inp sky130_fd_sc_hd__inv_2
xin n_in 0 0 vdd vdd inn sky130_fd_sc_hd__inv_2

vsupply_saff vdd vdd_saff 0
xsaff ck inp inn q qb vdd_saff 0 tda_saff

* logic inputs as load
xlq q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_2
xlqb qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save ck q qb vdd i(vsupply_saff)

* decision against lead in 0.2 ps steps (state kept in variables, each tran makes a new plot)
set previous = -1
set flips = 0
set offset = 0
set found = 0
set k = 0
repeat 51
  let shift = -5e-12 + $k * 0.2e-12
  set shift_now = $&shift
  alterparam lead2 = $shift_now
  reset
  tran 1p 8.95n
  meas tran q_end find v(q) at=8.9n
  meas tran qb_end find v(qb) at=8.9n
  let decision = q_end gt qb_end
  set decision_now = $&decision
  if $previous = 0
    if $decision_now = 1
      let flip = $shift_now - 0.1e-12
      set offset = $&flip
      set found = 1
    end
  end
  if $previous ge 0
    if $decision_now ne $previous
      let count = $flips + 1
      set flips = $&count
    end
  end
  set previous = $decision_now
  let next = $k + 1
  set k = $&next
end

* outside the window, locate the flip in 1 ps steps
if $found = 0
  set previous = -1
  set k = 0
  repeat 81
    let shift = -40e-12 + $k * 1e-12
    set shift_now = $&shift
    alterparam lead2 = $shift_now
    reset
    tran 1p 8.95n
    meas tran q_end find v(q) at=8.9n
    meas tran qb_end find v(qb) at=8.9n
    let decision = q_end gt qb_end
    set decision_now = $&decision
    if $previous = 0
      if $decision_now = 1
        let flip = $shift_now - 0.5e-12
        set offset = $&flip
      end
    end
    set previous = $decision_now
    let next = $k + 1
    set k = $&next
  end
end

* balance point by bisection inside the bracketing step, latch left low
let low_edge = $offset - 0.1e-12
let high_edge = $offset + 0.1e-12
if $found = 0
  let low_edge = $offset - 0.5e-12
  let high_edge = $offset + 0.5e-12
end
set low = $&low_edge
set high = $&high_edge
repeat 8
  let middle = ($low + $high) / 2
  set shift_now = $&middle
  alterparam lead2 = $shift_now
  reset
  tran 1p 8.95n
  meas tran q_end find v(q) at=8.9n
  meas tran qb_end find v(qb) at=8.9n
  let decision = q_end gt qb_end
  set decision_now = $&decision
  if $decision_now = 1
    set high = $shift_now
  else
    set low = $shift_now
  end
end
let balance = ($low + $high) / 2
set balance_rise = $&balance

* resolve time 0.1 ps above it, Q rising
let shift = $balance_rise + 0.1e-12
set shift_now = $&shift
alterparam lead2 = $shift_now
reset
tran 1p 8.95n
let half = v(vdd)[0] / 2
meas tran t_clock when v(ck)=half rise=2
meas tran t_out when v(q)=half rise=1 from=5.9n
let resolve = (t_out - t_clock) * 1e12
set resolve_high = $&resolve
meas tran q_cycle integ i(vsupply_saff) from=0.9n to=5.9n
let supply = q_cycle * 5e6 * 1e6
set supply_ua = $&supply

* same with the latch left high, Q falling
alterparam lead1 = 30p
let low_edge = $balance_rise - 1e-12
let high_edge = $balance_rise + 1e-12
set low = $&low_edge
set high = $&high_edge
repeat 10
  let middle = ($low + $high) / 2
  set shift_now = $&middle
  alterparam lead2 = $shift_now
  reset
  tran 1p 8.95n
  meas tran q_end find v(q) at=8.9n
  meas tran qb_end find v(qb) at=8.9n
  let decision = q_end gt qb_end
  set decision_now = $&decision
  if $decision_now = 1
    set high = $shift_now
  else
    set low = $shift_now
  end
end
let balance = ($low + $high) / 2
set balance_fall = $&balance
let shift = $balance_fall - 0.1e-12
set shift_now = $&shift
alterparam lead2 = $shift_now
reset
tran 1p 8.95n
let half = v(vdd)[0] / 2
meas tran t_clock when v(ck)=half rise=2
meas tran t_out when v(q)=half fall=1 from=5.9n
let resolve = (t_out - t_clock) * 1e12
set resolve_low = $&resolve

let offset_ps = $offset * 1e12
let balance_ps = $balance_rise * 1e12
let history_ps = ($balance_rise - $balance_fall) * 1e12
echo "time_offset_ps = $&offset_ps"
echo "offset_inside_sweep = $found"
echo "decision_flips_in_sweep = $flips"
echo "balance_point_ps = $&balance_ps"
echo "history_shift_ps = $&history_ps"
echo "resolve_q_high_ps = $resolve_high"
echo "resolve_q_low_ps = $resolve_low"
echo "saff_supply_at_5mhz_ua = $supply_ua"
.endc
.end
