* First integrator's OTA: PMOS-input folded cascode, fully differential
.subckt ota1 inp inn outp outn cmfb nbias ncas pbias pcas vdda vss

* tail, 480 uA, for 0.1% settling in 19 ns at ss_hot
xmt tail0 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=480 l=2 nf=24 ad=69.6 as=75.4 pd=486.96 ps=527.54
xmtc tail pcas tail0 vdda sky130_fd_pr__pfet_01v8_lvt w=768 l=1 nf=24 ad=111.36 as=120.64 pd=774.96 ps=839.54

* input pair, lvt so that the tail keeps its headroom with the inputs at 0.3 V
* 150 um for gm: the settling loop's time constant is 2.4 ns at ss_hot
xmip foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=12 ad=21.75 as=25.38 pd=153.48 ps=179.06
xmin foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=12 ad=21.75 as=25.38 pd=153.48 ps=179.06

* folding sinks, 340 uA a side, 20% of it steered by the common-mode loop
xmsp foldp nbias vss vss sky130_fd_pr__nfet_01v8 w=272 l=2 nf=16 ad=39.44 as=44.37 pd=276.64 ps=311.22
xmsn foldn nbias vss vss sky130_fd_pr__nfet_01v8 w=272 l=2 nf=16 ad=39.44 as=44.37 pd=276.64 ps=311.22
xmcp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmcn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* cascodes
xmncp outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmncn outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmpcp outp pcas topp vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
xmpcn outn pcas topn vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9

* PMOS loads, 100 uA a side
xmpp topp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=2 nf=8 ad=14.5 as=18.12 pd=102.3 ps=127.9
xmpn topn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=2 nf=8 ad=14.5 as=18.12 pd=102.3 ps=127.9

.ends ota1
