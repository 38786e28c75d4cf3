Adder OTA: differential and common-mode loop gain in its amplify phase
.param dminj=1 cminj=0 vinj=1 iinj=0

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
ib vdda ibias 10u
rib vdda ibias 1meg
vvcm vcm_s 0 0.8
rvcm vcm_s vcm 10
vvcmi vcmi_s 0 0.3
rvcmi vcmi_s vcmi 10
vvrp vrefp_s 0 1.2
rvrp vrefp_s vrefp 10
vvrn vrefn_s 0 0.4
rvrn vrefn_s vrefn 10

* integrator outputs at rest, through their closed-loop output impedance
vx1 x1_s 0 0.8
rx1p x1_s x1p 1k
rx1n x1_s x1n 1k
vx2 x2_s 0 0.8
rx2p x2_s x2p 1k
rx2n x2_s x2n 1k

* phases held at DC in phase 1, comparators not latching
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vlatch latch 0 0

xbias ibias nbias ncas pbias pcas vdda vss bias
xota gp gn vp vn cmfo nbias ncas pbias pcas vdda vss ota_adder
xcmfb vp vn cmfb vcm pbias pcas ph1 ph1b ph2 ph2b vdda vss cmfb

* differential break at the OTA gates (double injection)
vinjp gp sump dc 0 ac {vinj*dminj}
vinjn gn sumn dc 0 ac {-vinj*dminj}
iinjp 0 gp dc 0 ac {iinj*dminj}
iinjn 0 gn dc 0 ac {-iinj*dminj}

* common-mode break at the cmfb gate
vinjc cmfo cmfb dc 0 ac {vinj*cminj}
iinjc 0 cmfo dc 0 ac {iinj*cminj}

* feedback, 0.4 pF, and the phase 2 reset devices, off
xcfp sump vn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcfn sumn vp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xsrstp sump ph2 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrstn sumn ph2 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsshp vp vn ph2 vdda vss switch_boot wmain=8
xsshn vn vp ph2 vdda vss switch_boot wmain=8

* x1 branch, 0.2 pF through its switches
xca1p sump b1p sky130_fd_pr__cap_mim_m3_1 w=9.96 l=9.96
xca1n sumn b1n sky130_fd_pr__cap_mim_m3_1 w=9.96 l=9.96
xs1p x1p b1p ph1 vdda vss switch_boot wmain=1
xs1n x1n b1n ph1 vdda vss switch_boot wmain=1
xr1pn b1p ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr1pp b1p ph2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr1nn b1n ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr1np b1n ph2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* x2 branch, 83 fF
xca2p sump b2p sky130_fd_pr__cap_mim_m3_1 w=6.35 l=6.35
xca2n sumn b2n sky130_fd_pr__cap_mim_m3_1 w=6.35 l=6.35
xs2p x2p b2p ph1 vdda vss switch_boot wmain=0.5
xs2n x2n b2n ph1 vdda vss switch_boot wmain=0.5
xr2pn b2p ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xr2pp b2p ph2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58
xr2nn b2n ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xr2np b2n ph2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58

* input branch, 0.2 pF released to vcm
xcup sump bup sky130_fd_pr__cap_mim_m3_1 w=9.93 l=9.93
xcun sumn bun sky130_fd_pr__cap_mim_m3_1 w=9.93 l=9.93
xsup vcm bup ph2 vdda vss switch_boot wmain=1
xsun vcm bun ph2 vdda vss switch_boot wmain=1
xrupn bup ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrupp bup ph1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrunn bun ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrunp bun ph1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimate, as in the adder
cw_sump sump vss 8f
cw_sumn sumn vss 8f
cw_vp vp vss 15f
cw_vn vn vss 15f

* quantizer on the outputs
xquant vp vn vrefp vrefn ph2 ph2b latch q1 q2 q3 q4 nbias pbias vdda vddd vss quantizer
.include $ROOT/cells/quantizer.spice

* A bootstrapped switch holds its boosted gate only as charge, which an operating point can't
* carry, so each boot capacitor conducting in phase 1 is held at its charged voltage (vdda less
* the share lost to about 10 fF of gate and wiring).
vboot1p xs1p.top xs1p.bottom {0.89*vdd}
vboot1n xs1n.top xs1n.bottom {0.89*vdd}
vboot2p xs2p.top xs2p.bottom {0.89*vdd}
vboot2n xs2n.top xs2n.bottom {0.89*vdd}

* Operating point only: 1 Gohm bleeds stand in for the phase 2 resets of the summing nodes and of
* the comparator gates, and for the settled charge of the switched-capacitor CMFB. Their corners lie
* below 1 kHz, far under the crossovers.
rblp sump vcmi 1g
rbln sumn vcmi 1g
rbg1p xquant.xcomp1.gp xquant.t4 1g
rbg1n xquant.xcomp1.gn xquant.t1 1g
rbg2p xquant.xcomp2.gp xquant.t3 1g
rbg2n xquant.xcomp2.gn xquant.t2 1g
rbg3p xquant.xcomp3.gp xquant.t2 1g
rbg3n xquant.xcomp3.gn xquant.t3 1g
rbg4p xquant.xcomp4.gp xquant.t1 1g
rbg4n xquant.xcomp4.gn xquant.t4 1g
bcm cmset 0 v=v(nbias)+(v(vp)+v(vn))/2-v(vcm)
rblc cmset cmfb 1g

.control
set num_threads=1
save vp vn gp gn sump sumn cmfb cmfo xs1p.boot x1p vinjp#branch vinjc#branch

* boosted gate of the x1 switch over its input, to catch a renamed boot node
op
let boost = v(xs1p.boot) - v(x1p)

* differential loop
ac dec 40 1k 10g
let vx1 = v(gp)
let ix1 = i(vinjp)
let gain = abs((v(vp)-v(vn))/(v(gp)-v(gn)))
let again = -1
meas ac again find gain at=1k
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 10g
let t = -1/(1-1/(2*(ac1.ix1*v(gp)-ac1.vx1*i(vinjp))+ac1.vx1+i(vinjp)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = -999
meas ac fc when tmag=1 fall=1
meas ac phc find tph when tmag=1 fall=1
if fc > 0 & ac1.again > 0 & op1.boost > 0.5
  let pm = 180+phc
  let gdb = 20*log10(ac1.again)
  echo "dc_gain_db = $&gdb"
  echo "phase_margin_deg = $&pm"
  echo "amplify phase crossover $&fc Hz"
else
  echo "differential loop gain never crosses unity, or the input switches are off"
end

* common-mode loop
alterparam dminj=0
alterparam cminj=1
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 1k 10g
let vx1 = v(cmfo)
let ix1 = i(vinjc)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 10g
let t = -1/(1-1/(2*(ac3.ix1*v(cmfo)-ac3.vx1*i(vinjc))+ac3.vx1+i(vinjc)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = -999
meas ac fc when tmag=1 fall=1
meas ac phc find tph when tmag=1 fall=1
if fc > 0 & ac1.again > 0
  let pmc = 180+phc
  echo "cm_phase_margin_deg = $&pmc"
  echo "common-mode crossover $&fc Hz"
else
  echo "common-mode loop gain never crosses unity"
end
.endc
.end
