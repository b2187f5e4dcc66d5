* ==========================================================================
* lna_gain.spice    Common-source gain stage driving X
* ==========================================================================

.subckt lna_gain VDD VSS IN X VBN VBP

* input coupling and gate bias
XCIN   IN    GATE       sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRG    GATE  VG    VSS  sky130_fd_pr__res_high_po  w=0.35 l=23

* replica finger, 100 uA
* One 2u/0.15u finger of the amplifier, so the 1:24 ratio needs no
* narrow or long device that would track thresholds differently.
XMPR   VG    VBP   VDD  VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10
+ ad=5.80 as=6.96 pd=42.9 ps=51.48
XMND   VG    VG    VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier, 24 fingers, 2.4 mA
* Twice the planned current: the gain ahead of the active inductor sets
* how much of its noise reaches the output.
XMA    DRAIN GATE  VSS  VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24
+ ad=6.96 as=7.54 pd=54.96 ps=59.54

* drain load, 390 ohm, drain near 0.9 V
* A resistor keeps the drain DC defined, and X has no room for this current.
XRD    VDD   DRAIN VSS  sky130_fd_pr__res_high_po  w=4 l=3.6

* output coupling into X, top plate on X
XCOUT  X     DRAIN      sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends lna_gain
