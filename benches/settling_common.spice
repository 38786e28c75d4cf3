* Settling of the first integrator: references, the input step and the measurement

vvrefp vrefp_source 0 1.2
rvrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 0.4
rvrefn vrefn_source vrefn 10
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 10
vvcmi vcmi_source 0 0.3
rvcmi vcmi_source vcmi 10
* 10 uA into the pin, as the datasheet gives, from a 100 Mohm source so it stays within 0.1%
iibias vdda ibias 10u
ribias vdda ibias 100meg

* input: 0 for twelve cycles while the loop filter reaches its clocked operating point, then -0.2 V
* for the fourteenth cycle's sample, 0, and +0.53 V for the sixteenth
vinp vinp_source 0 pwl(0 0.8 655n 0.8 655.2n 0.7 680n 0.7 680.2n 0.8 730n 0.8 730.2n 1.065)
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 0.8 655n 0.8 655.2n 0.9 680n 0.9 680.2n 0.8 730n 0.8 730.2n 0.535)
rinn vinn_source vinn 50

.csparam half_supply={vdd/2}
* 0.1% of a 0.53 V step is below the default tolerance
.option reltol=1e-4

.control
set num_threads=1
save x1p x1n ph2dac
tran 0.02n 900n 0 0.05n
let x1 = v(x1p) - v(x1n)
meas tran edge when v(ph2dac)=$&half_supply rise=16
meas tran before find x1 at=775n
meas tran final find x1 at=899.5n
meas tran at_800 find x1 at=800n
meas tran at_900 find x1 at=900n
let band = 0.001*abs(final - before)
let error = abs(x1 - final)
meas tran last when error=$&band fall=last
let settle = (last - edge)*1e9
echo "settle_ns = $&settle"
echo "x1_final_v = $&final"
let short_800 = (final - at_800)/(final - before)*100
let short_900 = (final - at_900)/(final - before)*100
echo "step left at 800 ns $&short_800 %, at 900 ns $&short_900 %"
.endc
