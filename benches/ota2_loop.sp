OTA2 alone: differential loop gain in the integration phase, ideal capacitors and common-mode loop
.param vinj=1 iinj=0

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
ib vdda ibias 10u
rib vdda ibias 1meg
vvcm vcm 0 0.8
vvcmi vcmi 0 0.3

xbias ibias nbias ncas pbias pcas vdda vss bias
xota gp gn x2p x2n cmfb nbias ncas pbias pcas vdda vss ota2

* ideal common-mode loop
bcm cmfb 0 v=v(nbias)+(v(x2p)+v(x2n))/2-v(vcm)

* differential break at the OTA gates (double injection)
vinjp gp sump dc 0 ac {vinj}
vinjn gn sumn dc 0 ac {-vinj}
iinjp 0 gp dc 0 ac {iinj}
iinjn 0 gn dc 0 ac {-iinj}

* integration capacitors, outp back to inn
cip sump x2n 0.3p
cin sumn x2p 0.3p

* sampling capacitors on the summing nodes in phase 2, bottom plates on vcm
* With ideal switches the lead that the sampling switch's resistance gives is missing, so the
* margin reads about 15 deg under loop2's.
csp sump vcm 0.3p
csn sumn vcm 0.3p

* CMFB sense capacitors and the bank that spans the loop in phase 2
clp x2p cmfb 0.25p
cln x2n cmfb 0.25p

* 1 Gohm bleeds set the summing nodes' operating point, with their corner below 1 kHz
rblp sump vcmi 1g
rbln sumn vcmi 1g

.control
set num_threads=1
save x2p x2n gp gn sump sumn vinjp#branch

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
  echo "crossover $&fc Hz"
else
  echo "differential loop gain never crosses unity"
end
.endc
.end
