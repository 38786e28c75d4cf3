* First integrator settling after its worst step, with the bench's phases and DAC gates
* The same step and measurement as the settling bench of the whole modulator, whose clock generator
* and DAC drivers are replaced here by sources through 50 ohm, so that every block on this bench is
* drawn. Phase edges are the clock generator's at ss_hot in the clocks bench (mid-supply crossings
* and 10-90% edges of its third cycle). The DAC gates follow ph2dac by the drivers' delay into
* integrator 1's switch gates from the same bench, the larger of ss_hot and ss_cold at both corners
* (0.56 ns for the NMOS gates and 0.46 ns for the PMOS gates, ss_cold), with 0.11 and 0.12 ns edges.

vvdda vdda 0 {vdd}

* Phase source: a 50 ns pulse from its idle to its active level between start and stop (ns into the
* cycle, at mid-supply), with 10-90% edges rise and fall, held at the level it has in phase 2 from
* the sixteenth cycle's phase 2 to the end of the run, so x1 comes to rest inside the run.
.subckt phase out idle=0 active=0 held=0 start=0 stop=0 rise=0 fall=0
vpulse periodic 0 pulse({idle} {active} {(start - rise/1.6)*1n} {rise/0.8*1n} {fall/0.8*1n}
+ {(stop - start - (rise + fall)/1.6)*1n} 50n)
bhold source 0 v = time < 790n ? v(periodic) : {held}
rsource source out 50
.ends phase

xph1 ph1 phase idle=0 active={vdd} held=0 start=2.83 stop=26.03 rise=0.54 fall=0.31
xph1b ph1b phase idle={vdd} active=0 held={vdd} start=2.92 stop=26.25 rise=0.24 fall=0.46
xph2 ph2 phase idle=0 active={vdd} held={vdd} start=28.15 stop=51.22 rise=0.47 fall=0.24
xph2b ph2b phase idle={vdd} active=0 held=0 start=27.94 stop=51.13 rise=0.45 fall=0.49
xph1d ph1d phase idle=0 active={vdd} held=0 start=3.63 stop=26.71 rise=0.54 fall=0.24
xph1db ph1db phase idle={vdd} active=0 held={vdd} start=3.47 stop=26.78 rise=0.27 fall=0.55
xph2d ph2d phase idle=0 active={vdd} held={vdd} start=28.94 stop=51.88 rise=0.54 fall=0.24
xph2db ph2db phase idle={vdd} active=0 held=0 start=28.78 stop=51.95 rise=0.27 fall=0.55
xph2dac ph2dac phase idle=0 active={vdd} held={vdd} start=30.52 stop=51.87 rise=0.66 fall=0.29

* DAC gates for code 0: units 0 and 1 take vrefp on the positive side and vrefn on the negative side
xdacp0 dacp0 phase idle=0 active={vdd} held={vdd} start=31.08 stop=52.43 rise=0.11 fall=0.11
xdacp1 dacp1 phase idle=0 active={vdd} held={vdd} start=31.08 stop=52.43 rise=0.11 fall=0.11
xdacn2 dacn2 phase idle=0 active={vdd} held={vdd} start=31.08 stop=52.43 rise=0.11 fall=0.11
xdacn3 dacn3 phase idle=0 active={vdd} held={vdd} start=31.08 stop=52.43 rise=0.11 fall=0.11
xdacpb0 dacpb0 phase idle={vdd} active=0 held=0 start=30.98 stop=52.33 rise=0.12 fall=0.12
xdacpb1 dacpb1 phase idle={vdd} active=0 held=0 start=30.98 stop=52.33 rise=0.12 fall=0.12
xdacnb2 dacnb2 phase idle={vdd} active=0 held=0 start=30.98 stop=52.33 rise=0.12 fall=0.12
xdacnb3 dacnb3 phase idle={vdd} active=0 held=0 start=30.98 stop=52.33 rise=0.12 fall=0.12
vdacp2 dacp2 0 0
vdacp3 dacp3 0 0
vdacn0 dacn0 0 0
vdacn1 dacn1 0 0
vdacpb2 dacpb2 0 {vdd}
vdacpb3 dacpb3 0 {vdd}
vdacnb0 dacnb0 0 {vdd}
vdacnb1 dacnb1 0 {vdd}

xbias ibias nbias ncas pbias pcas vdda 0 bias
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

.include $ROOT/benches/settling_common.spice
.end
