* Loop filter and quantizer, open loop, for the model's coefficient fit
.include netlist.spice
.include loop_stimulus.spice

* supplies, references and bias current
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvrefp vrefp_source 0 1.2
rvrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 0.4
rvrefn vrefn_source vrefn 10
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 10
vvcmi vcmi_source 0 0.3
rvcmi vcmi_source vcmi 10
iibias vdda ibias 10u
ribias vdda ibias 1meg

* bench clock, 20 MHz
vclk clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 50

* The selects come from the stimulus in place of the DWA, which the model carries itself.
xbias ibias nbias ncas pbias pcas vdda 0 bias
xclock clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db ph2dac latch vddd 0 clock_phases
xdrive sel0 sel1 sel2 sel3 ph2dac
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3 vddd 0 dac_driver
xloop vinp vinn
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db vrefp vrefn vcm vcmi
+ x1p x1n x2p x2n vp vn nbias ncas pbias pcas vdda 0 loop_filter
xquant vp vn vrefp vrefn ph2 ph2b latch q1 q2 q3 q4 nbias pbias vdda vddd 0 quantizer

* No device bypass here: with it the operating point at ss_cold and ff_cold settled with the kit
* cells' gates at mid-rail and the bias off.
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(x2p) v(x2n) v(vp) v(vn) v(correction)
tran 0.1n $&stop_time 0 1n
wrdata loop.txt v(x1p) v(x1n) v(x2p) v(x2n) v(vp) v(vn) v(correction)
.endc
.end
