* ==============================================================================
* fixture.spice  Stand-in trim fixture around the tank
* ==============================================================================

.param code=8 hg=1 pd=0

* ------------------------------------------------------------------------------
* Source and circuit
* ------------------------------------------------------------------------------
vsig  inp   0     dc 0  ac 1
Xcore inp   outp  outm  ophrys_core
Xtank outp  outm  ophrys_tank
