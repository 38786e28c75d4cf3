* Feed-forward adder: (a1 x1 + a2 x2 + u) / e in phase 1, reset in phase 2
.subckt adder x1p x1n x2p x2n vinp vinn ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db
+ vcm vcmi vp vn nbias ncas pbias pcas vdda vss

* OTA and common-mode loop
xota sump sumn vp vn cmfb nbias ncas pbias pcas vdda vss ota_adder
xcmfb vp vn cmfb vcm pbias pcas ph1 ph1b ph2 ph2b vdda vss cmfb

* feedback, 406 fF
* Each branch is two capacitors of its own size rather than a count of units, because 0.503 of Cf
* needs over a hundred units. The eight pairs fill a 4 x 4 common-centroid array with a ring of
* dummies. The kit gives 2 fF/um2 times (w + 0.15)(l + 0.15), and the drawn array adds 27.4 fF
* between the plates of Cf, 12.5 fF on the x1 branch, 5.4 fF on the x2 branch and 14.0 fF on the
* input branch. Sized on those sums, the extraction gives 0.5031, 0.2081 and 0.4997 of Cf.
xcfp0 sump vn sky130_fd_pr__cap_mim_m3_1 w=9.93 l=9.93
xcfp1 sump vn sky130_fd_pr__cap_mim_m3_1 w=9.93 l=9.93
xcfn0 sumn vp sky130_fd_pr__cap_mim_m3_1 w=9.93 l=9.93
xcfn1 sumn vp sky130_fd_pr__cap_mim_m3_1 w=9.93 l=9.93

* reset in phase 2
* summing nodes to vcmi and the outputs shorted, so Cf holds no differential charge
xsrstp sump ph2 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrstn sumn ph2 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Bootstrapped, because the outputs rest near 0.8 V, where a 2 um lvt pair decayed with 16 ns at ss_cold.
* One switch from each side keeps the boot capacitors' kick common-mode. At 8 um each, what the
* open-loop OTA's offset current and its slow recovery leave across the short stays at 0.31 mV or
* less in the 40 mismatch samples at ss_cold; at 4 um single samples kept 1.7 and 2 mV.
xsshp vp vn ph2 vdda vss switch_boot wmain=8
xsshn vn vp ph2 vdda vss switch_boot wmain=8

* x1 branch, a1 / e = 0.503 of Cf
* Top plates stay on the summing node, so only the bottom plates switch.
xca1p0 sump b1p sky130_fd_pr__cap_mim_m3_1 w=7.02 l=7.02
xca1p1 sump b1p sky130_fd_pr__cap_mim_m3_1 w=7.02 l=7.02
xca1n0 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=7.02 l=7.02
xca1n1 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=7.02 l=7.02
xs1p x1p b1p ph1d vdda vss switch_boot wmain=1
xs1n x1n b1n ph1d vdda vss switch_boot wmain=1
xr1pn b1p ph2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr1pp b1p ph2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr1nn b1n ph2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr1np b1n ph2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* x2 branch, a2 / e = 0.208 of Cf
* One capacitor of each size, because a 0.01 um step is 0.4% of this branch.
xca2p0 sump b2p sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
xca2p1 sump b2p sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
xca2n0 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46
xca2n1 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
xs2p x2p b2p ph1d vdda vss switch_boot wmain=0.5
xs2n x2n b2n ph1d vdda vss switch_boot wmain=0.5
xr2pn b2p ph2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xr2pp b2p ph2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58
xr2nn b2n ph2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xr2np b2n ph2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58

* input branch, 1 / e = 0.5 of Cf
* The input is sampled in phase 2 and released to vcm in phase 1, which inverts it, so the sides are crossed.
xcup0 sump bup sky130_fd_pr__cap_mim_m3_1 w=6.97 l=6.97
xcup1 sump bup sky130_fd_pr__cap_mim_m3_1 w=6.97 l=6.97
xcun0 sumn bun sky130_fd_pr__cap_mim_m3_1 w=6.97 l=6.97
xcun1 sumn bun sky130_fd_pr__cap_mim_m3_1 w=6.97 l=6.97
xsup vinn bup ph2d vdda vss switch_boot wmain=1
xsun vinp bun ph2d vdda vss switch_boot wmain=1
xrupn bup ph1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrupp bup ph1db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrunn bun ph1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrunp bun ph1db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends adder
