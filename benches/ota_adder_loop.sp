Adder OTA alone: differential loop gain in the amplify phase, ideal capacitors and common-mode loop
.param vinj=1 iinj=0

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
ib vdda ibias 10u
rib vdda ibias 1meg
vvcm vcm 0 0.8
vvcmi vcmi 0 0.3

xbias ibias nbias ncas pbias pcas vdda vss bias
xota gp gn vp vn cmfb nbias ncas pbias pcas vdda vss ota_adder

* ideal common-mode loop
bcm cmfb 0 v=v(nbias)+(v(vp)+v(vn))/2-v(vcm)

* differential break at the OTA gates (double injection)
vinjp gp sump dc 0 ac {vinj}
vinjn gn sumn dc 0 ac {-vinj}
iinjp 0 gp dc 0 ac {iinj}
iinjn 0 gn dc 0 ac {-iinj}

* feedback, 0.4 pF, outp back to inn
cfp sump vn 0.4p
cfn sumn vp 0.4p

* the x1, x2 and input branches on the summing nodes in phase 1, 0.2, 0.083 and 0.2 pF
* With ideal switches the lead that the branch switches' resistance gives is missing, so the
* margin reads about 6 deg under loop_adder's.
c1p sump vcm 0.2p
c1n sumn vcm 0.2p
c2p sump vcm 0.083p
c2n sumn vcm 0.083p
cup sump vcm 0.2p
cun sumn vcm 0.2p

* CMFB sense capacitors and the bank that spans the loop in phase 1
clp vp cmfb 0.25p
cln vn cmfb 0.25p

* quantizer: the four comparators' 0.4 pF coupling capacitors in series with their 80 fF pair sides
cqp vp qp 1.6p
cqn vn qn 1.6p
cqgp qp 0 0.32p
cqgn qn 0 0.32p

* 1 Gohm bleeds set the summing nodes' and the pair sides' operating points, with their corners
* below 1 kHz
rblp sump vcmi 1g
rbln sumn vcmi 1g
rbqp qp 0 1g
rbqn qn 0 1g

.control
set num_threads=1
save vp vn gp gn sump sumn vinjp#branch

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
if fc > 0 & ac1.again > 0
  let pm = 180+phc
  let gdb = 20*log10(ac1.again)
  echo "dc_gain_db = $&gdb"
  echo "phase_margin_deg = $&pm"
  echo "crossover $&fc Hz"
else
  echo "differential loop gain never crosses unity"
end
.endc
.end
