* ==============================================================================
* pair.spice  Capacitor cross-coupled common-gate input pair
* ==============================================================================

.subckt pair inp inn outp outn gp gn vg vss

* ------------------------------------------------------------------------------
* Common-gate devices
* ------------------------------------------------------------------------------
XM1p  outp  gp  inp  vss  sky130_fd_pr__nfet_01v8  w=80  l=0.15  nf=16
+     ad=11.6  as=13.05  pd=4.64  ps=15.22
XM1n  outn  gn  inn  vss  sky130_fd_pr__nfet_01v8  w=80  l=0.15  nf=16
+     ad=11.6  as=13.05  pd=4.64  ps=15.22
* 80 um at about 1 mA sits in moderate inversion, so gm/Id is high and the
* boosted Gm lands near 20 mS (50 Ohm a side)

* ------------------------------------------------------------------------------
* Cross coupling
* ------------------------------------------------------------------------------
XCcp  gp  inn  sky130_fd_pr__cap_mim_m3_1  w=14  l=14
XCcn  gn  inp  sky130_fd_pr__cap_mim_m3_1  w=14  l=14
* about 400 fF, 6 to 7 times Cgs, so most of the input swing reaches the gate

* ------------------------------------------------------------------------------
* Neutralisation
* ------------------------------------------------------------------------------
XCnp  gp  outn  sky130_fd_pr__cap_mim_m3_1  w=3  l=3
XCnn  gn  outp  sky130_fd_pr__cap_mim_m3_1  w=3  l=3
* 20 fF matches the 0.245 fF/um gate-drain overlap of the 80 um device, so
* the drain's in-phase swing no longer pulls on its own gate

* ------------------------------------------------------------------------------
* Cross feedback
* ------------------------------------------------------------------------------
XCxp  outn  inp  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCxn  outp  inn  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* about 9.5 fF each, which cancels the pair's own drain-to-source coupling for
* the differential signal. The top plate is on the output, so the bottom plate
* joins the Cc plate that already carries the input.

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
XRgp  vg  gp  vss  sky130_fd_pr__res_high_po  w=0.35  l=40
XRgn  vg  gn  vss  sky130_fd_pr__res_high_po  w=0.35  l=40
* about 40 kOhm, well above the 400 fF reactance so the gate is not loaded

.ends
