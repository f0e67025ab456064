linearity: whole circuit, nine inputs over +-100 ps at settings 1.5 to 3.5
.include ../design/tda_top.spice
.include linearity_stimulus.inc
.include whole_circuit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ina) v(inb) v(outa) v(outb) v(ready) v(en) v(pd) i(vsupply) v(xdut.vctrl)
tran 5n $&stop_time
wrdata linearity.txt v(ina) v(inb) v(outa) v(outb) v(ready) v(en) v(pd) i(vsupply) v(xdut.vctrl)
.endc
.end
