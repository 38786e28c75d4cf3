* Second integrator: samples x1 in phase 1, integrates in phase 2
.subckt integrator2 x1p x1n ph1 ph1b ph2 ph2b ph1d ph2d ph2db vcm vcmi x2p x2n
+ nbias ncas pbias pcas vdda vss

* OTA and common-mode loop
xota sump sumn x2n x2p cmfb nbias ncas pbias pcas vdda vss ota2
xcmfb x2p x2n cmfb vcm pbias pcas ph1 ph1b ph2 ph2b vdda vss cmfb

* unit gain: 0.3 pF sampled and integrated, its noise is shaped by the first integrator
* Four 75 fF units a capacitor in a common-centroid array, so the gain stays 1 with the wiring
xcip0 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcip1 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcip2 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcip3 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcin0 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcin1 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcin2 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcin3 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcsp0 topp botp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcsp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcsp3 topp botp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcsn0 topn botn sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcsn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcsn3 topn botn sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97

* top plates
xstopp topp ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssump topp ph2 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstopn topn ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssumn topn ph2 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plates: x1 in phase 1, vcm in phase 2
xsinp x1p botp ph1d vdda vss switch_boot wmain=1
xsinn x1n botn ph1d vdda vss switch_boot wmain=1
* lvt transmission gates at vcm, 3 um keeps tau near 1.2 ns at ss_cold
xscpn botp ph2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xscpp botp ph2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xscnn botn ph2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xscnp botn ph2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends integrator2
