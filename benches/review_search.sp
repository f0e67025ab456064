review_search: power-down at SAR step 3 for 10 us, then wake, which must calibrate in full
.include ../design/tda_top.spice
.include review_search_stimulus.inc
.include whole_circuit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ina) v(inb) v(outa) v(outb) v(ready) v(en) v(pd) v(xdut.connect)
tran 5n $&stop_time
wrdata review_search.txt v(ina) v(inb) v(outa) v(outb) v(ready) v(en) v(pd) v(xdut.connect)
.endc
.end
