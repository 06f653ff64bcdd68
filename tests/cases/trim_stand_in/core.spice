* ==============================================================================
* core.spice  Stand-in core with ideal gain and switched bank
* ==============================================================================

.subckt ophrys_core inp inn outp outn hg pd code3 code2 code1 code0
+ trim2 trim1 trim0 vdd vss

.param gm=5m unit=20f pin_c=20p
.func switch(control) {1000 / (1 + exp(50 * (0.9 - control)))}

* ------------------------------------------------------------------------------
* Input and gain
* ------------------------------------------------------------------------------
Rinp  inp   vss   50
Rinn  inn   vss   50
Gp    outp  vss   inp  inn  {gm}
Gn    outn  vss   inn  inp  {gm}

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------
Cfixp  outp  vss  836f
Cfixn  outn  vss  836f
* 836 fF with the mixer, routing and code 5 centres the 4 nH coils on 2.4425 GHz

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------
* Pin capacitance on the 1 kOhm pin resistors delays each switch by about 16 ns
Cpin3  code3  vss  {pin_c}
Cpin2  code2  vss  {pin_c}
Cpin1  code1  vss  {pin_c}
Cpin0  code0  vss  {pin_c}

* The sw element kept its initial off state through the AC operating point,
* so each switch is a smooth conductance, 1 kS above 0.9 V and nil below

Cb3p  outp  b3p  {8*unit}
Cb3n  outn  b3n  {8*unit}
Bb3p  b3p   vss  i = v(b3p, vss) * switch(v(code3, vss))
Bb3n  b3n   vss  i = v(b3n, vss) * switch(v(code3, vss))
Cb2p  outp  b2p  {4*unit}
Cb2n  outn  b2n  {4*unit}
Bb2p  b2p   vss  i = v(b2p, vss) * switch(v(code2, vss))
Bb2n  b2n   vss  i = v(b2n, vss) * switch(v(code2, vss))
Cb1p  outp  b1p  {2*unit}
Cb1n  outn  b1n  {2*unit}
Bb1p  b1p   vss  i = v(b1p, vss) * switch(v(code1, vss))
Bb1n  b1n   vss  i = v(b1n, vss) * switch(v(code1, vss))
Cb0p  outp  b0p  {unit}
Cb0n  outn  b0n  {unit}
Bb0p  b0p   vss  i = v(b0p, vss) * switch(v(code0, vss))
Bb0n  b0n   vss  i = v(b0n, vss) * switch(v(code0, vss))

.ends
