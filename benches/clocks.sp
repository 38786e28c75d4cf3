Clock phases: non-overlap, ph2dac delay and edges with the switch loads, and the DAC drivers into integrator 1

* Supply and bench clock (20 MHz, 0.2 ns edges, 50 ohm source)
vddd vddd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clksrc clk 50

xdut clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db ph2dac latch vddd 0 clock_phases

* Switch gate loads
cph1 ph1 0 0.25p
cph1b ph1b 0 0.25p
cph2 ph2 0 0.25p
cph2b ph2b 0 0.25p
cph1d ph1d 0 0.1p
cph1db ph1db 0 0.1p
cph2d ph2d 0 0.1p
cph2db ph2db 0 0.1p
cph2dac ph2dac 0 0.1p
clatch latch 0 0.1p

* DAC drivers into integrator 1's switch gates, code 0: units 0 and 1 selected
* Integrator 1 is here as the drivers' load. Its own phases come from the bench, so that the
* generator keeps the lumped loads above, and its inputs rest at vcm.
vdda vdda 0 {vdd}
vrefp vrefp 0 1.2
vrefn vrefn 0 0.4
vvcm vcm 0 0.8
vvcmi vcmi 0 0.3
iibias vdda ibias 10u
ribias vdda ibias 1meg
vsel1 sel_high 0 {vdd}
vsel0 sel_low 0 0
vload1 load_ph1 0 pulse(0 {vdd} 1.5n 0.2n 0.2n 23.3n 50n)
vload1b load_ph1b 0 pulse({vdd} 0 1.5n 0.2n 0.2n 23.3n 50n)
vload2 load_ph2 0 pulse(0 {vdd} 26.5n 0.2n 0.2n 23.3n 50n)
vload2b load_ph2b 0 pulse({vdd} 0 26.5n 0.2n 0.2n 23.3n 50n)
vload1d load_ph1d 0 pulse(0 {vdd} 1.8n 0.2n 0.2n 23.3n 50n)
vload2d load_ph2d 0 pulse(0 {vdd} 26.8n 0.2n 0.2n 23.3n 50n)
vload2db load_ph2db 0 pulse({vdd} 0 26.8n 0.2n 0.2n 23.3n 50n)
xbias ibias nbias ncas pbias pcas vdda 0 bias
xdrive sel_high sel_high sel_low sel_low ph2dac
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3 vddd 0 dac_driver
xint1 vcm vcm vcm vcm
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3
+ load_ph1 load_ph1b load_ph2 load_ph2b load_ph1d load_ph2d load_ph2db vrefp vrefn vcm vcmi x1p x1n
+ nbias ncas pbias pcas vdda 0 integrator1

.control
set num_threads=1
save vddd ph1 ph2 ph1d ph2d ph2dac dacp0 dacp1 dacpb0 dacpb1 dacn2 dacn3 dacnb2 dacnb3
tran 20p 160n

* The third cycle, well clear of start-up
meas tran supply find v(vddd) at=100n
let low = 0.1 * supply
let mid = 0.5 * supply
let high = 0.9 * supply

* Gaps where the gates cross 10% of vdd, below any switch threshold
meas tran fall1 when v(ph1)=low fall=1 td=100n
meas tran rise2 when v(ph2)=low rise=1 td=100n
meas tran fall2 when v(ph2)=low fall=1 td=140n
meas tran rise1 when v(ph1)=low rise=1 td=140n
meas tran fall1d when v(ph1d)=low fall=1 td=100n
meas tran rise2d when v(ph2d)=low rise=1 td=100n
meas tran fall2d when v(ph2d)=low fall=1 td=140n
meas tran rise1d when v(ph1d)=low rise=1 td=140n
let gaps = vector(4)
let gaps[0] = rise2 - fall1
let gaps[1] = rise1 - fall2
let gaps[2] = rise2d - fall1d
let gaps[3] = rise1d - fall2d
let nonoverlap = vecmin(gaps) * 1e9

meas tran ph2mid when v(ph2)=mid rise=1 td=100n
meas tran dacmid when v(ph2dac)=mid rise=1 td=100n
let dacdelay = (dacmid - ph2mid) * 1e9

* ph2dac must fall between ph2's fall and ph1d's rise, all at mid-supply
meas tran ph2fall when v(ph2)=mid fall=1 td=140n
meas tran dacfall when v(ph2dac)=mid fall=1 td=140n
meas tran ph1drise when v(ph1d)=mid rise=1 td=140n
let after_ph2 = (dacfall - ph2fall) * 1e9
let before_ph1d = (ph1drise - dacfall) * 1e9

