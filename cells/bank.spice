* ==============================================================================
* bank.spice  Four-bit MIM tuning bank, typed out by bank_gen.py
* ==============================================================================

* ------------------------------------------------------------------------------
* Unit capacitor
* ------------------------------------------------------------------------------
.subckt bank_unit top bottom
XCu  top  bottom  sky130_fd_pr__cap_mim_m3_1  w=3.28  l=3.28
* 24 fF, with the coupling of its shielded track to the output, makes a
* step of about 25 fF per side once the off switch is in series
.ends
.subckt bank_unit0 top bottom
XCu  top  bottom  sky130_fd_pr__cap_mim_m3_1  w=3.36  l=3.36
.ends
.subckt bank_unit1 top bottom
XCu  top  bottom  sky130_fd_pr__cap_mim_m3_1  w=3.31  l=3.31
.ends
.subckt bank_unit2 top bottom
XCu  top  bottom  sky130_fd_pr__cap_mim_m3_1  w=3.3  l=3.3
.ends
* The units of bits 0 to 2 are a little larger than bank_unit, because
* those bits carry more fixed parasitic per unit (switch edges, gate and
* bias wiring) that does not add to their step.
* Every unit has its top plate on the switch node, or on mid in the fixed
* tank, in both halves. The met3 bottom plate and its substrate
* capacitance then sit on the outputs, where they add to the fixed
* capacitance rather than to the off capacitance of a bit.

.subckt bank outp outn code3 code2 code1 code0 vdd vss

* ------------------------------------------------------------------------------
* Bit drivers
* ------------------------------------------------------------------------------
XMh0n  hold0  code0  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh0p  hold0  code0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1
+      ad=0.58  as=0.58  pd=4.58  ps=4.58
XMg0n  gate0  hold0  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
XMg0p  gate0  hold0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1
+      ad=0.58  as=0.58  pd=4.58  ps=4.58

XMh1n  hold1  code1  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh1p  hold1  code1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1
+      ad=0.58  as=0.58  pd=4.58  ps=4.58
XMg1n  gate1  hold1  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
XMg1p  gate1  hold1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1
+      ad=0.58  as=0.58  pd=4.58  ps=4.58

XMh2n  hold2  code2  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh2p  hold2  code2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1
+      ad=0.58  as=0.58  pd=4.58  ps=4.58
XMg2n  gate2  hold2  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
XMg2p  gate2  hold2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1
+      ad=0.58  as=0.58  pd=4.58  ps=4.58

XMh3n  hold3  code3  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh3p  hold3  code3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1
+      ad=0.58  as=0.58  pd=4.58  ps=4.58
XMg3n  gate3  hold3  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
XMg3p  gate3  hold3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1
+      ad=0.58  as=0.58  pd=4.58  ps=4.58
* Minimum inverters are enough because every load is static. hold is the
* inverse of the code bit and biases both switch terminals through the
* resistors. An off switch then sits at Vgs = -vdd with its junctions
* reverse biased by vdd.

* ------------------------------------------------------------------------------
* Bit 3
* ------------------------------------------------------------------------------
Xu3p1  left3   outp  bank_unit
Xu3p2  left3   outp  bank_unit
Xu3p3  left3   outp  bank_unit
Xu3p4  left3   outp  bank_unit
Xu3p5  left3   outp  bank_unit
Xu3p6  left3   outp  bank_unit
Xu3p7  left3   outp  bank_unit
Xu3p8  left3   outp  bank_unit
Xu3n1  right3  outn  bank_unit
Xu3n2  right3  outn  bank_unit
Xu3n3  right3  outn  bank_unit
Xu3n4  right3  outn  bank_unit
Xu3n5  right3  outn  bank_unit
Xu3n6  right3  outn  bank_unit
Xu3n7  right3  outn  bank_unit
Xu3n8  right3  outn  bank_unit

XMs3_1  left3  gate3  right3  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs3_2  left3  gate3  right3  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs3_3  left3  gate3  right3  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs3_4  left3  gate3  right3  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs3_5  left3  gate3  right3  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs3_6  left3  gate3  right3  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs3_7  left3  gate3  right3  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs3_8  left3  gate3  right3  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
* 7 um per unit pair puts bit 3 near 14 Ohm. Three fingers give both
* terminals the same junction.

XRl3  left3   hold3  vss  sky130_fd_pr__res_high_po  w=0.35  l=400
XRr3  right3  hold3  vss  sky130_fd_pr__res_high_po  w=0.35  l=400
* The length doubles with the bit to keep the poly parasitic per unit
* pair equal, because a shared fixed parasitic would shrink the low bits
* and break the binary weights.

* ------------------------------------------------------------------------------
* Bit 2
* ------------------------------------------------------------------------------
Xu2p1  left2   outp  bank_unit2
Xu2p2  left2   outp  bank_unit2
Xu2p3  left2   outp  bank_unit2
Xu2p4  left2   outp  bank_unit2
Xu2n1  right2  outn  bank_unit2
Xu2n2  right2  outn  bank_unit2
Xu2n3  right2  outn  bank_unit2
Xu2n4  right2  outn  bank_unit2

XMs2_1  left2  gate2  right2  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs2_2  left2  gate2  right2  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs2_3  left2  gate2  right2  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs2_4  left2  gate2  right2  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493

XRl2  left2   hold2  vss  sky130_fd_pr__res_high_po  w=0.35  l=200
XRr2  right2  hold2  vss  sky130_fd_pr__res_high_po  w=0.35  l=200

* ------------------------------------------------------------------------------
* Bit 1
* ------------------------------------------------------------------------------
Xu1p1  left1   outp  bank_unit1
Xu1p2  left1   outp  bank_unit1
Xu1n1  right1  outn  bank_unit1
Xu1n2  right1  outn  bank_unit1

XMs1_1  left1  gate1  right1  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493
XMs1_2  left1  gate1  right1  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493

XRl1  left1   hold1  vss  sky130_fd_pr__res_high_po  w=0.35  l=100
XRr1  right1  hold1  vss  sky130_fd_pr__res_high_po  w=0.35  l=100

* ------------------------------------------------------------------------------
* Bit 0
* ------------------------------------------------------------------------------
Xu0p1  left0   outp  bank_unit0
Xu0n1  right0  outn  bank_unit0

XMs0_1  left0  gate0  right0  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15  nf=3
+       ad=1.353  as=1.353  pd=10.493  ps=10.493

XRl0  left0   hold0  vss  sky130_fd_pr__res_high_po  w=0.35  l=50
XRr0  right0  hold0  vss  sky130_fd_pr__res_high_po  w=0.35  l=50

.ends
