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
* Each branch slews its gate's 3 to 4 pF of load or cascode gates and decoupling at start-up, so it
* runs at about 10 uA: at 3 uA the loop's common modes took 19 to 23 cycles to settle.
xmbl load_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78 $ 10.7 uA at tt, at the folding sinks' density
xmld load_gate load_gate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one load finger, so the loads mirror it ten times: 102 uA at tt

* output cascode gate
* The replica xmrt is a load finger too, run at 0.8 of the diode's current, so it sits in triode below
* its Vdsat. The lvt diode above it, much denser than the PMOS cascodes, adds the step that each load
* keeps over its Vdsat, and both terms follow the devices. The replica's current has a window of about
* 7 to 7.7 um of xmbc: narrower leaves the loads little room at ss_cold, wider takes the replica out of
* triode at ss_hot.
xmbc cascode_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=7.25 l=2 ad=2.103 as=2.103 pd=15.08 ps=15.08 $ 8.7 uA at tt, the middle of the window
xmrt replica load_gate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmld
xmrd replica cascode_gate cascode_gate vdda sky130_fd_pr__pfet_01v8_lvt w=1.87 l=0.5 ad=0.5423 as=0.5423 pd=4.32 ps=4.32 $ about 7 times the cascodes' density

* decoupling, new gates to vdda
xcl load_gate vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcc cascode_gate vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends ota1
