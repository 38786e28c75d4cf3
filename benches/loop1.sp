First integrator OTA: differential and common-mode loop gain in its own loop
.param hold=0 dminj=1 cminj=0 vinj=1 iinj=0
.param on2={vdd*(1-hold)} on1={vdd*hold}

* supplies and references
vdda vdda 0 {vdd}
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

* phases held at DC, integration state unless hold=1
vph1 ph1 0 {on1}
vph1b ph1b 0 {on2}
vph2 ph2 0 {on2}
vph2b ph2b 0 {on1}

xbias ibias nbias ncas pbias pcas vdda vss bias
xota gp gn x1p x1n cmfo nbias ncas pbias pcas vdda vss ota1
xcmfb x1p x1n cmfb vcm pbias pcas ph1 ph1b ph2 ph2b vdda vss cmfb

* differential break at the OTA gates (double injection)
vinjp gp sump dc 0 ac {vinj*dminj}
vinjn gn sumn dc 0 ac {-vinj*dminj}
iinjp 0 gp dc 0 ac {iinj*dminj}
iinjn 0 gn dc 0 ac {-iinj*dminj}

* common-mode break at the cmfb gate
vinjc cmfo cmfb dc 0 ac {vinj*cminj}
iinjc 0 cmfo dc 0 ac {iinj*cminj}

* integration capacitors, four units a side, outp back to inn
xcip0 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcip1 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcip2 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcip3 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcin0 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcin1 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcin2 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcin3 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* four 0.25 pF units a side on the summing node in ph2, bottom plates on the DAC references
xstopp topp ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssump topp ph2 sump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstopn topn ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssumn topn ph2 sumn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcup0 topp botp0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup1 topp botp1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup2 topp botp2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup3 topp botp3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun0 topn botn0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun1 topn botn1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun2 topn botn2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun3 topn botn3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xdp0 botp0 ph1 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1 botp1 ph1 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 botp2 ph2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp3 botp3 ph2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn0 botn0 ph1 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1 botn1 ph1 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2 botn2 ph2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn3 botn3 ph2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* resonator, 13.2 fF on the top plates (about 14.1 fF with the drawn wiring), its bottom plate on vcm in ph2
xcrp topp botrp sky130_fd_pr__cap_mim_m3_1 w=2.42 l=2.41
xcrn topn botrn sky130_fd_pr__cap_mim_m3_1 w=2.42 l=2.41
xrcp botrp ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrcn botrn ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* next stages on x1: integrator 2 samples 0.3 pF and the adder 0.2 pF, both in ph1
xs2p x1p c2p ph1 vdda vss switch_boot wmain=1
xs2n x1n c2n ph1 vdda vss switch_boot wmain=1
xc2p c2p vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xc2n c2n vcm sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xsap x1p cap ph1 vdda vss switch_boot wmain=1
xsan x1n can ph1 vdda vss switch_boot wmain=1
xcap cap vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcan can vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Operating point only: 1 Gohm bleeds stand in for the reset of the summing nodes and for the
* settled charge of the switched-capacitor CMFB. Their corners lie below 1 kHz, far under the crossovers.
rblp sump vcmi 1g
rbln sumn vcmi 1g
bcm cmset 0 v=v(nbias)+(v(x1p)+v(x1n))/2-v(vcm)
rblc cmset cmfb 1g

.control
set num_threads=1
save x1p x1n gp gn sump sumn cmfb cmfo vinjp#branch vinjc#branch

* differential loop, integration phase
ac dec 40 1k 10g
let vx1 = v(gp)
let ix1 = i(vinjp)
let gain = abs((v(x1p)-v(x1n))/(v(gp)-v(gn)))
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
if fc > 0 & ac1.again > 0
  let pm = 180+phc
  let gdb = 20*log10(ac1.again)
  echo "dc_gain_db = $&gdb"
  echo "phase_margin_deg = $&pm"
  echo "integration phase crossover $&fc Hz"
else
  echo "differential loop gain never crosses unity"
end

* common-mode loop, integration phase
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

* differential loop, hold phase: reported, not judged
alterparam hold=1
alterparam dminj=1
alterparam cminj=0
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 1k 10g
let vx1 = v(gp)
let ix1 = i(vinjp)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 10g
let t = -1/(1-1/(2*(ac5.ix1*v(gp)-ac5.vx1*i(vinjp))+ac5.vx1+i(vinjp)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = -999
meas ac fc when tmag=1 fall=1
meas ac phc find tph when tmag=1 fall=1
if fc > 0 & ac1.again > 0
  let pmh = 180+phc
  echo "hold phase: margin $&pmh deg at $&fc Hz"
end
.endc
.end
