* ==============================================================================
* model_core.spice  Stand-in extracted core for the noise device rule
* ==============================================================================

.subckt ophrys_core inp inn outp outn hg pd code3 code2 code1 code0 trim2 trim1 trim0 vdd vss
X0 outp gp inp vss sky130_fd_pr__nfet_01v8 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=0.15
X1 inn gn outn vss sky130_fd_pr__nfet_01v8 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=0.15
X2 xsinks_hp ncas inp vss sky130_fd_pr__nfet_01v8 ad=0.78 pd=4.39 as=0.78 ps=4.39
+ w=4 l=0.15
X3 vss bn_hg xsinks_hn vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X4 bn_lg xbias_vpt vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X5 gp inn sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X6 gp vg vss sky130_fd_pr__res_high_po_0p35 l=40.01
X7 xbank_right0 xbank_gate0 xbank_left0 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15
Cw0 inp vss 1.2e-15
.ends ophrys_core
