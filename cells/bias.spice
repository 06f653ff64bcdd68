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
XPref1  vp     vp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5   nf=2
+       ad=1.16   as=2.32   pd=8.58   ps=17.16
* Wide fingers for low Vdsat, so vg keeps headroom at ss_cold
XPref2  vn     vp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5   nf=2
+       ad=1.16   as=2.32   pd=8.58   ps=17.16
XNref1  vn     vn     vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1     nf=1
+       ad=1.16   as=1.16   pd=8.58   ps=8.58
* Same W and L as the sink bottom device, so the reference gm tracks the sinks
XNref2  vp     vn     rs     vss  sky130_fd_pr__nfet_01v8  w=16    l=1     nf=4
+       ad=2.32   as=3.48   pd=17.16  ps=25.74
* Ratio of 4 to XNref1
XRref   rs     vss    vss         sky130_fd_pr__res_high_po  w=0.35  l=6.15
* Sets 10 uA in each branch at tt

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
XNsense start  vn     vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1     nf=1
+       ad=1.16   as=1.16   pd=8.58   ps=8.58
* Four times the pull-up's worst current at 1.98 V and -40 C, so the kick
* stays off and adds nothing to the reference
XNhold  start  pdi    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.122  as=0.122  pd=1.42   ps=1.42
XNkick  vp     start  vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5   nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58
* The kick pulls vp to vss rather than to vn. Tied to vn it holds vp and vn
* together at ss_cold, where the supply is short of one Vgs of each type.

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------
XPcopy  vnt    vp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5   nf=2
+       ad=1.16   as=2.32   pd=8.58   ps=17.16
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

* Trimmed PMOS gate, 5 uA a finger at code 4
XPdist  vpt    vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5   nf=2
+       ad=1.16   as=2.32   pd=8.58   ps=17.16
XPstop2 vpt    pdb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* High-gain master
* ------------------------------------------------------------------------------
XPhg    hgsrc  vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=32    l=0.5   nf=8
+       ad=4.64   as=5.8    pd=34.32  ps=42.9
XPhgsw  bn_hg  hgoff  hgsrc  vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1
+       ad=1.16   as=1.16   pd=8.58   ps=8.58
XPbase  basesrc vpt   vdd    vdd  sky130_fd_pr__pfet_01v8  w=32    l=0.5   nf=8
+       ad=4.64   as=5.8    pd=34.32  ps=42.9
XPbasesw bn_hg pdi    basesrc vdd sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1
+       ad=1.16   as=1.16   pd=8.58   ps=8.58
* 16 fingers in all set the HG unit current (80 uA at tt). The base half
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
XPlg    bn_lg  vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=48    l=0.5   nf=12
+       ad=6.96   as=8.12   pd=51.48  ps=60.06
* 12 fingers set the LG unit current (60 uA a side at tt). It runs in both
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
XPcas   ncas   vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5   nf=2
+       ad=1.16   as=2.32   pd=8.58   ps=17.16
XNcas   ncas   ncas   shift  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58
* Quarter of the sink cascode at a quarter of the unit current
XRcas   shift  vss    vss         sky130_fd_pr__res_high_po  w=0.35  l=41
* I R holds the bottom device's drain 0.05 to 0.09 V above its Vdsat
XNcasoff ncas  pdi    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* VG replica
* ------------------------------------------------------------------------------
XPrep   vg     vpt    vdd    vdd  sky130_fd_pr__pfet_01v8  w=32    l=0.5   nf=8
+       ad=4.64   as=5.8    pd=34.32  ps=42.9
* One unit current, so the replica follows trim and corner with the sinks
XNrep   vg     vg     vsrep  vss  sky130_fd_pr__nfet_01v8  w=2.67  l=0.15  nf=1
+       ad=0.774  as=0.774  pd=5.92   ps=5.92
* One unit's share of the pair (80 um over 30 units), so the density matches
XRrep   vsrep  vss    vss         sky130_fd_pr__res_high_po  w=0.35  l=12.8
* Puts the replica source at 0.55 V at tt, the highest that leaves XPrep
* saturated at ss_hot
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
