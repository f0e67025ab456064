amplify: whole circuit from enable with the loop capacitor discharged, then input pairs at every code
.include ../design/tda_top.spice
.include amplify_stimulus.inc
.include whole_circuit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ina) v(inb) v(outa) v(outb) v(ready) v(en) v(pd) i(vsupply) v(ibias) i(vbias_supply) v(xdut.vctrl)
tran 5n $&stop_time
wrdata amplify.txt v(ina) v(inb) v(outa) v(outb) v(ready) v(en) v(pd) i(vsupply) v(ibias) i(vbias_supply) v(xdut.vctrl)
.endc
.end
