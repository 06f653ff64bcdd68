* ==============================================================================
* coil.spice  Lumped 4 nH tank coil, Q of 10
* ==============================================================================

.subckt coil top bottom

* ------------------------------------------------------------------------------
* Series model
* ------------------------------------------------------------------------------
Lcoil   top   mid      4n
Rloss   mid   bottom   6.13
* 6.13 Ohm is 2 pi 2.4425 GHz 4 nH / 10, the stated Q at band centre

.ends
