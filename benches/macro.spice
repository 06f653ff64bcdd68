* ==============================================================================
* macro.spice  Macro in its bench surroundings
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdut  inp inn outp outn hg pd code3 code2 code1 code0 trim2 trim1 trim0
+     vdd 0 ophrys_tank

.include balun.spice

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------
* Each pin is driven through 1 kOhm from a node of the same name with a d_
Rhg     d_hg     hg     1k
Rpd     d_pd     pd     1k
Rcode3  d_code3  code3  1k
Rcode2  d_code2  code2  1k
Rcode1  d_code1  code1  1k
Rcode0  d_code0  code0  1k
Rtrim2  d_trim2  trim2  1k
Rtrim1  d_trim1  trim1  1k
Rtrim0  d_trim0  trim0  1k
