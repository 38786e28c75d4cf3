* First integrator settling after its worst step in operation
* x1 steps by 0.53 V differential (0.66 of full scale, the largest u - v - g x2 at -1 dBFS in the ideal loop),
* from -0.2 V to +0.33 V, in the sixteenth cycle, once the loop filter has run twelve clocked cycles
* to its operating point. DAC code 0 throughout, resonator input at rest.

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
* fifteen normal cycles, then the sixteenth cycle's phase 2 held to the end of the run, so x1 comes to
* rest and the final value is its own, not one taken inside the window being timed
vclk clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n 16)
rclk clk_source clk 50

* selects for code 0: two units high, two low
vsel1 sel_high 0 {vdd}
vsel0 sel_low 0 0

xbias ibias nbias ncas pbias pcas vdda 0 bias
xclock clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db ph2dac latch vddd 0 clock_phases
xdrive sel_high sel_high sel_low sel_low ph2dac
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3 vddd 0 dac_driver
xdut vinp vinn vcm vcm
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3
+ ph1 ph1b ph2 ph2b ph1d ph2d ph2db vrefp vrefn vcm vcmi x1p x1n
+ nbias ncas pbias pcas vdda 0 integrator1

* next stages as loads
xint2 x1p x1n ph1 ph1b ph2 ph2b ph1d ph2d ph2db vcm vcmi x2p x2n
+ nbias ncas pbias pcas vdda 0 integrator2
xadder x1p x1n x2p x2n vinp vinn ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db
+ vcm vcmi vp vn nbias ncas pbias pcas vdda 0 adder

.include $ROOT/benches/settling_common.spice
.end
