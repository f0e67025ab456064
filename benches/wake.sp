wake: calibrate, 100 us of power-down, wake, input pairs every cycle
.include ../design/tda_top.spice
.include wake_stimulus.inc
.include whole_circuit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ina) v(inb) v(outa) v(outb) v(ready) v(en) v(pd) i(vsupply) v(xdut.vctrl)
tran 10n $&stop_time
wrdata wake.txt v(ina) v(inb) v(outa) v(outb) v(ready) v(en) v(pd) i(vsupply) v(xdut.vctrl)
.endc
.end
