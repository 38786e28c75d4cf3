* loop capacitors as first sized on w times l
.subckt integrator1 vinp vinn x1p x1n
xcip sump x1p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcin sumn x1n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcup0 topp botp0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup1 topp botp1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup2 topp botp2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup3 topp botp3 sky130_fd_pr__cap_mim_m3_1
+ w=11.2 l=11.2
xcun0 topn botn0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun1 topn botn1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun2 topn botn2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun3 topn botn3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcrp topp botrp sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xcrn topn botrn sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
cw_sump sump vss 10f
.ends integrator1

.subckt integrator2 x1p x1n x2p x2n
xcip sump x2p sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcin sumn x2n sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
.ends integrator2

.subckt adder vp vn
xcfp sump vn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcfn sumn vp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xca1p sump b1p sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xca1n sumn b1n sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xca2p sump b2p sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xca2n sumn b2n sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xcup sump bup sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xcun sumn bun sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
.ends adder
