* Comparator trip points, for the model
.include netlist.spice
.include comparator_stimulus.spice

* Each comparator sits on its own adder-like input and taps, wired as in the quantizer, so that
* the four ramps run side by side.

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvrefp vrefp_source 0 1.2
rvrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 0.4
rvrefn vrefn_source vrefn 10
iibias vdda ibias 10u
ribias vdda ibias 1meg
xbias ibias nbias ncas pbias pcas vdda 0 bias

* phases as the quantizer bench drives them
vph2 ph2s 0 pulse(0 {vdd} 26.5n 0.2n 0.2n 23.3n 50n)
vph2b ph2bs 0 pulse({vdd} 0 26.5n 0.2n 0.2n 23.3n 50n)
vlatch latchs 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
rph2 ph2s ph2 200
rph2b ph2bs ph2b 200
rlatch latchs latch 200

xladder vrefp vrefn t1 t2 t3 t4 0 ladder
xcomp1 in1p in1n t1 t4 ph2 ph2b latch q1 nbias pbias vdda vddd 0 comparator
xcomp2 in2p in2n t2 t3 ph2 ph2b latch q2 nbias pbias vdda vddd 0 comparator
xcomp3 in3p in3n t3 t2 ph2 ph2b latch q3 nbias pbias vdda vddd 0 comparator
xcomp4 in4p in4n t4 t1 ph2 ph2b latch q4 nbias pbias vdda vddd 0 comparator
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f

.options klu bypass=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q1) v(q2) v(q3) v(q4)
tran 0.1n $&stop_time 0 1n
wrdata quantizer.txt v(q1) v(q2) v(q3) v(q4)
.endc
.end
