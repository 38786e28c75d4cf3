* OTA noise in the integration phase, for the model
.include netlist.spice

* ngspice has no periodic noise analysis and its devices are silent in a transient, so each OTA's
* output noise is integrated from 10 kHz up with its integrator held in the integration phase,
* and the model takes it as the variance frozen when the phase ends. Flicker noise below the band
* edge counts as white. The result is an estimate.

vvdda vdda 0 {vdd}
vvcmi vcmi_source 0 0.3
rvcmi vcmi_source vcmi 10
vvrefp vrefp_source 0 1.2
rvrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 0.4
rvrefn vrefn_source vrefn 10

* integration phase held at DC
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* first integrator
vvcm1 vcm1_source 0 dc 0.8 ac 1
rvcm1 vcm1_source vcm1 10
ib1 vdda ibias1 10u
rib1 vdda ibias1 1meg
xbias1 ibias1 nbias1 ncas1 pbias1 pcas1 vdda 0 bias
xota1 sum1p sum1n x1n x1p cm1 nbias1 ncas1 pbias1 pcas1 vdda 0 ota1
xcmfb1 x1p x1n cm1 vcm1 pbias1 pcas1 ph1 ph1b ph2 ph2b vdda 0 cmfb
xci1p0 sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1p1 sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1p2 sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1p3 sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1n0 sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1n1 sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1n2 sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1n3 sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xs1p top1p ph2 sum1p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1n top1n ph2 sum1n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcu1p0 top1p bot1p0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1p1 top1p bot1p1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1p2 top1p bot1p2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1p3 top1p bot1p3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1n0 top1n bot1n0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1n1 top1n bot1n1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1n2 top1n bot1n2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1n3 top1n bot1n3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xd1p0 bot1p0 0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1p1 bot1p1 0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1p2 bot1p2 vdda vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p3 bot1p3 vdda vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n0 bot1n0 0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1n1 bot1n1 0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1n2 bot1n2 vdda vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n3 bot1n3 vdda vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr1p top1p botr1p sky130_fd_pr__cap_mim_m3_1 w=2.42 l=2.41
xcr1n top1n botr1n sky130_fd_pr__cap_mim_m3_1 w=2.42 l=2.41
xr1p botr1p ph2 vcm1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1n botr1n ph2 vcm1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the next stages sample x1 in phase 1, so their switches are open here
xl1p x1p load1p ph1 vdda 0 switch_boot wmain=1
xl1n x1n load1n ph1 vdda 0 switch_boot wmain=1
xcl1p load1p vcm1 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcl1n load1n vcm1 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* second integrator
vvcm2 vcm2_source 0 dc 0.8 ac 1
rvcm2 vcm2_source vcm2 10
ib2 vdda ibias2 10u
rib2 vdda ibias2 1meg
xbias2 ibias2 nbias2 ncas2 pbias2 pcas2 vdda 0 bias
xota2 sum2p sum2n x2n x2p cm2 nbias2 ncas2 pbias2 pcas2 vdda 0 ota2
xcmfb2 x2p x2n cm2 vcm2 pbias2 pcas2 ph1 ph1b ph2 ph2b vdda 0 cmfb
xci2p sum2p x2p sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xci2n sum2n x2n sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xs2p top2p ph2 sum2p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n top2n ph2 sum2n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2p top2p bot2p sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcs2n top2n bot2n sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xb2p bot2p ph2 vcm2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2n bot2n ph2 vcm2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2p x2p load2p ph1 vdda 0 switch_boot wmain=1
xl2n x2n load2n ph1 vdda 0 switch_boot wmain=1
xcl2p load2p vcm2 sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xcl2n load2n vcm2 sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44

* Operating point only: 1 Gohm bleeds stand in for the charge that the switching sets on the
* summing nodes and in the CMFB, as in the OTA loop benches. They sit far below the noise band.
rb1p sum1p vcmi 1g
rb1n sum1n vcmi 1g
bcm1 cmset1 0 v=v(nbias1)+(v(x1p)+v(x1n))/2-v(vcm1)
rbc1 cmset1 cm1 1g
rb2p sum2p vcmi 1g
rb2n sum2n vcmi 1g
bcm2 cmset2 0 v=v(nbias2)+(v(x2p)+v(x2n))/2-v(vcm2)
rbc2 cmset2 cm2 1g

.control
set num_threads=1
noise v(x1p,x1n) vvcm1 dec 20 10k 10g 1
print all > noise_ota1.txt
noise v(x2p,x2n) vvcm2 dec 20 10k 10g 1
print all > noise_ota2.txt
.endc
.end
