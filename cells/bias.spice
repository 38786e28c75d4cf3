* Bias generator: cascode mirror references for every OTA and preamplifier
.subckt bias ibias nbias ncas pbias pcas vdda vss

* NMOS reference, self-biased cascode on the bench current
* rn sets the reference's drain at about 0.25 V, which every NMOS sink copies through ncas
xrn ibias nbias vss sky130_fd_pr__res_high_po_0p35 l=24
xmnc nbias ibias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ncas filter
xrf ibias ncas vss sky130_fd_pr__res_high_po_0p35 l=40
xcnc ncas vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* PMOS cascode gate, replica of a source at 0.25 V drop
* 120 uA, twelve times the reference, so pcas slews its 15 pF of cascode gates within a few cycles
xrp vdda psrc vss sky130_fd_pr__res_high_po_1p41 l=8
xmpcd psrc pcas pcas vdda sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=12 ad=27.8 as=30.2 pd=196.6 ps=213.6
xmpcsc pcas ncas pcs vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=50.3 ps=66.9
xmpcs pcs nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=18.85 pd=122.9 ps=133.2

* PMOS reference, cascoded like the OTA sources, at 120 uA for the same reason
* Its sink has no cascode because pbias sits near 0.26 V at ss_cold.
xmp pdrn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 ad=17.4 as=18.85 pd=122.9 ps=133.2
xmpc pbias pcas pdrn vdda sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=12 ad=27.8 as=30.2 pd=196.6 ps=213.6
xmps pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=18.85 pd=122.9 ps=133.2

* start-up kick on nbias
* The bench's 10 uA alone needs about 20 cycles to charge the 15 pF of sink gates, so a follower
* helps until nbias passes about 0.4 V, where the weak detector flips and turns it off.
xmkdp kickn nbias vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkdn kickn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkn vdda kickn nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up kick on pbias
* The same for the PMOS gates: pulled down until pbias is about 0.6 V under vdda.
xmkpp kickp0 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkpn kickp0 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkip kickp kickp0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkin kickp kickp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkp pbias kickp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling, PMOS gates to vdda
xcpb pbias vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcpc pcas vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire estimate
cw_nbias nbias vss 20f
cw_ncas ncas vss 20f
cw_pbias pbias vss 20f
cw_pcas pcas vss 20f
.ends bias
