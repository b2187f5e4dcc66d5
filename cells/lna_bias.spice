* ==========================================================================
* lna_bias.spice    Bias rails VBN and VBP from IBIAS
* ==========================================================================
* Unit devices: NMOS finger 2u/0.5u and PMOS finger 4u/0.5u, 10 uA each.
* Every fixed current source in the IP is a whole number of these fingers.

.subckt lna_bias VDD VSS IBIAS VBN VBP

* NMOS reference diode, 20 uA
XMNB   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* PMOS leg, 20 uA
XMNP   VBPD  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPB   VBPD  VBPD  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* RC filters, about 1 MHz
* The diodes' noise is mirrored up by ratios of 100 or more into the RF
* devices, so both rails are filtered before they leave the block.
XRN    IBIAS VBN  VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCN    VBN   VSS      sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRP    VBPD  VBP  VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCP    VBP   VDD      sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends lna_bias
