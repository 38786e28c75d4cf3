* First integrator: input and DAC on shared units, resonator from x2
.subckt integrator1 vinp vinn x2p x2n
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3
+ ph1 ph1b ph2 ph2b ph1d ph2d ph2db vrefp vrefn vcm vcmi x1p x1n
+ nbias ncas pbias pcas vdda vss

* OTA and common-mode loop
* Each side's output is the OTA output that feeds back to its own summing node, so the stage is non-inverting.
xota sump sumn x1n x1p cmfb nbias ncas pbias pcas vdda vss ota1
xcmfb x1p x1n cmfb vcm pbias pcas ph1 ph1b ph2 ph2b vdda vss cmfb

* integration capacitors, four units a side, so the input gain is exactly 1
xcip0 sump x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcip1 sump x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcip2 sump x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcip3 sump x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcin0 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcin1 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcin2 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcin3 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* shared top plates of each side's units
* The summing nodes sit near 0.3 V in clocked operation, where a 2 um switch in series with the
* units added about 0.3 ns to the settling time constant at ss_hot, so those switches are 4 um.
xstopp topp ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 pF to vcmi within 0.3 ns
xssump topp ph2 sump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstopn topn ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 pF to vcmi within 0.3 ns
xssumn topn ph2 sumn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit capacitors, 0.25 pF for kT/C below -76 dBc
* Each unit is its own instance so that every one draws its own mismatch.
xcup0 topp botp0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup1 topp botp1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup2 topp botp2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup3 topp botp3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun0 topn botn0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun1 topn botn1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun2 topn botn2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun3 topn botn3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* input sampling, bottom plates
xsinp0 vinp botp0 ph1d vdda vss switch_boot wmain=1
xsinp1 vinp botp1 ph1d vdda vss switch_boot wmain=1
xsinp2 vinp botp2 ph1d vdda vss switch_boot wmain=1
xsinp3 vinp botp3 ph1d vdda vss switch_boot wmain=1
xsinn0 vinn botn0 ph1d vdda vss switch_boot wmain=1
xsinn1 vinn botn1 ph1d vdda vss switch_boot wmain=1
xsinn2 vinn botn2 ph1d vdda vss switch_boot wmain=1
xsinn3 vinn botn3 ph1d vdda vss switch_boot wmain=1

* DAC, positive side
* lvt PMOS at vrefp: a regular one needs 2.8 ns per 0.25 pF at ss_cold
xsrpp0 botp0 dacpb0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpp1 botp1 dacpb1 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpp2 botp2 dacpb2 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpp3 botp3 dacpb3 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnp0 botp0 dacn0 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnp1 botp1 dacn1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnp2 botp2 dacn2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnp3 botp3 dacn3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC, negative side
xsrpn0 botn0 dacnb0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpn1 botn1 dacnb1 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpn2 botn2 dacnb2 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpn3 botn3 dacnb3 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnn0 botn0 dacp0 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnn1 botn1 dacp1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnn2 botn2 dacp2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnn3 botn3 dacp3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* resonator, g = 0.013 of the four units
* 2.42 x 2.41 um: 2 fF/um2 times (w + 0.15)(l + 0.15) is 13.16 fF, and the drawn capacitor adds
* 0.97 fF (P) and 0.96 fF (N) between its plates, its bottom-plate wire on the lowest track and
* shielded by vss from the top-plate riser; 14.13 fF against 0.013 of the 1087 fF that integrates
* (four units and 56 fF of wiring) gives g = 0.01299 and 0.01300 on the extraction
* x2 is crossed onto the units' top plates, so g x2 is subtracted
xcrp topp botrp sky130_fd_pr__cap_mim_m3_1 w=2.42 l=2.41
xcrn topn botrn sky130_fd_pr__cap_mim_m3_1 w=2.42 l=2.41
xsrsp x2n botrp ph1d vdda vss switch_boot wmain=0.42
xsrsn x2p botrn ph1d vdda vss switch_boot wmain=0.42
* vcm switches are lvt transmission gates, because a single device is too slow at ss_cold
xsrcpn botrp ph2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsrcpp botrp ph2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsrcnn botrn ph2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsrcnp botrn ph2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends integrator1
