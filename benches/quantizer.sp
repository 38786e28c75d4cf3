Quantizer trip points and decision time

* Ramp schedule: two lead-in cycles, then eight pieces of 32 cycles in 1 mV steps around one
* threshold each, up through -0.3, -0.1, +0.1, +0.3 V and back down. The steps sit on half
* millivolts so no cycle lands exactly on a nominal threshold.
.param period=50n lead=2 piece=32 step=1m
.func cycle(t) {floor(t/period) - lead}
.func part(t) {floor(cycle(t)/piece)}
.func slot(t) {cycle(t) - piece*part(t)}
.func centre(t) {part(t) < 4 ? -0.3 + 0.2*part(t) : 0.3 - 0.2*(part(t) - 4)}
.func sense(t) {part(t) < 4 ? 1 : -1}

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.2
vrefn refn 0 0.4
rrefp refp vrefp 20
rrefn refn vrefn 20

* Bias reference copy, 10 uA each with 1 Mohm source resistance
ibn vdda nbias 10u
rbn vdda nbias 1meg
xbn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
ibp pbias 0 10u
rbp pbias 0 1meg
xbp pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Clock phases
vph2 ph2s 0 pulse(0 {vdd} 26.5n 0.2n 0.2n 23.3n 50n)
vph2b ph2bs 0 pulse({vdd} 0 26.5n 0.2n 0.2n 23.3n 50n)
vlatch latchs 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
rph2 ph2s ph2 200
rph2b ph2bs ph2b 200
rlatch latchs latch 200

* Adder output, at vcm in phase 2 and 0.8 +/- vd/2 in phase 1
vwindow window 0 pulse(0 1 1.5n 1n 1n 24n 50n)
bdiff vd 0 v = cycle(time) < 0 || part(time) > 7 ? -0.4 : centre(time) + sense(time)*(slot(time) - 15.5)*step
bvp vps 0 v = 0.8 + 0.5*v(window)*v(vd)
bvn vns 0 v = 0.8 - 0.5*v(window)*v(vd)
rvp vps vp 3k
rvn vns vn 3k

xquantizer vp vn vrefp vrefn ph2 ph2b latch q1 q2 q3 q4 nbias pbias vdda vddd 0 quantizer
.include $ROOT/cells/quantizer.spice

* Bridge inputs
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f

.csparam supply = {vdd}

.control
set num_threads=1
save q1 q2 q3 q4 latch
tran 1n 12.9u

* Comparator k trips going up in piece k-1 and going down in piece 8-k. Its output is
* sampled late in every cycle of the piece, and a piece must show exactly one change.
* Levels and edges are read from the vectors rather than with meas, so only the figures print.
let vhalf = supply/2
let index = vector(length(time))
let worst_trip = 0
let worst_decision = 0
let comparator = 1
while comparator le 4
  let output = v(q$&comparator)
  let falling = 0
  while falling le 1
    let which = falling*(8 - comparator) + (1 - falling)*(comparator - 1)
    let first = 2 + 32*which
    let changes = 0
    let tripped = -1
    let previous = 0
    let slot = 0
    while slot lt 32
      let tsample = (first + slot)*50e-9 + 45e-9
      let near = (time gt tsample - 2e-9) and (time lt tsample)
      let high = vecmax(near*output) gt vhalf
      if slot gt 0 and high ne previous
        let changes = changes + 1
        let tripped = slot
      end
      let previous = high
      let slot = slot + 1
    end

    let error = 99
    let decision = 99
    if changes eq 1
      let error = abs(tripped - 16)
      let after = (first + tripped)*50e-9 + 20e-9
      let inside = (time gt after) and (time lt after + 25e-9)
      let clock = v(latch)
      let at = vecmin(index + 1e9*(1 - inside*(clock gt vhalf)))
      let tedge = time[at] - (clock[at] - vhalf)*(time[at] - time[at-1])/(clock[at] - clock[at-1])
      if falling eq 0
        let at = vecmin(index + 1e9*(1 - inside*(output gt vhalf)))
      else
        let at = vecmin(index + 1e9*(1 - inside*(output lt vhalf)))
      end
      let tcross = time[at] - (output[at] - vhalf)*(time[at] - time[at-1])/(output[at] - output[at-1])
      let decision = (tcross - tedge)*1e9
    end
    echo "comparator $&comparator, falling $&falling: error $&error mV, $&changes change(s), decision $&decision ns"
    if error gt worst_trip
      let worst_trip = error
    end
    if decision gt worst_decision
      let worst_decision = decision
    end
    let falling = falling + 1
  end
  let comparator = comparator + 1
end

echo "trip_error_mv = $&worst_trip"
echo "decision_ns = $&worst_decision"
.endc
.end
