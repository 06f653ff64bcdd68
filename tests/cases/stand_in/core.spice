* ==============================================================================
* core.spice  Stand-in LNA core as ideal transconductors
* ==============================================================================

.subckt ophrys_core inp outp outn

* ------------------------------------------------------------------------------
* Transconductance
* ------------------------------------------------------------------------------
Gp    0     outp  inp   0     5m
Gn    outn  0     inp   0     5m

.ends
