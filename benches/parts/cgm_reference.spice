* ==========================================================================
* cgm_reference.spice    Constant-gm bias reference feeding IBIAS
* ==========================================================================
* A beta multiplier on a res_high_po resistor, so its output current holds
* the gm of an NMOS at 1/RS over process and temperature.  It stands for
* the chip's own reference and is not part of the IP.

.subckt cgm_reference VDD VSS IOUT

* NMOS pair, 1:4
XMN1   A     A     VSS   VSS sky130_fd_pr__nfet_01v8 w=4  l=1 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMN2   B     A     RS    VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8
+ ad=2.32 as=2.90 pd=20.64 ps=25.80
XRS    RS    VSS   VSS   sky130_fd_pr__res_high_po w=1 l=12.7

* PMOS mirror and output, 20 uA
XMP1   A     B     VDD   VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XMP2   B     B     VDD   VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XMP3   IOUT  B     VDD   VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XCB    B     VDD         sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up
* With A low the weak PMOS lifts S and XMST pulls B to ground, which turns
* the mirror on.  Once A rises XMSN holds S low.  XMST must not tie B to A:
* at ss, 1.7 V and -20 C that short held the loop at 1 uA.
XMSP   S     VSS   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN   S     A     VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMST   B     S     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends cgm_reference
