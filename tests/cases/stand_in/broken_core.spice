* ==============================================================================
* broken_core.spice  Stand-in core with an undefined parameter
* ==============================================================================

.subckt ophrys_core inp outp outn
Gp    0     outp  inp   0     {gm_missing}
Gn    outn  0     inp   0     5m
.ends
