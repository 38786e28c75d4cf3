* Folded-cascode OTA with PMOS inputs, fully differential, for integrator 2 (size 0.5)
.subckt ota_integrator inp inn outp outn cmfb nbias ncas pbias pcas vdda vss size=1

* tail, 320 uA
xmt tail0 pbias vdda vdda sky130_fd_pr__pfet_01v8 w={320*size} l=2 nf=16 ad={46.4*size} as={52.2*size} pd={324.6*size} ps={365.2*size}
xmtc tail pcas tail0 vdda sky130_fd_pr__pfet_01v8_lvt w={512*size} l=1 nf=16 ad={74.24*size} as={83.52*size} pd={516.6*size} ps={581.2*size}

* input pair, lvt so that the tail keeps its headroom with the inputs at 0.3 V
xmip foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w={100*size} l=0.5 nf=8 ad={14.5*size} as={18.12*size} pd={102.3*size} ps={127.9*size}
xmin foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w={100*size} l=0.5 nf=8 ad={14.5*size} as={18.12*size} pd={102.3*size} ps={127.9*size}

* folding sinks, 260 uA a side, 20% of it steered by the common-mode loop
xmsp foldp nbias vss vss sky130_fd_pr__nfet_01v8 w={208*size} l=2 nf=16 ad={30.16*size} as={33.93*size} pd={212.6*size} ps={239.2*size}
xmsn foldn nbias vss vss sky130_fd_pr__nfet_01v8 w={208*size} l=2 nf=16 ad={30.16*size} as={33.93*size} pd={212.6*size} ps={239.2*size}
xmcp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w={36*size} l=1 nf=4 ad={5.22*size} as={7.83*size} pd={37.16*size} ps={55.74*size}
xmcn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w={36*size} l=1 nf=4 ad={5.22*size} as={7.83*size} pd={37.16*size} ps={55.74*size}

* cascodes
xmncp outp ncas foldp vss sky130_fd_pr__nfet_01v8 w={40*size} l=0.5 nf=8 ad={5.8*size} as={7.25*size} pd={42.32*size} ps={52.9*size}
xmncn outn ncas foldn vss sky130_fd_pr__nfet_01v8 w={40*size} l=0.5 nf=8 ad={5.8*size} as={7.25*size} pd={42.32*size} ps={52.9*size}
xmpcp outp pcas topp vdda sky130_fd_pr__pfet_01v8_lvt w={160*size} l=1 nf=8 ad={23.2*size} as={29*size} pd={162.3*size} ps={202.9*size}
xmpcn outn pcas topn vdda sky130_fd_pr__pfet_01v8_lvt w={160*size} l=1 nf=8 ad={23.2*size} as={29*size} pd={162.3*size} ps={202.9*size}

* PMOS loads, 100 uA a side
xmpp topp pbias vdda vdda sky130_fd_pr__pfet_01v8 w={100*size} l=2 nf=8 ad={14.5*size} as={18.12*size} pd={102.3*size} ps={127.9*size}
xmpn topn pbias vdda vdda sky130_fd_pr__pfet_01v8 w={100*size} l=2 nf=8 ad={14.5*size} as={18.12*size} pd={102.3*size} ps={127.9*size}

* wire estimate
cw_tail tail vss 10f
cw_foldp foldp vss 5f
cw_foldn foldn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends ota_integrator
