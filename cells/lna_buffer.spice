* ==========================================================================
* lna_buffer.spice    Source follower into 50 ohm
* ==========================================================================

.subckt lna_buffer VDD VSS X RFOUT VBN

* follower, gm about 40 mS at 3 mA
XMF    VDD   X     SRC  VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38

* current sink, 300 unit fingers
XMS    SRC   VBN   VSS  VSS sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=300
+ ad=87.0 as=87.58 pd=687 ps=691.58

* output coupling, 10 pF
XCO    RFOUT SRC        sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

.ends lna_buffer
