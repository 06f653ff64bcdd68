* ==============================================================================
* ophrys_tank.spice  LNA macro, core with its two tank coils
* ==============================================================================

.include coil.spice

.subckt ophrys_tank inp inn outp outn hg pd code3 code2 code1 code0
+ trim2 trim1 trim0 vdd vss

Xcore   inp inn outp outn hg pd code3 code2 code1 code0 trim2 trim1 trim0
+       vdd vss ophrys_core

* ------------------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------------------
Xcoilp  vdd  coilp  coil
Xcoiln  vdd  coiln  coil

* ------------------------------------------------------------------------------
* Estimated routing to the coils
* ------------------------------------------------------------------------------
Rrtp    coilp  outp  0.5
Rrtn    coiln  outn  0.5
Crtp    outp   vss   25f
Crtn    outn   vss   25f
* 0.5 Ohm and 25 fF a side for about 150 um of top metal to each coil

.ends
