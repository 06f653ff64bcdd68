* ==============================================================================
* ophrys_mixer.spice  Passive quadrature mixer macro
* ==============================================================================

.include mixer_switches.spice
.include lo_drivers.spice

.subckt ophrys_mixer rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn pd
+ vdd vss

Xdrv   lo0 lo90 lo180 lo270 pd g0 g90 g180 g270 vdd vss     lo_drivers
Xsw    rfp rfn bbip bbin bbqp bbqn g0 g90 g180 g270 vss      mixer_switches

* ------------------------------------------------------------------------------
* Estimated wiring until drawn
* ------------------------------------------------------------------------------
* about 60 um of met2 from each driver to its two switches
Clo0    g0    vss  8f
Clo90   g90   vss  8f
Clo180  g180  vss  8f
Clo270  g270  vss  8f
* the coupling MIM's bottom plate (about 20 fF, which the MIM model leaves out)
* and the track from the LNA
Crfp    rfp   vss  25f
Crfn    rfn   vss  25f

.ends
