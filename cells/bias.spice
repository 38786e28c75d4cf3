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
xrp vdda psrc vss sky130_fd_pr__res_high_po_0p35 l=24
xmpcd psrc pcas pcas vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpcsc pcas ncas pcs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcs pcs nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS reference, cascoded like the OTA sources
* Its sink has no cascode because pbias sits near 0.26 V at ss_cold.
xmp pdrn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc pbias pcas pdrn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmps pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* decoupling, PMOS gates to vdda
xcpb pbias vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcpc pcas vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire estimate
cw_nbias nbias vss 20f
cw_ncas ncas vss 20f
cw_pbias pbias vss 20f
cw_pcas pcas vss 20f
.ends bias
