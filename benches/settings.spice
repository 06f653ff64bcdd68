* ==============================================================================
* settings.spice  Tank code, gain mode and trim pins of the bench
* ==============================================================================

.param code=8 hg=1 pd=0 trim=4
.param code_b3={floor(code/8)}                 code_b2={floor(code/4)-2*floor(code/8)}
.param code_b1={floor(code/2)-2*floor(code/4)} code_b0={code-2*floor(code/2)}
.param trim_b2={floor(trim/4)}                 trim_b1={floor(trim/2)-2*floor(trim/4)}
.param trim_b0={trim-2*floor(trim/2)}

* ------------------------------------------------------------------------------
* Static control pins
* ------------------------------------------------------------------------------
* The drivers follow the supply node, as a register on the same rail would
Ecode3  d_code3  0  vdd  0  {code_b3}
Ecode2  d_code2  0  vdd  0  {code_b2}
Ecode1  d_code1  0  vdd  0  {code_b1}
Ecode0  d_code0  0  vdd  0  {code_b0}
Etrim2  d_trim2  0  vdd  0  {trim_b2}
Etrim1  d_trim1  0  vdd  0  {trim_b1}
Etrim0  d_trim0  0  vdd  0  {trim_b0}
