* ==============================================================================
* shunt.spice  Switched low-gain shunt across the tank
* ==============================================================================

.subckt shunt outp outn lgon vdd vss

* ------------------------------------------------------------------------------
* Switch driver
* ------------------------------------------------------------------------------
XPdrv   gate   lgon   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1
+       ad=0.58   as=0.58   pd=4.58   ps=4.58
XNdrv   gate   lgon   vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
XMsw    left   gate   right  vdd  sky130_fd_pr__pfet_01v8  w=70    l=0.15  nf=14
+       ad=10.15  as=11.6   pd=74.06  ps=84.64
* Both terminals sit at vdd through the halves, so only a pfet with its gate
* at vss conducts. 70 um gives about 30 Ohm across at tt. A wider switch
* loads the tank in high gain with junction and overlap capacitance that
* does not track the MIMs (130 um cost 107 MHz and 0.5 % of span).

* ------------------------------------------------------------------------------
* Halves
* ------------------------------------------------------------------------------
* 14 res_high_po units of 0.7 um in parallel, about 31 Ohm a side with the
* heads. The type is the reference resistor's, so the low-gain load follows
* 1/gm of the bias over the resistor corner. Short units keep the poly's own
* capacitance on the outputs small; 0.7 um rather than 0.51 um lifts the
* low gain by about 0.5 dB towards the centre of its window.
XRp1    outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp2    outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp3    outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp4    outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp5    outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp6    outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp7    outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp8    outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp9    outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp10   outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp11   outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp12   outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp13   outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRp14   outp   left   vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7

XRn1    outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn2    outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn3    outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn4    outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn5    outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn6    outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn7    outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn8    outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn9    outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn10   outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn11   outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn12   outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn13   outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
XRn14   outn   right  vss  sky130_fd_pr__res_high_po  w=1.41  l=0.7
.ends
