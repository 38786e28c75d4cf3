* Whole modulator at -1 dBFS: analog power, codes, DAC element use and the loop's own coefficients
.include netlist.spice

* -1 dBFS of 0.8 V, one period over the 64 cycles after the 16-cycle start
.param vid=0 amplitude=0.713 frequency=312.5k phase=0

.csparam supply_volts={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set xtrtol=7
save q1 q2 q3 q4 xdut.sel0 xdut.sel1 xdut.sel2 xdut.sel3 xdut.ph2dac
+ xdut.dacp0 xdut.dacp1 xdut.dacp2 xdut.dacp3 xdut.dacpb0 xdut.dacpb1 xdut.dacpb2 xdut.dacpb3
+ xdut.dacn0 xdut.dacn1 xdut.dacn2 xdut.dacn3 xdut.dacnb0 xdut.dacnb1 xdut.dacnb2 xdut.dacnb3
+ xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.vp xdut.vn vinp vinn xdut.ph1d xdut.ph2d
+ vvdda#branch vvddd#branch vvrefp#branch vvrefn#branch vvcm#branch vvcmi#branch
tran 0.1n 4u 0 1n

* supply and reference power after the 16-cycle start
meas tran ivdda avg i(vvdda) from=0.8u to=4u
meas tran ivddd avg i(vvddd) from=0.8u to=4u
meas tran irefp avg i(vvrefp) from=0.8u to=4u
meas tran irefn avg i(vvrefn) from=0.8u to=4u
meas tran ivcm avg i(vvcm) from=0.8u to=4u
meas tran ivcmi avg i(vvcmi) from=0.8u to=4u
let supply = supply_volts*abs(ivdda)
let references = 1.2*abs(irefp) + 0.4*abs(irefn) + 0.8*abs(ivcm) + 0.3*abs(ivcmi)
let analog = (supply + references)*1e3
let digital = supply_volts*abs(ivddd)*1e3
echo "analog_mw = $&analog"
echo "digital_mw = $&digital"
wrdata power_waves.txt v(q1) v(q2) v(q3) v(q4) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.ph2dac)
+ v(xdut.dacp0) v(xdut.dacp1) v(xdut.dacp2) v(xdut.dacp3) v(xdut.dacpb0) v(xdut.dacpb1) v(xdut.dacpb2) v(xdut.dacpb3)
+ v(xdut.dacn0) v(xdut.dacn1) v(xdut.dacn2) v(xdut.dacn3) v(xdut.dacnb0) v(xdut.dacnb1) v(xdut.dacnb2) v(xdut.dacnb3)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vp) v(xdut.vn) v(vinp) v(vinn) v(xdut.ph1d) v(xdut.ph2d)
.endc
.end
