* ==============================================================================
* bias.spice  Constant-gm bias, trim, cascode and VG replica
* ==============================================================================

.subckt bias vdd vss pd hg trim2 trim1 trim0 vg bn_hg bn_lg ncas lgon

* ------------------------------------------------------------------------------
* Mode decode
* ------------------------------------------------------------------------------
XPinv1  pdb    pd     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1
+       ad=0.244  as=0.244  pd=2.26   ps=2.26
XNinv1  pdb    pd     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.122  as=0.122  pd=1.42   ps=1.42
XPinv2  pdi    pdb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1
+       ad=0.244  as=0.244  pd=2.26   ps=2.26
XNinv2  pdi    pdb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.122  as=0.122  pd=1.42   ps=1.42

* hgoff is high in low gain or power-down
XPnand1 hgoff  hg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1
+       ad=0.244  as=0.244  pd=2.26   ps=2.26
XPnand2 hgoff  pdb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1
+       ad=0.244  as=0.244  pd=2.26   ps=2.26
XNnand1 hgoff  hg     nand   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1
+       ad=0.244  as=0.244  pd=2.26   ps=2.26
XNnand2 nand   pdb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1
+       ad=0.244  as=0.244  pd=2.26   ps=2.26

* lgon is high in low gain with pd released, and closes the tank shunt
XPnor1  normid hg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1
+       ad=0.244  as=0.244  pd=2.26   ps=2.26
XPnor2  lgon   pd     normid vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1
+       ad=0.244  as=0.244  pd=2.26   ps=2.26
XNnor1  lgon   hg     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.122  as=0.122  pd=1.42   ps=1.42
XNnor2  lgon   pd     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Constant-gm reference
* ------------------------------------------------------------------------------
XPref1  vp     vp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=48    l=3     nf=6
+       ad=6.96   as=9.28   pd=49.74  ps=66.32
* 144 um2 at W/L of 16, because XPcopy takes its current outside the
* loop, where a mirror error is not divided
XPref2  vn     vp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=48    l=3     nf=6
+       ad=6.96   as=9.28   pd=49.74  ps=66.32
XNref1  vn     vn     vss    vss  sky130_fd_pr__nfet_01v8  w=16    l=2     nf=2
+       ad=2.32   as=4.64   pd=16.58  ps=33.16
* W/L of 8, the low-gain pair's current per square, so that Gm_LG follows
* this device's gm and 1/R. 32 um2 for a 2 mV offset; at the pair's own
* 0.15 um length it would be 0.2 um2.
XNref2  vp     vn     rs     vss  sky130_fd_pr__nfet_01v8  w=1280  l=1     nf=128
+       ad=185.6  as=188.5  pd=1317.12ps=1337.7
* About 160 to XNref1 in W/L and in weak inversion, so I R is n VT ln K,
* 130 mV or more at ss_cold, and a mirror error inside the loop reaches the
* current divided by about ln K. L of 1 um halves its area against 2 um.
XRref   rs     vss    vss         sky130_fd_pr__res_high_po  w=1.41  l=70
* 10 uA in each branch at tt. The shunt's unit width, for matching and so
* that the low-gain load and Gm_LG share the resistor's corner.

