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
* At +0.7 V swing the PMOS load and cascode share 0.47 V at 1.62 V, so the PMOS cascodes
* are short for a low Vdsat and take their gate from the bias branch below, not from pcas.
xmncp outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmncn outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmpcp outp cascode_gate topp vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ 0.7 uA/um
xmpcn outn cascode_gate topn vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ 0.7 uA/um

* PMOS loads, 100 uA a side
xmpp topp load_gate vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ a quarter of pbias's current per square, for a low Vdsat
xmpn topn load_gate vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ a quarter of pbias's current per square, for a low Vdsat

* load gate
xmbl load_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 uA, at the folding sinks' density
xmld load_gate load_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4.17 l=1 ad=1.209 as=1.209 pd=8.92 ps=8.92 $ 1/48 of a load's width, for 110 uA a load at tt

* output cascode gate
* The replica xmrt is 1.5 times as wide as the load diode at the same current, so it sits in
* triode at about 0.65 of its Vdsat. The lvt diode above it, much denser than the PMOS cascodes,
* adds the step that each load keeps over its Vdsat, and both terms follow the devices.
xmbc cascode_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 uA, as xmbl
xmrt replica load_gate vdda vdda sky130_fd_pr__pfet_01v8 w=6.25 l=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ 1.5 times xmld
xmrd replica cascode_gate cascode_gate vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about 7 times the cascodes' density

* decoupling, new gates to vdda
xcl load_gate vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcc cascode_gate vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends ota1
