* Quantizer comparator: coupled preamplifier, StrongARM latch and SR latch

.subckt comparator vp vn tp tn ph2 ph2b latch q nbias pbias vdda vddd vss

* pbias is not needed by this comparator and is left unconnected.

* Input coupling, about 400 fF, so the fixed parasitics on gp and gn cost near 1% of each threshold
xcp vp gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcn vn gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
cw_gp gp vss 1.5f
cw_gn gn vss 1.5f

* Storage reset to the crossed taps in phase 2
* The taps sit in the dead zone of regular devices at ss, -40 C, 1.62 V, so both halves
* are low-threshold and the PMOS well is tied to its tap to remove the body effect.
* Small devices are enough because the storage only drifts by a few millivolts a cycle.
xsnp gp ph2  tn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspp gp ph2b tn tn  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnn gn ph2  tp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspn gn ph2b tp tp  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pair gates equalized in phase 2, joined to the storage in phase 1
* Charge on the pair side is then the same on both halves in phase 2 and at the trip point,
* so the pair capacitance scales signal and threshold alike instead of shifting the trip.
* The join must close only after the equalizer and the reset have opened, so it runs from
* a slow local copy of ph2. Unit-size switches settle the 80 fF pair side to 4 mV within
* 2.5 ns of the join at ss_cold, long before the latch edge.
xenn ga ph2 gb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjnp gp join  ga vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjpp gp joinb ga ga  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjnn gn join  gb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjpn gn joinb gb gb  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_ga ga vss 1f
cw_gb gb vss 1f

* Join delay, long devices for 0.6 ns (ff_cold) to 1.5 ns (ss_cold) after ph2 falls
xd1p ph2d1 ph2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n ph2d1 ph2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p joinb ph2d1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n joinb ph2d1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p join joinb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n join joinb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Preamplifier
* Low-threshold pair because the gates sit at 0.8 V and the tail needs headroom at ss_cold.
* The 9.6 um2 gates hold the pair's own offset near 2.5 mV sigma. Larger gates gain little,
* because their gate and Miller capacitance against the coupling capacitor leave only 0.83 of
* the input on the gates. Their overlap capacitance also returns the latch kickback to the
* shared input, which moves the outer trip points by up to 5 mV (ff_cold) on the quantizer
* bench, so the pair should not grow wider.
xm1 prem ga tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 prep gb tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Two reference units, about 20 uA
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* About 30 kohm, a 0.3 V drop at 10 uA and a gain near 7 at ss_cold, which keeps the latch inputs
* above 1.1 V. The 0.69 um width gives four times the area of a 0.35 um body at the same value,
* so the load mismatch adds only about 0.4 mV at the input.
xrl1 vdda prem vss sky130_fd_pr__res_high_po_0p69 l=60
xrl2 vdda prep vss sky130_fd_pr__res_high_po_0p69 l=60
cw_tail tail vss 2f
cw_prem prem vss 2f
cw_prep prep vss 2f

* StrongARM latch, evaluates while latch is high
* Wide input pair for a small latch offset behind the preamplifier gain, minimum length for speed.
* At 4 um the latch added about 2 mV sigma at the input, and 8 um also shortens the decision
* at ss_cold from 0.94 to 0.69 ns.
xmc sat latch vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xia da prep sat vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xib db prem sat vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xna oa ob da vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb ob oa db vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa oa ob vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb ob oa vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra oa latch vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb ob latch vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrda da latch vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdb db latch vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_oa oa vss 1f
cw_ob ob vss 1f

* Latch output buffers
* The SR latch loads its inputs differently in its two states, which biases the StrongARM
* toward the last decision, so it is driven through inverters that always start alike.
xbap sa oa vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xban sa oa vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbbp sb ob vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbn sb ob vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SR latch, NOR pair set by sa and reset by sb, stacked PMOS at twice the width
xla1 la1 sa vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla2 qn  qp la1  vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla3 qn  sa vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xla4 qn  qp vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xlb1 lb1 sb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb2 qp  qn lb1  vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb3 qp  sb vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xlb4 qp  qn vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Output buffer for the 5 fF bridge input, with a dummy on qp to keep the latch balanced
xqp q  qn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn q  qn vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp qd qp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn qd qp vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_q q vss 1f

.ends comparator
