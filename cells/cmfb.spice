* Switched-capacitor common-mode feedback, two capacitor banks swapped each phase
.subckt cmfb outp outn cmfb vcm pbias pcas ph1 ph1b ph2 ph2b vdda vss

* refresh reference, a copy of nbias on its own 10 uA
* The banks kick this node every phase while the loop starts, so it is kept apart from the shared nbias.
xmrp rdrn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrpc ncmref pcas rdrn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrn ncmref ncmref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcref ncmref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* sense capacitors, always across the outputs and cmfb
xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* banks of 150 fF against 100 fF of sense capacitance, so the loop starts within a few cycles
* Their switches are wide enough to leave no slow tail on the adder's settling.
* bank a: refreshed in ph1, across the loop in ph2
xcap tap bap sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcan tan ban sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xtg1 tap vcm ph1 ph1b vdda vss cmfb_tgate
xtg2 tan vcm ph1 ph1b vdda vss cmfb_tgate
xmr1 bap ph1 ncmref vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmr2 ban ph1 ncmref vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xtg3 tap outp ph2 ph2b vdda vss cmfb_tgate
xtg4 tan outn ph2 ph2b vdda vss cmfb_tgate
xmf1 bap ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmf2 ban ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* bank b: refreshed in ph2, across the loop in ph1
xcbp tbp bbp sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcbn tbn bbn sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xtg5 tbp vcm ph2 ph2b vdda vss cmfb_tgate
xtg6 tbn vcm ph2 ph2b vdda vss cmfb_tgate
xmr3 bbp ph2 ncmref vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmr4 bbn ph2 ncmref vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xtg7 tbp outp ph1 ph1b vdda vss cmfb_tgate
xtg8 tbn outn ph1 ph1b vdda vss cmfb_tgate
xmf3 bbp ph1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmf4 bbn ph1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

.ends cmfb

* Transmission gate on lvt devices. The outputs swing through 0.8 to 1.0 V, where a
* regular pair has no device on at ss, -40 C and 1.62 V.
.subckt cmfb_tgate a b on onb vdda vss
xmn a on b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp a onb b vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends cmfb_tgate
