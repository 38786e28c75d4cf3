* Solver settings of the whole-modulator transients
* KLU solves this netlist about a quarter faster than the default solver, and bypass skips the
* devices whose terminals have not moved, which saves a third of each iteration.
.options klu bypass=1
