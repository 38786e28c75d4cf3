* Whole modulator on transistors with a sine at one phase: the codes of the SNDR record
* netlist.spice holds the kit, the cells, the DWA's logic and the environment; record_stimulus.spice
* holds the sine's amplitude, frequency and phase, and the run's length.
.include netlist.spice
.include record_stimulus.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set xtrtol=7
save q1 q2 q3 q4 xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.vp xdut.vn
tran 0.1n $&stop_time 0 1n
wrdata record_waves.txt v(q1) v(q2) v(q3) v(q4) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.vp) v(xdut.vn)
.endc
.end
