* ==========================================================================
* lna_buffer.spice    Source follower into 50 ohm, own rails
* ==========================================================================

.subckt lna_buffer VDDO VSSO X RFOUT VBN

* follower, gm about 30 mS at 3 mA
* No wider: its gate capacitance loads X and pulls the S21 peak down
* (design notes, 1.22).
XMF    VDDO  GATE  SRC   VSSO sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 as=9.57 pd=63.48 ps=69.83

* gate stopper, about 150 ohm
* With its gate held at X, the follower is a common-gate stage from RFOUT
* to VDDO, and the bondwires of VDDO and VSSO with the sink's and the
* pad's capacitance to VSSO close a loop that shows a negative resistance
* at RFOUT from 8 to 20 GHz.  The resistor lets the gate follow the source
* through Cgs above about 7 GHz. Its noise sits at X: 200 ohm cost
* 0.08 dB of NF at tt, and 100 ohm kept K above 1 only to 0.8 nH of
* ground wire at ff_hot (design notes, 1.23).
XRG    X     GATE  VSSO       sky130_fd_pr__res_high_po w=3.8 l=0.5

* current sink, 300 unit fingers
XMS    SRC   VBNO  VSSO  VSSO sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=300
+ ad=87.0 as=87.58 pd=687 ps=691.58

* sink gate filter, 10 kohm and 1 pF to VSSO
* The sink's gate is bypassed to VSSO, not to the VSS of lna_bias, because
* its 2.5 pF of gate-source capacitance would return output current
* through the input side's ground wire.  The bypass is kept small because
* the whole VBN tree charges through the 40 kohm of lna_bias (design notes,
* 4.2).
XRBN   VBN   VBNO  VSSO       sky130_fd_pr__res_high_po w=0.35 l=10
XCBN   VBNO  VSSO             sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* drain bypass, 20 pF behind 2 ohm to VSSO
* The rail's decoupling returns on VSSDO, so the follower's own RF current
* gets a short loop to VSSO here. The resistor damps that loop with the
* VDDO wire, and keeps most of a VDDO ripple's current on VSSDO.
XCDO   VDDO  NDO              sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRDO   NDO   VSSO             sky130_fd_pr__res_generic_po w=24 l=1

* output coupling, 10 pF
XCO    RFOUT SRC              sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

.ends lna_buffer
