* Bias generator: cascode mirror references for every OTA and preamplifier
.subckt bias ibias nbias ncas pbias pcas vdda vss

* NMOS reference on the bench current
xmnc ibias ncas nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA/um, as the OTAs' NMOS cascodes
xmn nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, as the folding sinks
xrl ibias nbias vss sky130_fd_pr__res_high_po_0p35 l=2 $ joins the two ports, no DC current

* ncas
* The sink replica xmnt is a little wider than its current needs, so it sits just inside triode at
* about 0.75 of its Vdsat. The diode above it runs denser than the OTA cascodes and adds about 0.12 V.
* Every folding sink then keeps 70 to 90 mV over its Vdsat, and both terms follow the devices.
* The branch is doubled with m=2 so that ncas settles faster at start-up, for 20 uA more supply
* current. Wider devices would move ncas by 10 to 18 mV, because the models' threshold terms follow
* the width of each device.
xmnf nfd pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA each, copies of the OTA sources
xmnfc ncas pcas nfd vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 m=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ cascoded, so the copy holds at 1.62 and 1.98 V, in 16 um fingers like xmpc
xmnd ncas ncas ntri vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 m=2 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 4.7 times the NMOS cascodes' density
xmnt ntri nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 m=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.2 times the sinks' width for 20 uA
xcnc ncas vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* pcas
* The same scheme for the sources: xmpt sits at about 0.87 of its Vdsat and the lvt diode adds about
* 0.13 V, which leaves every PMOS source and tail 70 to 105 mV over its Vdsat.
* 120 uA, twelve times the reference, so pcas slews its 15 pF of cascode gates within a few cycles
xmpt psrc pbias vdda vdda sky130_fd_pr__pfet_01v8 w=132 l=2 nf=12 ad=19.14 as=20.74 pd=135.5 ps=147.1 $ 1.1 times the sources' width for 120 uA
xmpcd psrc pcas pcas vdda sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=4 ad=7.54 as=9.425 pd=53.16 ps=66.74 $ 3.7 times the PMOS cascodes' density
xmpcs pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=18.85 pd=122.9 ps=133.2 $ no cascode, like xmps, so the two stay matched over vdda

* PMOS reference, cascoded like the OTA sources, at 120 uA for the same reason
* Its sink has no cascode because pbias sits near 0.25 V at ss_cold.
xmp pdrn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 ad=17.4 as=18.85 pd=122.9 ps=133.2 $ 1 uA/um, as the OTA sources
xmpc pbias pcas pdrn vdda sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=12 ad=27.8 as=30.2 pd=196.6 ps=213.6 $ 0.625 uA/um, as the OTAs' PMOS cascodes
xmps pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=18.85 pd=122.9 ps=133.2 $ twelve reference sinks

* start-up kick on nbias
* The bench's 10 uA alone needs about 20 cycles to charge the 15 pF of sink gates, so a PMOS
* pulls nbias up until the detector flips, and the 10 uA brings it the rest of the way while ncas
* comes up. An NMOS follower ran out of headroom near 0.55 V at 1.62 V and left 0.1 V more to
* the 10 uA.
xmkdp kickn nbias vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak load of the detector
xmkdn kickn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ flips 50 to 110 mV under the final nbias
xmkni kicknb kickn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmknj kicknb kickn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
xmkn nbias kicknb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pull-up

* start-up kick on pbias
* The same for the PMOS gates: pulled down until pbias is about 0.6 V under vdda.
xmkpp kickp0 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide detector, wins once pbias is 0.6 V down
xmkpn kickp0 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak load of the detector
xmkip kickp kickp0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmkin kickp kickp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
xmkp pbias kickp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down

* decoupling, PMOS gates to vdda
xcpb pbias vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcpc pcas vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends bias
