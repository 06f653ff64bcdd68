* ==============================================================================
* sinks.spice  Cascoded NMOS current sinks, two gain branches
* ==============================================================================

.subckt sinks sp sn bn_hg bn_lg ncas vss

* ------------------------------------------------------------------------------
* High-gain branch
* ------------------------------------------------------------------------------
XMhp   hp    bn_hg  vss  vss  sky130_fd_pr__nfet_01v8  w=60   l=1  nf=15
+      ad=9.28  as=9.28   pd=68.64  ps=68.64
XMhcp  sp    ncas   hp   vss  sky130_fd_pr__nfet_01v8  w=120  l=0.15  nf=30
+      ad=17.4  as=18.56  pd=8.7  ps=16.72
XMhn   hn    bn_hg  vss  vss  sky130_fd_pr__nfet_01v8  w=60   l=1  nf=15
+      ad=9.28  as=9.28   pd=68.64  ps=68.64
XMhcn  sn    ncas   hn   vss  sky130_fd_pr__nfet_01v8  w=120  l=0.15  nf=30
+      ad=17.4  as=18.56  pd=8.7  ps=16.72
* 15 units of the bias master (w=4 l=1) at 80 uA each. The bottom device's
* noise current lands straight on the input, so it runs at a high overdrive
* (about 0.3 V at tt) for a low gm, and the cascode keeps the rest of the stack.

* ------------------------------------------------------------------------------
* Low-gain branch
* ------------------------------------------------------------------------------
XMlp   lp    bn_lg  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1
+      ad=1.16  as=1.16  pd=8.58  ps=8.58
XMlcp  sp    ncas   lp   vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=1
+      ad=1.16  as=1.16  pd=8.58  ps=8.58
XMln   ln    bn_lg  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1
+      ad=1.16  as=1.16  pd=8.58  ps=8.58
XMlcn  sn    ncas   ln   vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=1
+      ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends
