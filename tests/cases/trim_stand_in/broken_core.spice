* ==============================================================================
* broken_core.spice  Stand-in core with an undefined parameter
* ==============================================================================

.subckt ophrys_core inp inn outp outn hg pd code3 code2 code1 code0
+ trim2 trim1 trim0 vdd vss
Gp    outp  vss   inp  inn  {gm_missing}
Gn    outn  vss   inn  inp  5m
.ends
