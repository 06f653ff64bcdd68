* ==============================================================================
* header.spice  Stand-in corner header without the PDK
* ==============================================================================

.temp 27
.param vdd=1.8
