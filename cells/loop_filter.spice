* Loop filter: both integrators, the resonator and the feed-forward adder
.subckt loop_filter vinp vinn
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db vrefp vrefn vcm vcmi
+ x1p x1n x2p x2n vp vn nbias ncas pbias pcas vdda vss

* integrator 1 with the resonator from x2
xint1 vinp vinn x2p x2n
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3
+ ph1 ph1b ph2 ph2b ph1d ph2d ph2db vrefp vrefn vcm vcmi x1p x1n
+ nbias ncas pbias pcas vdda vss integrator1

* integrator 2
xint2 x1p x1n ph1 ph1b ph2 ph2b ph1d ph2d ph2db vcm vcmi x2p x2n
+ nbias ncas pbias pcas vdda vss integrator2

* feed-forward adder
xadder x1p x1n x2p x2n vinp vinn ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db
+ vcm vcmi vp vn nbias ncas pbias pcas vdda vss adder

* wires between the blocks, estimated until the top level is drawn
cw_x2p x2p vss 15f
cw_x2n x2n vss 15f
cw_vp vp vss 15f
cw_vn vn vss 15f
cw_nbias nbias vss 20f
cw_ncas ncas vss 20f
cw_pbias pbias vss 20f
cw_pcas pcas vss 20f

.ends loop_filter
