OTA operating points: least saturation margin of every OTA at rest and at full swing
.param swing=0.7

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
ib vdda ibias 10u
rib vdda ibias 1meg
vvcm vcm_s 0 0.8
rvcm vcm_s vcm 10
vvcmi vcmi_s 0 0.3
rvcmi vcmi_s vcmi 10

xbias ibias nbias ncas pbias pcas vdda vss bias

* Each OTA sits in ideal DC loops: its inputs hold the differential output at the target with the
* inputs at vcmi, and its cmfb gate holds the output common mode at vcm.
.subckt rest_loop outp outn inp inn cmfb vcm vcmi nbias target=0
binp inp 0 v = v(vcmi) - 5*(v(outp) - v(outn) - target)
binn inn 0 v = v(vcmi) + 5*(v(outp) - v(outn) - target)
bcm cmfb 0 v = v(nbias) + 100*((v(outp) + v(outn))/2 - v(vcm))
.ends rest_loop

* outputs at vcm
xota1 in1p in1n o1p o1n cm1 nbias ncas pbias pcas vdda vss ota1
xloop1 o1p o1n in1p in1n cm1 vcm vcmi nbias rest_loop

xota2 in2p in2n o2p o2n cm2 nbias ncas pbias pcas vdda vss ota2
xloop2 o2p o2n in2p in2n cm2 vcm vcmi nbias rest_loop

xotaa inap inan oap oan cma nbias ncas pbias pcas vdda vss ota_adder
xloopa oap oan inap inan cma vcm vcmi nbias rest_loop

* OTA1 at the largest swing that the loop needs at 1.62 V
xotas insp insn osp osn cms nbias ncas pbias pcas vdda vss ota1
xloops osp osn insp insn cms vcm vcmi nbias rest_loop target={swing}

* Vdsat replicas
* Device names inside the cells are not kept once a cell is extracted, so each device's Vds and
* Vdsat are read from a top-level copy with the same size and the same four terminal voltages.
.subckt vdsat_nfet d g s b w=1 l=1 nf=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xrep dr gr sr br sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf} ad={0.145*w} as={0.145*w} pd={w} ps={w}
.ends vdsat_nfet

.subckt vdsat_pfet d g s b w=1 l=1 nf=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xrep dr gr sr br sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf} ad={0.145*w} as={0.145*w} pd={w} ps={w}
.ends vdsat_pfet

.subckt vdsat_pfet_lvt d g s b w=1 l=1 nf=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xrep dr gr sr br sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf={nf} ad={0.145*w} as={0.145*w} pd={w} ps={w}
.ends vdsat_pfet_lvt

* Sizes follow ota1. Its loads and PMOS cascodes sit on gates of its own.
.subckt ota1_margins inp inn outp outn cmfb tail0 tail foldp foldn topp topn
+ nbias ncas pbias pcas vdda vss load_gate cascode_gate
xt tail0 pbias vdda vdda vdsat_pfet w=480 l=2 nf=24
xtc tail pcas tail0 vdda vdsat_pfet_lvt w=768 l=1 nf=24
xip foldn inp tail tail vdsat_pfet_lvt w=150 l=0.5 nf=12
xin foldp inn tail tail vdsat_pfet_lvt w=150 l=0.5 nf=12
xsp foldp nbias vss vss vdsat_nfet w=272 l=2 nf=16
xsn foldn nbias vss vss vdsat_nfet w=272 l=2 nf=16
xcp foldp cmfb vss vss vdsat_nfet w=48 l=1 nf=4
xcn foldn cmfb vss vss vdsat_nfet w=48 l=1 nf=4
xncp outp ncas foldp vss vdsat_nfet w=40 l=0.5 nf=8
xncn outn ncas foldn vss vdsat_nfet w=40 l=0.5 nf=8
xpcp outp cascode_gate topp vdda vdsat_pfet_lvt w=160 l=0.5 nf=8
xpcn outn cascode_gate topn vdda vdsat_pfet_lvt w=160 l=0.5 nf=8
xpp topp load_gate vdda vdda vdsat_pfet w=200 l=1 nf=10
xpn topn load_gate vdda vdda vdsat_pfet w=200 l=1 nf=10
.ends ota1_margins

* Sizes follow ota2.
.subckt integrator_margins inp inn outp outn cmfb tail0 tail foldp foldn topp topn
+ nbias ncas pbias pcas vdda vss size=1
xt tail0 pbias vdda vdda vdsat_pfet w={320*size} l=2 nf=16
xtc tail pcas tail0 vdda vdsat_pfet_lvt w={512*size} l=1 nf=16
xip foldn inp tail tail vdsat_pfet_lvt w={100*size} l=0.5 nf=8
xin foldp inn tail tail vdsat_pfet_lvt w={100*size} l=0.5 nf=8
xsp foldp nbias vss vss vdsat_nfet w={208*size} l=2 nf=16
xsn foldn nbias vss vss vdsat_nfet w={208*size} l=2 nf=16
xcp foldp cmfb vss vss vdsat_nfet w={36*size} l=1 nf=4
xcn foldn cmfb vss vss vdsat_nfet w={36*size} l=1 nf=4
xncp outp ncas foldp vss vdsat_nfet w={40*size} l=0.5 nf=8
xncn outn ncas foldn vss vdsat_nfet w={40*size} l=0.5 nf=8
xpcp outp pcas topp vdda vdsat_pfet_lvt w={160*size} l=1 nf=8
xpcn outn pcas topn vdda vdsat_pfet_lvt w={160*size} l=1 nf=8
xpp topp pbias vdda vdda vdsat_pfet w={100*size} l=2 nf=8
xpn topn pbias vdda vdda vdsat_pfet w={100*size} l=2 nf=8
.ends integrator_margins

