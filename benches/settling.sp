* First integrator settling after its worst step in operation
* x1 steps by 0.53 V differential (0.66 of full scale, the largest u - v - g x2 at -1 dBFS in the ideal loop),
* from -0.2 V to +0.33 V, in the fourth cycle. DAC code 0 throughout, resonator input at rest.

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
* three normal cycles, then the fourth cycle's phase 2 held to the end of the run, so x1 comes to rest
* and the final value is its own, not one taken inside the window being timed
vclk clk_source 0 pwl(0 0 0.2n {vdd} 25n {vdd} 25.2n 0 50n 0 50.2n {vdd} 75n {vdd} 75.2n 0
+ 100n 0 100.2n {vdd} 125n {vdd} 125.2n 0 150n 0 150.2n {vdd} 175n {vdd} 175.2n 0)
rclk clk_source clk 50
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

* input: 0, -0.2 V for the second cycle's sample, 0, then +0.53 V for the fourth
vinp vinp_source 0 pwl(0 0.8 55n 0.8 55.2n 0.7 80n 0.7 80.2n 0.8 130n 0.8 130.2n 1.065)
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 0.8 55n 0.8 55.2n 0.9 80n 0.9 80.2n 0.8 130n 0.8 130.2n 0.535)
rinn vinn_source vinn 50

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

.csparam half_supply={vdd/2}
* 0.1% of a 0.53 V step is below the default tolerance
.option reltol=1e-4

.control
set num_threads=1
save x1p x1n ph2dac
tran 0.02n 300n 0 0.05n
let x1 = v(x1p) - v(x1n)
meas tran edge when v(ph2dac)=$&half_supply rise=4
meas tran before find x1 at=175n
meas tran final find x1 at=299.5n
meas tran at_200 find x1 at=200n
meas tran at_300 find x1 at=300n
let band = 0.001*abs(final - before)
let error = abs(x1 - final)
meas tran last when error=$&band fall=last
let settle = (last - edge)*1e9
echo "settle_ns = $&settle"
echo "x1_final_v = $&final"
let short_200 = (final - at_200)/(final - before)*100
let short_300 = (final - at_300)/(final - before)*100
echo "step left at 200 ns $&short_200 %, at 300 ns $&short_300 %"
.endc
.end
