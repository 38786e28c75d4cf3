* extracted folding sink: two fingers, a shorted dummy and a wiring capacitor
.subckt sink fold bias vss
X0 fold bias vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.8 as=1.8 ps=13.6 w=6.5 l=2
X1 vss bias fold vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.8 as=0.9 ps=6.8 w=6.5 l=2
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.8 as=44.9 ps=325.1 w=6.5 l=2
X3 fold bias vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.8 as=0.5 ps=4.8 w=3.25
+ l=2
C0 fold vss 1.2f
.ends
