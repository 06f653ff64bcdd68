* ==============================================================================
* mixer_switches.spice  Quadrature switch core with coupling and hold caps
* ==============================================================================

.subckt mixer_switches rfp rfn bbip bbin bbqp bbqn g0 g90 g180 g270 vss

* ------------------------------------------------------------------------------
* Coupling
* ------------------------------------------------------------------------------
* The LNA's outputs sit at vdd, so the switch side is lifted off them and takes
* its common mode from the baseband nodes through the closed switches. The
* bottom plate faces the LNA, whose tank absorbs its parasitic.
XCcp  swp  rfp  sky130_fd_pr__cap_mim_m3_1  w=22  l=22
XCcn  swn  rfn  sky130_fd_pr__cap_mim_m3_1  w=22  l=22
* about 1 pF, 65 Ohm at 2.44 GHz against a 2 kOhm input

* about 40 fF a side, so the LNA sees the 100 fF that its tank was centred
* with and the trim holds with the real mixer behind it
XCtp  rfp  vss  sky130_fd_pr__cap_mim_m3_1  w=4.3  l=4.3
XCtn  rfn  vss  sky130_fd_pr__cap_mim_m3_1  w=4.3  l=4.3

* estimated wiring of each switch node to its four drains, until drawn
Cswp  swp  vss  5f
Cswn  swn  vss  5f

* ------------------------------------------------------------------------------
* Switches, positive side
* ------------------------------------------------------------------------------
XMp0    swp  g0    bbip  vss  sky130_fd_pr__nfet_01v8  w=2.8  l=0.15  nf=1
+       ad=0.812  as=0.812  pd=6.18  ps=6.18
XMp90   swp  g90   bbqp  vss  sky130_fd_pr__nfet_01v8  w=2.8  l=0.15  nf=1
+       ad=0.812  as=0.812  pd=6.18  ps=6.18
XMp180  swp  g180  bbin  vss  sky130_fd_pr__nfet_01v8  w=2.8  l=0.15  nf=1
+       ad=0.812  as=0.812  pd=6.18  ps=6.18
XMp270  swp  g270  bbqn  vss  sky130_fd_pr__nfet_01v8  w=2.8  l=0.15  nf=1
+       ad=0.812  as=0.812  pd=6.18  ps=6.18
* 2.8 um gives about 480 Ohm at tt, 940 Ohm at ss_hot and 270 Ohm at ff_cold
* with the source at 0.5 V. 2.3 um left 11.5 dB of receiver gain at ss_hot,
* and 4 um pulled the input down to 1.3 kOhm at ff_cold, where the LNA then
* lost 1.6 dB against its design load.

* ------------------------------------------------------------------------------
* Switches, negative side
* ------------------------------------------------------------------------------
XMn0    swn  g0    bbin  vss  sky130_fd_pr__nfet_01v8  w=2.8  l=0.15  nf=1
+       ad=0.812  as=0.812  pd=6.18  ps=6.18
XMn90   swn  g90   bbqn  vss  sky130_fd_pr__nfet_01v8  w=2.8  l=0.15  nf=1
+       ad=0.812  as=0.812  pd=6.18  ps=6.18
XMn180  swn  g180  bbip  vss  sky130_fd_pr__nfet_01v8  w=2.8  l=0.15  nf=1
+       ad=0.812  as=0.812  pd=6.18  ps=6.18
XMn270  swn  g270  bbqp  vss  sky130_fd_pr__nfet_01v8  w=2.8  l=0.15  nf=1
+       ad=0.812  as=0.812  pd=6.18  ps=6.18

* ------------------------------------------------------------------------------
* Hold capacitors
* ------------------------------------------------------------------------------
XCip  bbip  vss  sky130_fd_pr__cap_mim_m3_1  w=24  l=24
XCin  bbin  vss  sky130_fd_pr__cap_mim_m3_1  w=24  l=24
XCqp  bbqp  vss  sky130_fd_pr__cap_mim_m3_1  w=24  l=24
XCqn  bbqn  vss  sky130_fd_pr__cap_mim_m3_1  w=24  l=24
* 1.2 pF a node, 0.3 ns or more with the switch against a 103 ps window. The
* corner of the input impedance then lies well above the 12.5 MHz IF, and
* the baseband pole stays clear of it at ss_hot. 2.5 pF cost 0.8 dB of gain
* at 12.5 MHz there.

.ends
