* First integrator's OTA: PMOS-input folded cascode, fully differential
.subckt ota1 inp inn outp outn cmfb nbias ncas pbias pcas vdda vss

* tail, 320 uA
xmt tail0 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=320 l=2 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2
xmtc tail pcas tail0 vdda sky130_fd_pr__pfet_01v8_lvt w=512 l=1 nf=16 ad=74.24 as=83.52 pd=516.6 ps=581.2

* input pair, lvt so that the tail keeps its headroom with the inputs at 0.3 V
xmip foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=8 ad=14.5 as=18.12 pd=102.3 ps=127.9
xmin foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=8 ad=14.5 as=18.12 pd=102.3 ps=127.9

* folding sinks, 260 uA a side, 20% of it steered by the common-mode loop
xmsp foldp nbias vss vss sky130_fd_pr__nfet_01v8 w=208 l=2 nf=16 ad=30.16 as=33.93 pd=212.6 ps=239.2
xmsn foldn nbias vss vss sky130_fd_pr__nfet_01v8 w=208 l=2 nf=16 ad=30.16 as=33.93 pd=212.6 ps=239.2
xmcp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xmcn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* cascodes
xmncp outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmncn outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmpcp outp pcas topp vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
xmpcn outn pcas topn vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9

* PMOS loads, 100 uA a side
xmpp topp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=2 nf=8 ad=14.5 as=18.12 pd=102.3 ps=127.9
xmpn topn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=2 nf=8 ad=14.5 as=18.12 pd=102.3 ps=127.9

* wire estimate
cw_tail tail vss 10f
cw_foldp foldp vss 5f
cw_foldn foldn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends ota1
