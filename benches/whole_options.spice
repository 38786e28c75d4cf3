* Solver settings of the whole-modulator transients
* KLU solves this netlist about a quarter faster than the default solver, and bypass skips the
* devices whose terminals have not moved, which saved 13% of a dc run at tt.
.options klu bypass=1
