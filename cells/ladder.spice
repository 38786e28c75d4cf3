* Threshold ladder for the quantizer

.subckt ladder vrefp vrefn t1 t2 t3 t4 vss

* Sixteen identical units, so the 5:2:2:2:5 ratio does not depend on the head resistance.
* A unit is about 1.5 kohm, so the string draws about 34 uA (27 uW) at tt.

* vrefp to t4
xr1  vrefp n1  vss sky130_fd_pr__res_high_po_0p69 l=2
xr2  n1    n2  vss sky130_fd_pr__res_high_po_0p69 l=2
xr3  n2    n3  vss sky130_fd_pr__res_high_po_0p69 l=2
xr4  n3    n4  vss sky130_fd_pr__res_high_po_0p69 l=2
xr5  n4    t4  vss sky130_fd_pr__res_high_po_0p69 l=2

* t4 to t1
xr6  t4    n6  vss sky130_fd_pr__res_high_po_0p69 l=2
xr7  n6    t3  vss sky130_fd_pr__res_high_po_0p69 l=2
xr8  t3    n8  vss sky130_fd_pr__res_high_po_0p69 l=2
xr9  n8    t2  vss sky130_fd_pr__res_high_po_0p69 l=2
xr10 t2    n10 vss sky130_fd_pr__res_high_po_0p69 l=2
xr11 n10   t1  vss sky130_fd_pr__res_high_po_0p69 l=2

* t1 to vrefn
xr12 t1    n12 vss sky130_fd_pr__res_high_po_0p69 l=2
xr13 n12   n13 vss sky130_fd_pr__res_high_po_0p69 l=2
xr14 n13   n14 vss sky130_fd_pr__res_high_po_0p69 l=2
xr15 n14   n15 vss sky130_fd_pr__res_high_po_0p69 l=2
xr16 n15   vrefn vss sky130_fd_pr__res_high_po_0p69 l=2

* Tap routing to the comparators, wire estimate
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
cw_t3 t3 vss 5f
cw_t4 t4 vss 5f

.ends ladder
