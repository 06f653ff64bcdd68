* ==============================================================================
* ophrys_tank.spice  Stand-in tank with a code-tuned capacitor
* ==============================================================================

.subckt ophrys_tank outp outn

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------
Rp    outp  0     300
Lp    outp  0     2n
Cp    outp  0     {2.023p + code*20f}

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------
Rn    outn  0     300
Ln    outn  0     2n
Cn    outn  0     {2.023p + code*20f}
* C of 2.123 pF at code 5 centres the 2 nH tank on 2.4425 GHz

.ends