* 10-90% edges of ph1 and ph2
meas tran tr1 trig v(ph1) val=low rise=1 td=140n targ v(ph1) val=high rise=1 td=140n
meas tran tf1 trig v(ph1) val=high fall=1 td=100n targ v(ph1) val=low fall=1 td=100n
meas tran tr2 trig v(ph2) val=low rise=1 td=100n targ v(ph2) val=high rise=1 td=100n
meas tran tf2 trig v(ph2) val=high fall=1 td=100n targ v(ph2) val=low fall=1 td=100n
let edges = vector(4)
let edges[0] = tr1
let edges[1] = tf1
let edges[2] = tr2
let edges[3] = tf2
let slowest = vecmax(edges) * 1e9

* Phase placement, for the log
meas tran ph1rise when v(ph1)=mid rise=1 td=140n
meas tran ph1fall when v(ph1)=mid fall=1 td=100n
meas tran ph1dfall when v(ph1d)=mid fall=1 td=100n

* Bottom-plate advance at mid-supply
meas tran ph2dfall when v(ph2d)=mid fall=1 td=140n
let ph1d_advance = (ph1dfall - ph1fall) * 1e9
let ph2d_advance = (ph2dfall - ph2fall) * 1e9
let advance = min(ph1d_advance, ph2d_advance)

* DAC gates from ph2dac's rise, at mid-supply, and their 10-90% edges
* Selected units take vrefp on the positive side (dacpb falls) and vrefn on the negative side (dacp
* rises); the others the reverse (dacnb falls, dacn rises).
meas tran dacrise when v(ph2dac)=mid rise=1 td=100n
let gate_delays = vector(8)
let gate_edges = vector(8)
meas tran on0 when v(dacp0)=mid rise=1 td=100n
meas tran on1 when v(dacp1)=mid rise=1 td=100n
meas tran on2 when v(dacn2)=mid rise=1 td=100n
meas tran on3 when v(dacn3)=mid rise=1 td=100n
meas tran on4 when v(dacpb0)=mid fall=1 td=100n
meas tran on5 when v(dacpb1)=mid fall=1 td=100n
meas tran on6 when v(dacnb2)=mid fall=1 td=100n
meas tran on7 when v(dacnb3)=mid fall=1 td=100n
meas tran edge0 trig v(dacp0) val=low rise=1 td=100n targ v(dacp0) val=high rise=1 td=100n
meas tran edge1 trig v(dacp1) val=low rise=1 td=100n targ v(dacp1) val=high rise=1 td=100n
meas tran edge2 trig v(dacn2) val=low rise=1 td=100n targ v(dacn2) val=high rise=1 td=100n
meas tran edge3 trig v(dacn3) val=low rise=1 td=100n targ v(dacn3) val=high rise=1 td=100n
meas tran edge4 trig v(dacpb0) val=high fall=1 td=100n targ v(dacpb0) val=low fall=1 td=100n
meas tran edge5 trig v(dacpb1) val=high fall=1 td=100n targ v(dacpb1) val=low fall=1 td=100n
meas tran edge6 trig v(dacnb2) val=high fall=1 td=100n targ v(dacnb2) val=low fall=1 td=100n
meas tran edge7 trig v(dacnb3) val=high fall=1 td=100n targ v(dacnb3) val=low fall=1 td=100n
let gate_delays[0] = on0 - dacrise
let gate_delays[1] = on1 - dacrise
let gate_delays[2] = on2 - dacrise
let gate_delays[3] = on3 - dacrise
let gate_delays[4] = on4 - dacrise
let gate_delays[5] = on5 - dacrise
let gate_delays[6] = on6 - dacrise
let gate_delays[7] = on7 - dacrise
let gate_edges[0] = edge0
let gate_edges[1] = edge1
let gate_edges[2] = edge2
let gate_edges[3] = edge3
let gate_edges[4] = edge4
let gate_edges[5] = edge5
let gate_edges[6] = edge6
let gate_edges[7] = edge7
let nmos_gate_delay = vecmax(gate_delays[0,3]) * 1e9
let pmos_gate_delay = vecmax(gate_delays[4,7]) * 1e9
let nmos_gate_edge = vecmax(gate_edges[0,3]) * 1e9
let pmos_gate_edge = vecmax(gate_edges[4,7]) * 1e9
let gate_skew = (vecmax(gate_delays) - vecmin(gate_delays)) * 1e9

echo "nonoverlap_ns = $&nonoverlap"
echo "ph2dac_delay_ns = $&dacdelay"
echo "edge_ns = $&slowest"
echo "ph2dac_after_ph2_ns = $&after_ph2"
echo "ph2dac_before_ph1d_ns = $&before_ph1d"
echo "ph1d_advance_ns = $&ph1d_advance"
echo "ph2d_advance_ns = $&ph2d_advance"
echo "bottom_plate_advance_ns = $&advance"
echo "dac_nmos_gate_delay_ns = $&nmos_gate_delay"
echo "dac_pmos_gate_delay_ns = $&pmos_gate_delay"
echo "dac_nmos_gate_edge_ns = $&nmos_gate_edge"
echo "dac_pmos_gate_edge_ns = $&pmos_gate_edge"
echo "dac_gate_skew_ns = $&gate_skew"
.endc
.end
