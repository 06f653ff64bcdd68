* ==============================================================================
* ophrys_core.spice  LNA core, every block but the coils
* ==============================================================================

.include pair.spice
.include sinks.spice
.include bank.spice
.include tank.spice
.include shunt.spice
.include bias.spice

.subckt ophrys_core inp inn outp outn hg pd code3 code2 code1 code0
+ trim2 trim1 trim0 vdd vss

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
Xpair   inp inn outp outn gp gn vg vss                 pair
Xsinks  inp inn bn_hg bn_lg ncas vss                   sinks
Xbank   outp outn code3 code2 code1 code0 vdd vss      bank
Xtank   outp outn vdd vss                              tank
Xshunt  outp outn lgon vdd vss                         shunt

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias   vdd vss pd hg trim2 trim1 trim0 vg bn_hg bn_lg ncas lgon
+       bias

.ends
