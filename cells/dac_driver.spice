* DAC switch drivers with break-before-make, one unit per select

.subckt dac_driver sel0 sel1 sel2 sel3 ph2dac dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3 vddd vss

cw_ph2dac ph2dac vss 10f $ wire estimate

* Each side's NOR waits for the other side's output to fall, so a unit never joins vrefp and vrefn

* Unit 0
xinv0 sel0 vss vss vddd vddd selb0 sky130_fd_sc_hd__inv_1 $ drives one NAND input
xgp0 ph2dac sel0 vss vss vddd vddd gp0 sky130_fd_sc_hd__nand2_1 $ minimum, one NOR input
xgn0 ph2dac selb0 vss vss vddd vddd gn0 sky130_fd_sc_hd__nand2_1 $ minimum, one NOR input
xbp0 gp0 dacn0 vss vss vddd vddd bp0 sky130_fd_sc_hd__nor2_1 $ drives one inverter
xbn0 gn0 dacp0 vss vss vddd vddd bn0 sky130_fd_sc_hd__nor2_1 $ drives one inverter
xpb0 bp0 vss vss vddd vddd dacpb0 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and xpt
xpt0 dacpb0 vss vss vddd vddd dacp0 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and the NOR
xnb0 bn0 vss vss vddd vddd dacnb0 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and xnt
xnt0 dacnb0 vss vss vddd vddd dacn0 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and the NOR

* Unit 1
xinv1 sel1 vss vss vddd vddd selb1 sky130_fd_sc_hd__inv_1 $ drives one NAND input
xgp1 ph2dac sel1 vss vss vddd vddd gp1 sky130_fd_sc_hd__nand2_1 $ minimum, one NOR input
xgn1 ph2dac selb1 vss vss vddd vddd gn1 sky130_fd_sc_hd__nand2_1 $ minimum, one NOR input
xbp1 gp1 dacn1 vss vss vddd vddd bp1 sky130_fd_sc_hd__nor2_1 $ drives one inverter
xbn1 gn1 dacp1 vss vss vddd vddd bn1 sky130_fd_sc_hd__nor2_1 $ drives one inverter
xpb1 bp1 vss vss vddd vddd dacpb1 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and xpt
xpt1 dacpb1 vss vss vddd vddd dacp1 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and the NOR
xnb1 bn1 vss vss vddd vddd dacnb1 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and xnt
xnt1 dacnb1 vss vss vddd vddd dacn1 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and the NOR

* Unit 2
xinv2 sel2 vss vss vddd vddd selb2 sky130_fd_sc_hd__inv_1 $ drives one NAND input
xgp2 ph2dac sel2 vss vss vddd vddd gp2 sky130_fd_sc_hd__nand2_1 $ minimum, one NOR input
xgn2 ph2dac selb2 vss vss vddd vddd gn2 sky130_fd_sc_hd__nand2_1 $ minimum, one NOR input
xbp2 gp2 dacn2 vss vss vddd vddd bp2 sky130_fd_sc_hd__nor2_1 $ drives one inverter
xbn2 gn2 dacp2 vss vss vddd vddd bn2 sky130_fd_sc_hd__nor2_1 $ drives one inverter
xpb2 bp2 vss vss vddd vddd dacpb2 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and xpt
xpt2 dacpb2 vss vss vddd vddd dacp2 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and the NOR
xnb2 bn2 vss vss vddd vddd dacnb2 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and xnt
xnt2 dacnb2 vss vss vddd vddd dacn2 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and the NOR

* Unit 3
xinv3 sel3 vss vss vddd vddd selb3 sky130_fd_sc_hd__inv_1 $ drives one NAND input
xgp3 ph2dac sel3 vss vss vddd vddd gp3 sky130_fd_sc_hd__nand2_1 $ minimum, one NOR input
xgn3 ph2dac selb3 vss vss vddd vddd gn3 sky130_fd_sc_hd__nand2_1 $ minimum, one NOR input
xbp3 gp3 dacn3 vss vss vddd vddd bp3 sky130_fd_sc_hd__nor2_1 $ drives one inverter
xbn3 gn3 dacp3 vss vss vddd vddd bn3 sky130_fd_sc_hd__nor2_1 $ drives one inverter
xpb3 bp3 vss vss vddd vddd dacpb3 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and xpt
xpt3 dacpb3 vss vss vddd vddd dacp3 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and the NOR
xnb3 bn3 vss vss vddd vddd dacnb3 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and xnt
xnt3 dacnb3 vss vss vddd vddd dacn3 sky130_fd_sc_hd__inv_2 $ 15 fF switch gate and the NOR

.ends
