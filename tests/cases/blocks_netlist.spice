* two integrators with their sampling capacitors, as extracted and as drawn
.subckt integrator1 vinp vinn x2p x2n x1p x1n vss
X6 topp botp0 sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X7 topp botp1 sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X8 topp botp2 sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X9 topp botp3 sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X10 topn botn0 sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X11 topn botn1 sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X12 topn botn2 sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X13 topn botn3 sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
C1 topn botn3 2f
X14 topp botrp sky130_fd_pr__cap_mim_m3_1 l=2.36 w=2.36
X15 topn botrn sky130_fd_pr__cap_mim_m3_1 l=2.36 w=2.36
.ends
.subckt integrator2 x1p x1n x2p x2n vss
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
.ends
