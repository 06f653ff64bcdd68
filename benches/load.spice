* ==============================================================================
* load.spice  Model of the mixer's input on each LNA output
* ==============================================================================

.param r_mixer=2k c_mixer=100f mixer_noisy=1

* mixer_noisy=0 leaves the mixer's own noise out, for the two-port noise figure
Rmixp   outp  vdd   {r_mixer}  noisy={mixer_noisy}
Rmixn   outn  vdd   {r_mixer}  noisy={mixer_noisy}
Cmixp   outp  vdd   {c_mixer}
Cmixn   outn  vdd   {c_mixer}
