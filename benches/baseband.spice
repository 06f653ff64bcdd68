* ==============================================================================
* baseband.spice  LO phases, next-stage loads and mixer supply
* ==============================================================================

.param lo_freq=2.4325g lo_edge=30p
.param lo_period={1/lo_freq}
.param lo_width={lo_period/4 - lo_edge}

* ------------------------------------------------------------------------------
* Mixer supply
* ------------------------------------------------------------------------------
* Its own source, so the LO chain's current can be read alone
Vddlo   vddlo  0  {vdd}

* ------------------------------------------------------------------------------
* LO phases
* ------------------------------------------------------------------------------
* 25 % pulses from the divider's output stage, 200 Ohm each. The pulse width
* leaves out one edge, so each phase is a quarter period wide at half swing.
Vlo0    plo0    0  pulse(0 {vdd} {0*lo_period/4} {lo_edge} {lo_edge} {lo_width} {lo_period})
Vlo90   plo90   0  pulse(0 {vdd} {1*lo_period/4} {lo_edge} {lo_edge} {lo_width} {lo_period})
Vlo180  plo180  0  pulse(0 {vdd} {2*lo_period/4} {lo_edge} {lo_edge} {lo_width} {lo_period})
Vlo270  plo270  0  pulse(0 {vdd} {3*lo_period/4} {lo_edge} {lo_edge} {lo_width} {lo_period})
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
