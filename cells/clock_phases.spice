* Two-phase non-overlapping clock generator with bottom-plate and DAC phases

.subckt clock_phases clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db ph2dac latch vddd vss

* clock input
xin clk vss vss vddd vddd ck sky130_fd_sc_hd__clkbuf_1
cw_ck ck vss 8f $ wire estimate

* non-overlap delay, 0.8 ns at tt and 0.55 ns at ff_cold
* Each delay is an RC stage between two inverters, which switches twice a cycle. A chain of
* delay cells costs the whole-modulator run a burst of short time steps at every stage.
xnd1 ck vss vss vddd vddd ndi sky130_fd_sc_hd__inv_1
xrnd ndi ndr vss sky130_fd_pr__res_high_po_0p35 l=14 $ 15 kohm
xcnd ndr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF
xnd2 ndr vss vss vddd vddd ckd sky130_fd_sc_hd__inv_1

* ph2dac delay, 2.3 ns after ph2 at ss_cold, once the DWA selects have settled
xdd1 ckd vss vss vddd vddd ddi sky130_fd_sc_hd__inv_1
xrdd ddi ddr vss sky130_fd_pr__res_high_po_0p35 l=40 $ 44 kohm
xcdd ddr vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ 66 fF
xdd2 ddr vss vss vddd vddd ckdac sky130_fd_sc_hd__inv_1

* phase gating
* ph2dac ends from a delayed copy of ph2b rather than from ck, so the DAC bottom plates
* are released only after the top plates have left the summing node
xg1 ck ckd vss vss vddd vddd ph1n sky130_fd_sc_hd__nand2_1
xg2 ck ckd vss vss vddd vddd ph2a sky130_fd_sc_hd__nor2_1
xd3 ph2b vss vss vddd vddd ph2bl sky130_fd_sc_hd__dlygate4sd3_1
xg3 ph2bl ckdac vss vss vddd vddd ph2daca sky130_fd_sc_hd__nor2_1

* ph1 and ph1b
* The kit netlists every finger as a device, so the drivers are sized to the real load
* (about 0.16 pF of switch gates on ph2) rather than made larger, to keep the simulation short.
xp1 ph1n vss vss vddd vddd ph1 sky130_fd_sc_hd__inv_12
xp1b1 ph1n vss vss vddd vddd p1b1 sky130_fd_sc_hd__inv_2
xp1b2 p1b1 vss vss vddd vddd ph1b sky130_fd_sc_hd__inv_12

* ph2 and ph2b
xp2b ph2a vss vss vddd vddd ph2b sky130_fd_sc_hd__inv_12
xp2t1 ph2a vss vss vddd vddd p2t1 sky130_fd_sc_hd__inv_2
xp2t2 p2t1 vss vss vddd vddd ph2 sky130_fd_sc_hd__inv_12

* bottom-plate delay, 0.30 ns at ff_cold and 0.42 ns at tt
* ph1d and ph2d are taken from ph1 and ph2 themselves rather than from the gates before them,
* so the bottom-plate switches open after the top-plate ones at every corner. The delay is set by
* the first inverter charging the capacitor. A series res_high_po_0p35 of 1 to 2 um added only
* 8 to 20 ps, so there is none.
xb1a ph1 vss vss vddd vddd b1c sky130_fd_sc_hd__inv_1 $ least load on ph1
xcb1 b1c vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF
xb1b b1c vss vss vddd vddd ph1da sky130_fd_sc_hd__inv_1
xb2a ph2 vss vss vddd vddd b2c sky130_fd_sc_hd__inv_1 $ least load on ph2
xcb2 b2c vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF
xb2b b2c vss vss vddd vddd ph2da sky130_fd_sc_hd__inv_1

* ph1d and ph1db
xq1b ph1da vss vss vddd vddd ph1db sky130_fd_sc_hd__inv_4
xq1t1 ph1da vss vss vddd vddd q1t1 sky130_fd_sc_hd__inv_2
xq1t2 q1t1 vss vss vddd vddd ph1d sky130_fd_sc_hd__inv_4

* ph2d and ph2db
xq2b ph2da vss vss vddd vddd ph2db sky130_fd_sc_hd__inv_4
xq2t1 ph2da vss vss vddd vddd q2t1 sky130_fd_sc_hd__inv_2
xq2t2 q2t1 vss vss vddd vddd ph2d sky130_fd_sc_hd__inv_4

* ph2dac
xda1 ph2daca vss vss vddd vddd da1 sky130_fd_sc_hd__inv_2
xda2 da1 vss vss vddd vddd ph2dac sky130_fd_sc_hd__inv_4

* comparator latch clock
xl1 ck vss vss vddd vddd latch sky130_fd_sc_hd__inv_4

.ends
