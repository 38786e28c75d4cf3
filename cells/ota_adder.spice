* Adder OTA, the integrator OTA at 5/8 of its current
.subckt ota_adder inp inn outp outn cmfb nbias ncas pbias pcas vdda vss

* tail, 200 uA
* At half the integrator's current the adder took 19 ns of its 23 ns phase to settle to 0.5% at
* ss_hot, mostly a slow tail through the CMFB banks. 5/8 gives 17.6 ns and keeps the OTA near 0.66 mW.
xmt tail0 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=2 nf=16 ad=29 as=32.625 pd=204.64 ps=230.22
xmtc tail pcas tail0 vdda sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22

* input pair, lvt so that the tail keeps its headroom with the inputs at 0.3 V
* 62.4 um, so that each of the 8 fingers is 7.8 um on the 5 nm grid
xmip foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=62.4 l=0.5 nf=8 ad=9.048 as=11.31 pd=64.72 ps=80.9
xmin foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=62.4 l=0.5 nf=8 ad=9.048 as=11.31 pd=64.72 ps=80.9

* folding sinks, 162 uA a side, 20% of it steered by the common-mode loop
xmsp foldp nbias vss vss sky130_fd_pr__nfet_01v8 w=130 l=2 nf=16 ad=18.85 as=21.206 pd=134.64 ps=151.47
xmsn foldn nbias vss vss sky130_fd_pr__nfet_01v8 w=130 l=2 nf=16 ad=18.85 as=21.206 pd=134.64 ps=151.47
xmcp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1 nf=4 ad=3.262 as=4.894 pd=23.66 ps=35.49
xmcn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1 nf=4 ad=3.262 as=4.894 pd=23.66 ps=35.49

* cascodes
xmncp outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=8 ad=3.625 as=4.531 pd=27.32 ps=34.15
xmncn outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=8 ad=3.625 as=4.531 pd=27.32 ps=34.15
xmpcp outp pcas topp vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
xmpcn outn pcas topn vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9

* PMOS loads, 62 uA a side, 7.8 um fingers for the same reason
xmpp topp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=62.4 l=2 nf=8 ad=9.048 as=11.31 pd=64.72 ps=80.9
xmpn topn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=62.4 l=2 nf=8 ad=9.048 as=11.31 pd=64.72 ps=80.9

.ends ota_adder
