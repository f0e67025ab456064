review_enable: EN rises during power-down, which must hold the start until PD falls
.include ../design/tda_top.spice
.include review_enable_stimulus.inc
.include whole_circuit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ina) v(inb) v(outa) v(outb) v(ready) v(en) v(pd) v(xdut.connect)
tran 5n $&stop_time
wrdata review_enable.txt v(ina) v(inb) v(outa) v(outb) v(ready) v(en) v(pd) v(xdut.connect)
.endc
.end
