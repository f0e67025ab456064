offset: zero input at setting 2.5, amplifier and replica loop tracking from near lock
.include ../design/tda_top.spice
.include loop_fixture.inc

* zero-interval pairs at 20 ns in cycles 2 to 4, through 200 ohm
vina ina_source 0 PULSE(0 {vdd} 420n 60p 60p 40n 200n)
vinb inb_source 0 PULSE(0 {vdd} 420n 60p 60p 40n 200n)
rina ina_source ina 200
rinb inb_source inb 200

.ic v(vctrl)=0.80

.control
set num_threads=1
tran 1n 1.0u
let half = vdd/2
let sum = 0
foreach cycle 2 3 4
  let start = $cycle*200n + 10n
  let stop = $cycle*200n + 60n
  meas tran ta when v(outa)=half rise=1 from=$&start to=$&stop
  meas tran tb when v(outb)=half rise=1 from=$&start to=$&stop
  meas tran tia when v(ina)=half rise=1 from=$&start to=$&stop
  meas tran tib when v(inb)=half rise=1 from=$&start to=$&stop
  let sum = sum + (tb - ta) - 2.5*(tib - tia)
end
* input-referred, at the nominal gain
let offset = sum/3/2.5*1e12
echo "offset_ps = $&offset"
.endc
.end