* Stop
XPstop1 vp     pdb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58
XNstop1 vn     pdi    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
XPpull  start  pdi    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=10    nf=1
+       ad=0.122  as=0.122  pd=1.42   ps=1.42
* Long L keeps the pull-up below 1 uA while the reference runs
XNsense start  vn     vss    vss  sky130_fd_pr__nfet_01v8  w=8     l=1     nf=1
+       ad=2.32   as=2.32   pd=16.58  ps=16.58
* XNref1's W/L, so it sinks four times the pull-up's worst current at
* 1.98 V and -40 C and the kick stays off
XNhold  start  pdi    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.122  as=0.122  pd=1.42   ps=1.42
XNkick  vp     start  vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5   nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58
* The kick pulls vp to vss rather than to vn. Tied to vn it holds vp and vn
* together at ss_cold, where the supply is short of one Vgs of each type.

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------
XPcopy  vnt    vp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=48    l=3     nf=6
+       ad=6.96   as=9.28   pd=49.74  ps=66.32
XNtrim  vnt    vnt    vss    vss  sky130_fd_pr__nfet_01v8  w=40    l=2     nf=20
+       ad=5.8    as=6.38   pd=45.8   ps=50.38
* 20 fingers, so one finger of the DAC is 5 % of nominal
XNstop2 vnt    pdi    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* DAC, 16 fixed fingers and binary 1, 2, 4
XNfix   dfix   vnt    vss    vss  sky130_fd_pr__nfet_01v8  w=32    l=2     nf=16
+       ad=4.64   as=5.22   pd=36.64  ps=41.22
XSfix   vpt    pdb    dfix   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58
XNbit0  dbit0  vnt    vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=2     nf=1
+       ad=0.58   as=0.58   pd=4.58   ps=4.58
XSbit0  vpt    trim0  dbit0  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58
XNbit1  dbit1  vnt    vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=2     nf=2
+       ad=0.58   as=1.16   pd=4.58   ps=9.16
XSbit1  vpt    trim1  dbit1  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58
XNbit2  dbit2  vnt    vss    vss  sky130_fd_pr__nfet_01v8  w=8     l=2     nf=4
+       ad=1.16   as=1.74   pd=9.16   ps=13.74
XSbit2  vpt    trim2  dbit2  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* Trimmed PMOS gate, 2.5 uA a finger at code 4. Every device on vpt runs at
* W/L of 16 for each 10 uA with L of 2 um, so each mirror matches to about
* 1 % by area. A lower gm/I would take XPrep out of saturation at ss_hot.
XPdist  vpt    vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=32    l=2     nf=4
+       ad=4.64   as=6.96   pd=33.16  ps=49.74
XPstop2 vpt    pdb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* High-gain master
* ------------------------------------------------------------------------------
XPhg    hgsrc  vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=128   l=2     nf=16
+       ad=18.56  as=20.88  pd=132.64 ps=149.22
XPhgsw  bn_hg  hgoff  hgsrc  vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1
+       ad=1.16   as=1.16   pd=8.58   ps=8.58
XPbase  basesrc vpt   vdd    vdd  sky130_fd_pr__pfet_01v8  w=128   l=2     nf=16
+       ad=18.56  as=20.88  pd=132.64 ps=149.22
XPbasesw bn_hg pdi    basesrc vdd sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1
+       ad=1.16   as=1.16   pd=8.58   ps=8.58
* 32 fingers in all set the HG unit current (80 uA at tt). The base half
* stays on in low gain, so the sinks keep half of the high-gain current.
XNhgc   bn_hg  ncas   hgmid  vss  sky130_fd_pr__nfet_01v8  w=8     l=0.15  nf=2
+       ad=1.16   as=2.32   pd=8.58   ps=17.16
* Twice the unit so that its density and Vgs match the sink cascode's
XNhgb   hgmid  bn_hg  vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1     nf=1
+       ad=1.16   as=1.16   pd=8.58   ps=8.58
XNhgoff bn_hg  pdi    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Low-gain master
* ------------------------------------------------------------------------------
XPlg    bn_lg  vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=192   l=2     nf=24
+       ad=27.84  as=30.16  pd=198.96 ps=215.54
* 24 fingers set the LG unit current (60 uA a side at tt). It runs in both
* modes; in low gain it adds to the base half of the HG master, so the pair
* keeps about 660 uA a side, half of high gain, and stays in moderate inversion.
XNlgc   bn_lg  ncas   lgmid  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1
+       ad=1.16   as=1.16   pd=8.58   ps=8.58
XNlgb   lgmid  bn_lg  vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1     nf=1
+       ad=1.16   as=1.16   pd=8.58   ps=8.58
XNlgoff bn_lg  pdi    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
XPcas   ncas   vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=32    l=2     nf=4
+       ad=4.64   as=6.96   pd=33.16  ps=49.74
XNcas   ncas   ncas   shift  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58
* Quarter of the sink cascode at a quarter of the unit current
XRcas   shift  vss    vss         sky130_fd_pr__res_high_po  w=0.35  l=38
* I R splits the headroom at ss_hot 1.62 V, 36 mV above Vdsat for the bottom
* device and 6 mV for the cascode
XNcasoff ncas  pdi    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* VG replica
* ------------------------------------------------------------------------------
XPrep   vg     vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=128   l=2     nf=16
+       ad=18.56  as=20.88  pd=132.64 ps=149.22
* One unit current, so the replica follows trim and corner with the sinks
XNrep   vg     vg     vsrep  vss  sky130_fd_pr__nfet_01v8  w=2.67  l=0.15  nf=1
+       ad=0.774  as=0.774  pd=5.92   ps=5.92
* One unit's share of the pair (80 um over 30 units), so the density matches
XRrep   vsrep  vss    vss         sky130_fd_pr__res_high_po  w=0.35  l=11.8
* Puts the replica source at 0.53 V at tt and 0.55 V at ss_hot, where XPrep
* keeps 44 mV to triode
XNvgoff vg     pdi    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* Cold clamp
* The replica current falls by a third at ss_cold, so the source would sink
* below 0.45 V there. XNclamp tops vsrep up to the Vgs of XNsrc, which is
* below the I R level at tt and ss_hot and takes over at the cold corners.
XPsrc   vx     vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=2     nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58
* Narrow and long for about 0.3 uA
XNsrc   vx     vsrep  vss    vss  sky130_fd_pr__nfet_01v8  w=20    l=0.15  nf=1
+       ad=5.8    as=5.8    pd=40.58  ps=40.58
* Wide and short for a low Vgs in weak inversion
XNclamp vdd    vx     vsrep  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1
+       ad=1.16   as=1.16   pd=8.58   ps=8.58
XNvxoff vx     pdi    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends
