Clock phases: non-overlap, ph2dac delay and edges with the switch loads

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

.control
set num_threads=1
save vddd ph1 ph2 ph1d ph2d ph2dac
tran 20p 200n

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

echo "nonoverlap_ns = $&nonoverlap"
echo "ph2dac_delay_ns = $&dacdelay"
echo "edge_ns = $&slowest"
echo "ph2dac_after_ph2_ns = $&after_ph2"
echo "ph2dac_before_ph1d_ns = $&before_ph1d"
echo "ph1d_advance_ns = $&ph1d_advance"
echo "ph2d_advance_ns = $&ph2d_advance"
echo "bottom_plate_advance_ns = $&advance"
.endc
.end
