loop: replica loop from a control-voltage offset, delay error of each cycle
.include ../design/tda_top.spice

vsupply vdd 0 {vdd}
vclock clk_source 0 PULSE(0 {vdd} 0 100p 100p 99.9n 200n)
rclock clk_source clk 200
ibias vdd ibias 10u

* controls of tracking, held by kit buffers from the supply rails
xhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xlow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

xbias ibias low vbp vbn vdd 0 tda_bias
xreference 0 vdd 0 low vbp vref vdd 0 tda_gain_dac
xgain 0 vdd vdd low vbp vgain vdd 0 tda_gain_dac
xpreset low low low low low low vbp vctrl vdd 0 tda_preset
xloop ref fb low high low low vbn vctrl vdd 0 tda_loop
xcomparator sfb sref srefb cmp cmpb vdd 0 tda_saff
xcore low low clk high high vctrl vgain vref vbp outa outb ref fb sref srefb sfb vdd 0 tda_core
cwire_vctrl vctrl 0 20f

* start 60 mV above the typical lock point
.ic v(vctrl)=0.86

.control
set num_threads=1
tran 1n 4.2u
let half = vdd/2
let k = 0
let errors = vector(20)
while k < 20
  let start = k*200n + 0.5n
  let stop = k*200n + 20n
  meas tran tref when v(ref)=half rise=1 from=$&start to=$&stop
  meas tran tfb when v(fb)=half rise=1 from=$&start to=$&stop
  let errors[k] = (tfb - tref)*1e12
  let k = k + 1
end
print errors
* ratio of successive errors while the error is well above the lock residual
let k = 1
let total = 0
let count = 0
while k < 20
  if abs(errors[k-1]) > 2
    let total = total + errors[k]/errors[k-1]
    let count = count + 1
  end
  let k = k + 1
end
let ratio = total/count
let residual = abs(errors[19])
echo "error_ratio = $&ratio"
echo "lock_residual_ps = $&residual"
.endc
.end
