loop: replica loop from a control-voltage offset, delay error of each cycle
.include ../design/tda_top.spice
.include loop_fixture.inc

* no input pairs
vina ina 0 0
vinb inb 0 0

* start about 60 mV above the typical lock point
.ic v(vctrl)=0.86

.control
set num_threads=1
tran 1n 4.2u
let half = vdd/2
let errors = vector(20)
let k = 0
while k < 20
  let start = k*200n + 0.5n
  let stop = k*200n + 20n
  meas tran tref when v(ref)=half rise=1 from=$&start to=$&stop
  meas tran tfb when v(fb)=half rise=1 from=$&start to=$&stop
  let errors[k] = (tfb - tref)*1e12
  let k = k + 1
end
print errors
* mean ratio of successive errors while the error is well above the lock residual
let total = 0
let count = 0
let k = 1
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
