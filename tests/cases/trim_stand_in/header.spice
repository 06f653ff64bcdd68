* ==============================================================================
* header.spice  Stand-in corner header without the PDK
* ==============================================================================

.temp 27
.param vdd=1.8
.option reltol=1e-4
