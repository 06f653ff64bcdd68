* ==============================================================================
* fixture.spice  Static small-signal surroundings of the macro
* ==============================================================================

.include macro.spice
.include settings.spice

* ------------------------------------------------------------------------------
* Supply and modes
* ------------------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Ehg     d_hg  0  vdd  0  {hg}
Epd     d_pd  0  vdd  0  {pd}

* ------------------------------------------------------------------------------
* Signal
* ------------------------------------------------------------------------------
* Source EMF: unit AC for the small-signal analyses, two tones for IIP3
.param tone_amp=0 tone1_freq=2.440g tone2_freq=2.445g
.param ac_src=1
Vsig    s      tone1  dc 0  ac {ac_src}
Vtone1  tone1  tone2  dc 0  sin(0 {tone_amp} {tone1_freq})
Vtone2  tone2  0      dc 0  sin(0 {tone_amp} {tone2_freq})
