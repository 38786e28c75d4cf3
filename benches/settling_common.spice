* Settling of the first integrator: references, the input step and the measurement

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
