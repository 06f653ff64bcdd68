* ==============================================================================
* tank.spice  Fixed tank capacitor, typed out by bank_gen.py
* ==============================================================================

.subckt tank outp outn vdd vss

* ------------------------------------------------------------------------------
* Fixed units
* ------------------------------------------------------------------------------
* bank_unit is defined in bank.spice, which must be included too. Each pair
* adds one unit per side and lowers the band by about 32 MHz. The band is
* centred by adding or removing whole pairs (19 now).
Xf1p   mid  outp  bank_unit
Xf1n   mid  outn  bank_unit
Xf2p   mid  outp  bank_unit
Xf2n   mid  outn  bank_unit
Xf3p   mid  outp  bank_unit
Xf3n   mid  outn  bank_unit
Xf4p   mid  outp  bank_unit
Xf4n   mid  outn  bank_unit
Xf5p   mid  outp  bank_unit
Xf5n   mid  outn  bank_unit
Xf6p   mid  outp  bank_unit
Xf6n   mid  outn  bank_unit
Xf7p   mid  outp  bank_unit
Xf7n   mid  outn  bank_unit
Xf8p   mid  outp  bank_unit
Xf8n   mid  outn  bank_unit
Xf9p   mid  outp  bank_unit
Xf9n   mid  outn  bank_unit
Xf10p  mid  outp  bank_unit
Xf10n  mid  outn  bank_unit
Xf11p  mid  outp  bank_unit
Xf11n  mid  outn  bank_unit
Xf12p  mid  outp  bank_unit
Xf12n  mid  outn  bank_unit
Xf13p  mid  outp  bank_unit
Xf13n  mid  outn  bank_unit
Xf14p  mid  outp  bank_unit
Xf14n  mid  outn  bank_unit
Xf15p  mid  outp  bank_unit
Xf15n  mid  outn  bank_unit
Xf16p  mid  outp  bank_unit
Xf16n  mid  outn  bank_unit
Xf17p  mid  outp  bank_unit
Xf17n  mid  outn  bank_unit
Xf18p  mid  outp  bank_unit
Xf18n  mid  outn  bank_unit
Xf19p  mid  outp  bank_unit
Xf19n  mid  outn  bank_unit

* ------------------------------------------------------------------------------
* Mid-node bias
* ------------------------------------------------------------------------------
XRmid  mid  vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=50

.ends
