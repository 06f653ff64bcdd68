* ==============================================================================
* ophrys_core.spice  LNA core, every block but the coils
* ==============================================================================

.include pair.spice
.include sinks.spice
.include bank.spice
.include tank.spice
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

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias   vdd vss pd hg trim2 trim1 trim0 vg bn_hg bn_lg ncas   bias

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Stand-ins for the routing until the core is drawn and extracted
Cwop    outp  vss  30f
Cwon    outn  vss  30f
Cwip    inp   vss  20f
Cwin    inn   vss  20f
Cwgp    gp    vss  5f
Cwgn    gn    vss  5f

.ends
