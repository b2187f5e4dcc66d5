* ==========================================================================
* lna_trim_bias.spice    Gate rail of the trim DAC's unit sources
* ==========================================================================

.subckt lna_trim_bias VDD VSS VBP VBND

* PMOS source, eight 4u/0.5u fingers, 80 uA
XMPD   VBNDD VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8
+ ad=4.64 as=5.22 pd=36.64 ps=41.22

* NMOS diode, six 2u/0.5u fingers
* 4/3 of VBN's current density, so a DAC unit carries 4 uA and the 32
* codes reach the S21 peak at ss in the package with codes to spare
* (design notes, 1.22).
XMND   VBNDD VBNDD VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6
+ ad=1.74 as=2.03 pd=13.74 ps=16.03

* RC filter, about 1 MHz, as VBN's
XRND   VBNDD VBND  VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCND   VBND  VSS       sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends lna_trim_bias
