* Five-level quantizer: threshold ladder and four comparators

.subckt quantizer vp vn vrefp vrefn ph2 ph2b latch q1 q2 q3 q4 nbias pbias vdda vddd vss

xladder vrefp vrefn t1 t2 t3 t4 vss ladder

* Thresholds -0.3, -0.1, +0.1 and +0.3 V on vp - vn
xcomp1 vp vn t1 t4 ph2 ph2b latch q1 nbias pbias vdda vddd vss comparator
xcomp2 vp vn t2 t3 ph2 ph2b latch q2 nbias pbias vdda vddd vss comparator
xcomp3 vp vn t3 t2 ph2 ph2b latch q3 nbias pbias vdda vddd vss comparator
xcomp4 vp vn t4 t1 ph2 ph2b latch q4 nbias pbias vdda vddd vss comparator

.ends quantizer
