DWA co-simulation: quantizer code to DAC switch drives through the RTL

* Supply and bench clock (20 MHz, 0.2 ns edges, 50 ohm source)
vddd vddd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clksrc clk 50

* Reset, released after the first latch edge
vrst rstsrc 0 pwl(0 0 29.9n 0 30.1n {vdd})
rrst rstsrc rst_n 1k

* Quantizer code, changing 1.5 ns after latch as the comparators do
* counts: 1 2 3 4 0 3 2 1 1 2 3 4 2 0 1 3 3 2 1 4
vq1 q1src 0 pwl(0 0 26.4n 0 26.6n {vdd} 226.4n {vdd} 226.6n 0 276.4n 0 276.6n {vdd}
+ 676.4n {vdd} 676.6n 0 726.4n 0 726.6n {vdd})
vq2 q2src 0 pwl(0 0 76.4n 0 76.6n {vdd} 226.4n {vdd} 226.6n 0 276.4n 0 276.6n {vdd}
+ 376.4n {vdd} 376.6n 0 476.4n 0 476.6n {vdd} 676.4n {vdd} 676.6n 0 776.4n 0 776.6n {vdd}
+ 926.4n {vdd} 926.6n 0 976.4n 0 976.6n {vdd})
vq3 q3src 0 pwl(0 0 126.4n 0 126.6n {vdd} 226.4n {vdd} 226.6n 0 276.4n 0 276.6n {vdd}
+ 326.4n {vdd} 326.6n 0 526.4n 0 526.6n {vdd} 626.4n {vdd} 626.6n 0 776.4n 0 776.6n {vdd}
+ 876.4n {vdd} 876.6n 0 976.4n 0 976.6n {vdd})
vq4 q4src 0 pwl(0 0 176.4n 0 176.6n {vdd} 226.4n {vdd} 226.6n 0 576.4n 0 576.6n {vdd}
+ 626.4n {vdd} 626.6n 0 976.4n 0 976.6n {vdd})
rq1 q1src q1 1k
rq2 q2src q2 1k
rq3 q3src q3 1k
rq4 q4src q4 1k
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f

* Clock phases with the switch gate loads
xclk clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db ph2dac latch vddd 0 clock_phases
cph1 ph1 0 0.5p
cph1b ph1b 0 0.5p
cph2 ph2 0 0.5p
cph2b ph2b 0 0.5p
cph1d ph1d 0 0.2p
cph1db ph1db 0 0.2p
cph2d ph2d 0 0.2p
cph2db ph2db 0 0.2p
clatch latch 0 0.2p

* DWA logic
.model dwa_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dwa_cosim.vvp"] delay=1n
.include $ROOT/cells/dwa_bridges.spice
xdwa ph1 rst_n q1 q2 q3 q4 sel0 sel1 sel2 sel3 dwa_bridges

* DAC drivers with the switch gate loads
xdrv sel0 sel1 sel2 sel3 ph2dac dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3 vddd 0 dac_driver
cdacp0 dacp0 0 15f
cdacpb0 dacpb0 0 15f
cdacn0 dacn0 0 15f
cdacnb0 dacnb0 0 15f
cdacp1 dacp1 0 15f
cdacpb1 dacpb1 0 15f
cdacn1 dacn1 0 15f
cdacnb1 dacnb1 0 15f
cdacp2 dacp2 0 15f
cdacpb2 dacpb2 0 15f
cdacn2 dacn2 0 15f
cdacnb2 dacnb2 0 15f
cdacp3 dacp3 0 15f
cdacpb3 dacpb3 0 15f
cdacn3 dacn3 0 15f
cdacnb3 dacnb3 0 15f

.control
set num_threads=1
save vddd ph2dac sel0 sel1 sel2 sel3 dacp0 dacp1 dacp2 dacp3 dacn0 dacn1 dacn2 dacn3
tran 0.2n 1000n

meas tran supply find v(vddd) at=10n
let mid = 0.5 * supply
let low = 0.1 * supply
let points = length(time)
let dac = v(ph2dac) gt low
let during = dac[1,points-1]

* Overlaps of the two references and select changes inside ph2dac
let overlaps = 0
let changes = 0
foreach i 0 1 2 3
  let both = (v(dacp$i) gt mid) * (v(dacn$i) gt mid)
  let starts = both[1,points-1] gt both[0,points-2]
  let overlaps = overlaps + mean(starts) * length(starts)
  let state = v(sel$i) gt mid
  let flips = abs(state[1,points-1] - state[0,points-2]) * during
  let changes = changes + mean(flips) * length(flips)
end

* Expected rotation, sampled in the middle of each ph2dac
compose counts values 1 2 3 4 0 3 2 1 1 2 3 4 2 0 1 3 3 2 1 4
let cycles = length(counts)
let pointer = 0
let errors = 0
let n = 0
while n lt cycles
  let sample = mean(time lt (40e-9 + n * 50e-9)) * points
  let count = counts[n]
  let wrong = 0
  foreach i 0 1 2 3
    let offset = $i - pointer
    let offset = offset - 4 * floor(offset / 4)
    let expected = offset lt count
    let p = v(dacp$i)[sample] gt mid
    let q = v(dacn$i)[sample] gt mid
    let wrong = wrong + (p ne expected) + (q eq expected)
  end
  let errors = errors + (wrong gt 0)
  let pointer = pointer + count
  let pointer = pointer - 4 * floor(pointer / 4)
  let n = n + 1
end

echo "sel_errors = $&errors"
echo "bbm_violations = $&overlaps"
echo "sel_change_in_ph2dac = $&changes"
.endc
.end
