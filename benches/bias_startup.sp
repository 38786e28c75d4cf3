Bias generator start-up from the supply ramp into the gates it drives in the modulator

* supply and bench current ramp up over two clock cycles, as in the modulator's environment
vvdda vdda_source 0 pwl(0 0 100n {vdd})
rvdda vdda_source vdda 0.5
iibias vdda ibias pwl(0 0 100n 10u)
ribias vdda ibias 1meg

xbias ibias nbias ncas pbias pcas vdda 0 bias

* gate loads
* Each line is loaded with the gate area that it drives in the modulator times Cox (8.3 fF/um2 for
* the nfet, 8.2 fF/um2 for the pfet), summed from the cells' device sizes: the folding sinks, bias
* branches and comparator tails on nbias (2217 um2), the NMOS cascodes on ncas (85 um2), the tails,
* OTA2 and adder loads and refresh sources on pbias (2190 um2), and the tail and PMOS cascodes and
* refresh cascodes on pcas (1752 um2). The full gate area overstates a device in saturation, which
* makes the start-up slower here than in the modulator.
cnbias nbias 0 18.4p
cncas ncas 0 0.7p
cpbias pbias vdda 18p
cpcas pcas vdda 14.4p

.control
set num_threads=1
tran 0.5n 3u
let last = length(time) - 1
let away = (abs(v(nbias) - v(nbias)[last]) gt 0.01) + (abs(v(ncas) - v(ncas)[last]) gt 0.01)
let away = away + (abs(v(pbias) - v(pbias)[last]) gt 0.01) + (abs(v(pcas) - v(pcas)[last]) gt 0.01)
let settle = vecmax(time * (away gt 0)) * 1e9
let supply = -i(vvdda)[last] * v(vdda)[last] * 1e6
echo "settle_ns = $&settle"
echo "supply_uw = $&supply"
.endc
.end
