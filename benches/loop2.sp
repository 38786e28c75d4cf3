Second integrator OTA: differential and common-mode loop gain in its own loop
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
vx1 x1_s 0 0.8
rx1 x1_s x1 1k

* phases held at DC, integration state unless hold=1
vph1 ph1 0 {on1}
vph1b ph1b 0 {on2}
vph2 ph2 0 {on2}
vph2b ph2b 0 {on1}

xbias ibias nbias ncas pbias pcas vdda vss bias
xota gp gn x2p x2n cmfo nbias ncas pbias pcas vdda vss ota2
xcmfb x2p x2n cmfb vcm pbias pcas ph1 ph1b ph2 ph2b vdda vss cmfb

* differential break at the OTA gates (double injection)
vinjp gp sump dc 0 ac {vinj*dminj}
vinjn gn sumn dc 0 ac {-vinj*dminj}
iinjp 0 gp dc 0 ac {iinj*dminj}
iinjn 0 gn dc 0 ac {-iinj*dminj}

* common-mode break at the cmfb gate
vinjc cmfo cmfb dc 0 ac {vinj*cminj}
iinjc 0 cmfo dc 0 ac {iinj*cminj}

* integration capacitors, 0.3 pF, outp back to inn
xcip sump x2n sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcin sumn x2p sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* 0.3 pF sampling capacitors on the summing node in ph2, bottom plates on vcm
xstopp topp ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssump topp ph2 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstopn topn ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssumn topn ph2 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xscpn botp ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xscpp botp ph1 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xscnn botn ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xscnp botn ph1 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinp x1 botp ph1 vdda vss switch_boot wmain=1
xsinn x1 botn ph1 vdda vss switch_boot wmain=1

* next stages on x2, both in ph1: the adder's 83 fF and the resonator's 13 fF
* Their switches are drawn at wmain=1 because switch_boot fails below wmain=0.84.
xsap x2p cap ph1 vdda vss switch_boot wmain=1
xsan x2n can ph1 vdda vss switch_boot wmain=1
xcap cap vcm sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xcan can vcm sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xsrp x2p crp ph1 vdda vss switch_boot wmain=1
xsrn x2n crn ph1 vdda vss switch_boot wmain=1
xcrp crp vcmi sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xcrn crn vcmi sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55

* Operating point only: 1 Gohm bleeds stand in for the reset of the summing nodes and for the
* settled charge of the switched-capacitor CMFB. Their corners lie below 1 kHz, far under the crossovers.
rblp sump vcmi 1g
rbln sumn vcmi 1g
bcm cmset 0 v=v(nbias)+(v(x2p)+v(x2n))/2-v(vcm)
rblc cmset cmfb 1g

.control
set num_threads=1
save x2p x2n gp gn sump sumn cmfb cmfo vinjp#branch vinjc#branch

* differential loop, integration phase
ac dec 40 1k 10g
let vx1 = v(gp)
let ix1 = i(vinjp)
let gain = abs((v(x2p)-v(x2n))/(v(gp)-v(gn)))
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
