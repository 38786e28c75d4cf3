* Second integrator's OTA: PMOS-input folded cascode, fully differential
.subckt ota2 inp inn outp outn cmfb nbias ncas pbias pcas vdda vss

* tail, 160 uA
* A third of OTA1's current, because the first integrator shapes this OTA's errors.
xmt tail0 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=162.3 ps=182.6
xmtc tail pcas tail0 vdda sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=16 ad=37.12 as=41.76 pd=258.3 ps=290.6

* input pair, lvt so that the tail keeps its headroom with the inputs at 0.3 V
xmip foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=8 ad=7.25 as=9.06 pd=51.15 ps=63.95
xmin foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=8 ad=7.25 as=9.06 pd=51.15 ps=63.95

* folding sinks, 130 uA a side, 20% of it steered by the common-mode loop
xmsp foldp nbias vss vss sky130_fd_pr__nfet_01v8 w=104 l=2 nf=16 ad=15.08 as=16.965 pd=106.3 ps=119.6
xmsn foldn nbias vss vss sky130_fd_pr__nfet_01v8 w=104 l=2 nf=16 ad=15.08 as=16.965 pd=106.3 ps=119.6
xmcp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=18.58 ps=27.87
xmcn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=18.58 ps=27.87

* cascodes
xmncp outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=2.9 as=3.625 pd=21.16 ps=26.45
xmncn outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=2.9 as=3.625 pd=21.16 ps=26.45
xmpcp outp pcas topp vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=81.15 ps=101.45
xmpcn outn pcas topn vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=81.15 ps=101.45

* PMOS loads, 50 uA a side
xmpp topp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=2 nf=8 ad=7.25 as=9.06 pd=51.15 ps=63.95
xmpn topn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=2 nf=8 ad=7.25 as=9.06 pd=51.15 ps=63.95

.ends ota2
