* ==========================================================================
* lna_buffer.spice    Source follower into 50 ohm, own rails
* ==========================================================================

.subckt lna_buffer VDDO VSSO X RFOUT VBN

* follower, gm about 40 mS at 3 mA
XMF    VDDO  X     SRC   VSSO sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38

* current sink, 300 unit fingers
XMS    SRC   VBNO  VSSO  VSSO sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=300
+ ad=87.0 as=87.58 pd=687 ps=691.58

* sink gate filter, 20 kohm and 5 pF, about 1.6 MHz
* The sink's gate must be bypassed to VSSO, not to the VSS of lna_bias,
* because its 2.5 pF of gate-source capacitance otherwise returns output
* current through the input side's ground wire and K falls below 1 near
* 7 GHz in a package.
XRBN   VBN   VBNO  VSSO       sky130_fd_pr__res_high_po w=0.35 l=20
XCBN   VBNO  VSSO             sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* output coupling, 10 pF
XCO    RFOUT SRC              sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

.ends lna_buffer
