* ==============================================================================
* balun.spice  Bench balun, source resistors and coupling
* ==============================================================================

* The stability bench lifts the source off the pins through c_couple
.param c_couple=100p

* ------------------------------------------------------------------------------
* Source balun
* ------------------------------------------------------------------------------
* Node s carries the differential source EMF. The 50 Ohm source resistors sit
* at 290 K at every corner, so .noise gives the noise figure as defined.
* ngspice 45 takes a resistor's own temp as an offset from 27 C (temp=16.85
* gave 317 K), so 290 K is written as -10.15.
Ebalp   emfp  0     s  0   0.5
Ebaln   emfn  0     s  0  -0.5
Rsrcp   emfp  srcp  50  temp=-10.15
Rsrcn   emfn  srcn  50  temp=-10.15
Ccplp   srcp  inp   {c_couple}
Ccpln   srcn  inn   {c_couple}
