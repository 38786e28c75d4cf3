* Second-order delta-sigma modulator, top level
.subckt modulator vinp vinn clk rst_n ibias vrefp vrefn vcm vcmi q1 q2 q3 q4 vdda vddd vss

* bias and clocks
xbias ibias nbias ncas pbias pcas vdda vss bias
xclock clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db ph2dac latch vddd vss clock_phases

* loop filter
xloop vinp vinn
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db vrefp vrefn vcm vcmi
+ x1p x1n x2p x2n vp vn nbias ncas pbias pcas vdda vss loop_filter

* quantizer
xquant vp vn vrefp vrefn ph2 ph2b latch q1 q2 q3 q4 nbias pbias vdda vddd vss quantizer

* DWA in the loop, then the DAC drivers
xdwa ph1 rst_n q1 q2 q3 q4 sel0 sel1 sel2 sel3 dwa_bridges
xdrive sel0 sel1 sel2 sel3 ph2dac
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3 vddd vss dac_driver
.ends modulator
