* ==========================================================================
* lna_input.spice    Resistive-feedback current-reuse input stage
* ==========================================================================

.subckt lna_input VDD VSS RFIN OUT VBN VBP

* Input device, 11 uA/um for gm/Id near 14
XMN    NC    RFIN  VSS   VSS  sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=43.5  as=44.95 pd=317.4  ps=327.98

* Cascode, half width to keep drain capacitance off OUT
XMC    OUT   VCAS  NC    VSS  sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30
+ ad=21.75 as=23.2  pd=158.7  ps=169.28

* Current-reuse PMOS, minimum length for gm per capacitance
XMP    OUT   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 w=280 l=0.15 nf=56
+ ad=40.6  as=42.05 pd=296.24 ps=306.82

* Feedback resistor, 430 ohm
* Set for S11 at ff and 85 C, where the input turns capacitive.
XRF    OUT   RFIN  VSS        sky130_fd_pr__res_high_po w=2.85 l=2.5

* PMOS gate coupling, 4.1 pF
* The bottom plate faces PG, so its parasitic stays off RFIN.
XCC    RFIN  PG               sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* PMOS gate feed, 21 kohm
XRPG   PGB   PG    VSS        sky130_fd_pr__res_high_po w=0.35 l=20

* Current servo
* OUT rests at the input device's Vgs, so a 1/30 copy of the XMN and XMC
* stack with its gate on OUT carries 1/30 of the stage current. Its
* mirror, scaled 11/13, is balanced against nine VBN units at PGB, which
* sets 3.3 mA whatever the PMOS threshold and VDD. Don't replace it with a
* diode-connected PMOS replica, because its VSD differs from that of XMP
* by up to 0.4 V across corners and the current then moves by -18 to +34 %.
XRT    OUT   SG    VSS        sky130_fd_pr__res_high_po w=0.35 l=40
XMNM   SNC   SG    VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45  as=2.9   pd=10.58  ps=21.16
XMCM   SY    VCAS  SNC   VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
XMY    SY    SY    VDD   VDD  sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=13
+ ad=8.12  as=8.12  pd=60.06  ps=60.06
XMZ    PGB   SY    VDD   VDD  sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=11
+ ad=6.96  as=6.96  pd=51.48  ps=51.48
XMS    PGB   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=9
+ ad=2.9   as=2.9   pd=22.9   ps=22.9

* Cascode gate bias, 30 uA
* VCAS is the input device's Vgs, taken from a diode at its current
* density, plus 0.42 V across XRCB. NC then sits near 0.3 V, which leaves
* margin on XMN, on XMC and on the servo copy XMCM.
XMB    VCAS  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3
+ ad=2.32  as=2.32  pd=17.16  ps=17.16
XRCB   VCAS  NR    VSS        sky130_fd_pr__res_high_po w=0.35 l=14
XMD    NR    NR    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
+ ad=0.725 as=0.725 pd=5.58   ps=5.58
XCV    VCAS  VSS              sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends lna_input
