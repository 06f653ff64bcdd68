* ==============================================================================
* sinks.spice  Cascoded NMOS current sinks, two gain branches
* ==============================================================================

.subckt sinks sp sn bn_hg bn_lg ncas vss

* ------------------------------------------------------------------------------
* High-gain branch
* ------------------------------------------------------------------------------
XMhp   hp    bn_hg  vss  vss  sky130_fd_pr__nfet_01v8  w=120  l=1  nf=30
+      ad=17.4  as=18.56  pd=8.7  ps=16.72
XMhcp  sp    ncas   hp   vss  sky130_fd_pr__nfet_01v8  w=120  l=0.15  nf=30
+      ad=17.4  as=18.56  pd=8.7  ps=16.72
XMhn   hn    bn_hg  vss  vss  sky130_fd_pr__nfet_01v8  w=120  l=1  nf=30
+      ad=17.4  as=18.56  pd=8.7  ps=16.72
XMhcn  sn    ncas   hn   vss  sky130_fd_pr__nfet_01v8  w=120  l=0.15  nf=30
+      ad=17.4  as=18.56  pd=8.7  ps=16.72
* 30 units of the bias master (w=4 l=1); L of 1 um keeps gm of the sink low,
* because its noise current lands straight on the input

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
