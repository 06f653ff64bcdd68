* ==============================================================================
* lo_drivers.spice  Gated LO buffers for the four switch phases
* ==============================================================================

* ------------------------------------------------------------------------------
* One phase
* ------------------------------------------------------------------------------
* An AND gate (NAND and inverter) and two inverters, so the 25 % pulse arrives
* as 25 % and pd holds the gate low. An inverting gate in front of the chain
* would hand the switches a 75 % pulse.
.subckt lo_phase lo pdb gate vdd vss

XPnand1  nand   lo     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  nf=1
+        ad=0.435  as=0.435  pd=3.58   ps=3.58
XPnand2  nand   pdb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  nf=1
+        ad=0.435  as=0.435  pd=3.58   ps=3.58
XNnand1  nand   lo     stack  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1
+        ad=0.435  as=0.435  pd=3.58   ps=3.58
XNnand2  stack  pdb    vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1
+        ad=0.435  as=0.435  pd=3.58   ps=3.58
* lo drives the device next to the output, so its edge does not wait on the
* stack node

XPand    and    nand   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  nf=1
+        ad=0.725  as=0.725  pd=5.58   ps=5.58
XNand    and    nand   vss    vss  sky130_fd_pr__nfet_01v8  w=1.2   l=0.15  nf=1
+        ad=0.348  as=0.348  pd=2.98   ps=2.98

XPpre    pre    and    vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  nf=1
+        ad=1.74   as=1.74   pd=12.58  ps=12.58
XNpre    pre    and    vss    vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  nf=1
+        ad=0.725  as=0.725  pd=5.58   ps=5.58
* The pulse is 103 ps wide, so every stage runs at a fan-out near 2 to keep
* its edges short against it. The chain still narrows the pulse at ss_hot
* (24.8 % at half swing) and widens it elsewhere (27.9 to 29.2 %). A narrower
* chain setting left ss_hot's switches closed for 18 % of the period and cost
* 3 dB of receiver gain there.

XPout    gate   pre    vdd    vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=2
+        ad=1.74   as=3.48   pd=12.58  ps=25.16
XNout    gate   pre    vss    vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15  nf=2
+        ad=0.653  as=1.305  pd=5.08   ps=10.16
* edges of 36 ps rising and 28 ps falling (10 to 90 %) at ss_cold, 39 and
* 34 ps at ss_hot, into two switch gates and the LO track

.ends

.subckt lo_drivers lo0 lo90 lo180 lo270 pd g0 g90 g180 g270 vdd vss

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
XPpd   pdb  pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1
+      ad=0.244  as=0.244  pd=2.26   ps=2.26
XNpd   pdb  pd  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+      ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
X0     lo0    pdb  g0    vdd  vss  lo_phase
X90    lo90   pdb  g90   vdd  vss  lo_phase
X180   lo180  pdb  g180  vdd  vss  lo_phase
X270   lo270  pdb  g270  vdd  vss  lo_phase

.ends