* Sizes follow ota_adder.
.subckt adder_margins inp inn outp outn cmfb tail0 tail foldp foldn topp topn
+ nbias ncas pbias pcas vdda vss
xt tail0 pbias vdda vdda vdsat_pfet w=200 l=2 nf=16
xtc tail pcas tail0 vdda vdsat_pfet_lvt w=320 l=1 nf=16
xip foldn inp tail tail vdsat_pfet_lvt w=62.5 l=0.5 nf=8
xin foldp inn tail tail vdsat_pfet_lvt w=62.5 l=0.5 nf=8
xsp foldp nbias vss vss vdsat_nfet w=130 l=2 nf=16
xsn foldn nbias vss vss vdsat_nfet w=130 l=2 nf=16
xcp foldp cmfb vss vss vdsat_nfet w=22.5 l=1 nf=4
xcn foldn cmfb vss vss vdsat_nfet w=22.5 l=1 nf=4
xncp outp ncas foldp vss vdsat_nfet w=25 l=0.5 nf=8
xncn outn ncas foldn vss vdsat_nfet w=25 l=0.5 nf=8
xpcp outp pcas topp vdda vdsat_pfet_lvt w=100 l=1 nf=8
xpcn outn pcas topn vdda vdsat_pfet_lvt w=100 l=1 nf=8
xpp topp pbias vdda vdda vdsat_pfet w=62.5 l=2 nf=8
xpn topn pbias vdda vdda vdsat_pfet w=62.5 l=2 nf=8
.ends adder_margins

* margin replicas of each OTA
xm1 in1p in1n o1p o1n cm1 xota1.tail0 xota1.tail xota1.foldp xota1.foldn xota1.topp xota1.topn
+ nbias ncas pbias pcas vdda vss xota1.load_gate xota1.cascode_gate ota1_margins
xm2 in2p in2n o2p o2n cm2 xota2.tail0 xota2.tail xota2.foldp xota2.foldn xota2.topp xota2.topn
+ nbias ncas pbias pcas vdda vss integrator_margins size=0.5
xma inap inan oap oan cma xotaa.tail0 xotaa.tail xotaa.foldp xotaa.foldn xotaa.topp xotaa.topn
+ nbias ncas pbias pcas vdda vss adder_margins
xms insp insn osp osn cms xotas.tail0 xotas.tail xotas.foldp xotas.foldn xotas.topp xotas.topn
+ nbias ncas pbias pcas vdda vss xotas.load_gate xotas.cascode_gate ota1_margins

.csparam swing={swing}

.control
set num_threads=1
op

* least Vds - Vdsat of each OTA, in the order of the figures below
set devices = ( xt.xrep.msky130_fd_pr__pfet_01v8 xtc.xrep.msky130_fd_pr__pfet_01v8_lvt
+ xip.xrep.msky130_fd_pr__pfet_01v8_lvt xin.xrep.msky130_fd_pr__pfet_01v8_lvt
+ xsp.xrep.msky130_fd_pr__nfet_01v8 xsn.xrep.msky130_fd_pr__nfet_01v8
+ xcp.xrep.msky130_fd_pr__nfet_01v8 xcn.xrep.msky130_fd_pr__nfet_01v8
+ xncp.xrep.msky130_fd_pr__nfet_01v8 xncn.xrep.msky130_fd_pr__nfet_01v8
+ xpcp.xrep.msky130_fd_pr__pfet_01v8_lvt xpcn.xrep.msky130_fd_pr__pfet_01v8_lvt
+ xpp.xrep.msky130_fd_pr__pfet_01v8 xpn.xrep.msky130_fd_pr__pfet_01v8 )
let least = vector(4)
let k = 0
foreach ota xm1. xm2. xma. xms.
  let worst = 10
  foreach dev $devices
    * [0] closes the variable, so the device parameter is not read as a list index
    let margin = abs(@m.$ota$dev[0][vds]) - abs(@m.$ota$dev[0][vdsat])
    echo "$ota$dev margin $&margin V"
    if margin < worst
      let worst = margin
    end
  end
  let least[k] = 1000*worst
  let k = k + 1
end

* The swing run must really sit at the target, or its margin means nothing.
let held = v(osp) - v(osn)
echo "swing held at $&held V"
if abs(held - swing) < 0.01
  let ota1 = least[0]
  let ota2 = least[1]
  let adder = least[2]
  let swung = least[3]
  echo "ota1_headroom_mv = $&ota1"
  echo "ota2_headroom_mv = $&ota2"
  echo "adder_headroom_mv = $&adder"
  echo "ota1_swing_headroom_mv = $&swung"
else
  echo "OTA1 did not reach the swing target"
end
.endc
.end
