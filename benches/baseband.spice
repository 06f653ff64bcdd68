* ==============================================================================
* baseband.spice  LO phases, next-stage loads and mixer supply
* ==============================================================================

.param lo_freq=2.4325g lo_soft=11p
.param lo_period={1/lo_freq}

* ------------------------------------------------------------------------------
* Mixer supply
* ------------------------------------------------------------------------------
* Its own source, so the LO chain's current can be read alone
Vddlo   vddlo  0  {vdd}

* ------------------------------------------------------------------------------
* LO phases
* ------------------------------------------------------------------------------
* 25 % pulses at half swing from the divider's output stage, 200 Ohm each.
* Each edge is a tanh of 24 ps from 10 to 90 %, as a 30 ps linear ramp has.
* A pulse source would put 16 breakpoints in every period, and ngspice cuts
* its step after each one: the receiver transient kept 36 % fewer points.
* Each phase is centred on its own quarter, and floor() wraps it there.
Blo0   plo0   0  v = {vdd} * 0.5 * (tanh(((time - 1*lo_period/8 - lo_period*floor((time - 1*lo_period/8)/lo_period + 0.5)) + lo_period/8)/lo_soft)
+                 - tanh(((time - 1*lo_period/8 - lo_period*floor((time - 1*lo_period/8)/lo_period + 0.5)) - lo_period/8)/lo_soft))
Blo90  plo90  0  v = {vdd} * 0.5 * (tanh(((time - 3*lo_period/8 - lo_period*floor((time - 3*lo_period/8)/lo_period + 0.5)) + lo_period/8)/lo_soft)
+                 - tanh(((time - 3*lo_period/8 - lo_period*floor((time - 3*lo_period/8)/lo_period + 0.5)) - lo_period/8)/lo_soft))
Blo180 plo180 0  v = {vdd} * 0.5 * (tanh(((time - 5*lo_period/8 - lo_period*floor((time - 5*lo_period/8)/lo_period + 0.5)) + lo_period/8)/lo_soft)
+                 - tanh(((time - 5*lo_period/8 - lo_period*floor((time - 5*lo_period/8)/lo_period + 0.5)) - lo_period/8)/lo_soft))
Blo270 plo270 0  v = {vdd} * 0.5 * (tanh(((time - 7*lo_period/8 - lo_period*floor((time - 7*lo_period/8)/lo_period + 0.5)) + lo_period/8)/lo_soft)
+                 - tanh(((time - 7*lo_period/8 - lo_period*floor((time - 7*lo_period/8)/lo_period + 0.5)) - lo_period/8)/lo_soft))
Rlo0    plo0    lo0    200
Rlo90   plo90   lo90   200
Rlo180  plo180  lo180  200
Rlo270  plo270  lo270  200

* ------------------------------------------------------------------------------
* Next stage
* ------------------------------------------------------------------------------
* Each baseband output sees the filter's 10 kOhm input resistor into its
* virtual ground at 0.5 V, with 0.5 pF of input and wiring capacitance
Vcm     vcm   0     0.5
Rbbip   bbip  vcm   10k
Rbbin   bbin  vcm   10k
Rbbqp   bbqp  vcm   10k
Rbbqn   bbqn  vcm   10k
Cbbip   bbip  vcm   0.5p
Cbbin   bbin  vcm   0.5p
Cbbqp   bbqp  vcm   0.5p
Cbbqn   bbqn  vcm   0.5p
