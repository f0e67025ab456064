offset: zero-input pairs, then the gain, on one mismatch sample; amplifier and replica loop tracking from near lock
.include ../design/tda_top.spice
.include loop_fixture.inc
.include offset_stimulus.inc

rina ina_source ina 200
rinb inb_source inb 200

.ic v(vctrl)=0.80

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ina) v(inb) v(outa) v(outb)
tran 1n $&stop_time
wrdata offset.txt v(ina) v(inb) v(outa) v(outb)
.endc
.end
