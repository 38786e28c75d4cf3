* Bootstrapped NMOS switch, on while clock is high
.subckt switch_boot in out clock vdda vss wmain=1

* clock inverter
xmcp clockb clock vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn clockb clock vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* main switch
* wmain scales it with the sampled capacitor (1 um per 0.25 pF keeps tau near 0.1 ns)
xmain in boot out vss sky130_fd_pr__nfet_01v8 w={wmain} l=0.15 ad={0.29*wmain} as={0.29*wmain} pd={2*wmain+0.58} ps={2*wmain+0.58}

* boot capacitor, 0.3 pF
* The drawn cell has about 14 fF of wiring on boot and top, and with the devices the extracted gate
* rises 0.9 of vdda above the input (1.45 V at ss_cold with 1.2 V in). The earlier 83 fF gave only
* 0.65 of vdda there, which let a mismatch sample's input switch stay nearly off.
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* off phase: charge the capacitor to vdda, hold the gate low
xmbot bottom clockb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtop top boot vdda top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff mid clockb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode keeps the pull-down under vdda while the gate sits at vin + vdda
xmoffc boot vdda mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* on phase: capacitor between the input and the gate
* half the main switch, but never under the 0.42 um minimum width
xmin bottom boot in vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.5*wmain)} l=0.15 ad={0.29*max(0.42,0.5*wmain)} as={0.29*max(0.42,0.5*wmain)} pd={2*max(0.42,0.5*wmain)+0.58} ps={2*max(0.42,0.5*wmain)+0.58}
xmgate boot ctl top top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ctl follows the capacitor's bottom plate, so the gate PMOS sees no more than vdda
xmctl ctl clock bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The keeper is long because xmctl must overpower it at every turn-on while the bottom plate
* rises, and with the drawn wiring a short one held the switch off at ss_hot.
xmctlh ctl boot top top sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends switch_boot
