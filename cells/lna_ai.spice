* ==========================================================================
* lna_ai.spice    Gyrator active inductor loading node X
* ==========================================================================

.subckt lna_ai VDD VSS X VBPL

* loss PMOS, triode, gate on the trim rail
* Same 4u/0.2u finger as the VBPL diode, so the loss follows the DAC current.
XMLA   X     VBPL  VDD   VDD sky130_fd_pr__pfet_01v8 w=80 l=0.2 nf=20
+ ad=11.6 as=12.76 pd=85.8 ps=94.38
XMLB   XB    VBPL  VDD   VDD sky130_fd_pr__pfet_01v8 w=80 l=0.2 nf=20
+ ad=11.6 as=12.76 pd=85.8 ps=94.38

* fixed loss share, 370 ohm
* The triode conductance grows faster with the DAC current than gm does,
* so a poly share in parallel keeps G/gm near flat over the code range.
* The two together keep G/gm above 1 at code 0 at fs, 1.9 V, -20 C, where
* it is smallest (design notes, 3.9).
XRLA   VDD   X     VSS   sky130_fd_pr__res_high_po w=2.85 l=2.1
XRLB   VDD   XB    VSS   sky130_fd_pr__res_high_po w=2.85 l=2.1

* cross pair, negative conductance at X and XB
* L of 0.5 um keeps gm close to square law, so the trim span stays wide.
XMXA   X     GXA   SA    VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32
XMXB   XB    GXB   SB    VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32

* sense pair, cancels the source conductance and sinks the tail current
* Equal to the cross pair, so the source nodes are left as the gyrator
* capacitance. 36 um gives Vov of 0.14 V at ss, -20 C, code 0.
XMSA   SA    GSA   VSS   VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSB   SB    GSB   VSS   VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32

* coupling, 1.8 pF, bottom plate on the driving node
* Large against the 0.1 pF gate, so the divider costs little gm.
XCXA   GXA   XB          sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCXB   GXB   X           sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSA   GSA   SB          sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSB   GSB   SA          sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias, 23 kohm
XRXA   GXA   VDD   VSS   sky130_fd_pr__res_high_po w=0.35 l=22
XRXB   GXB   VDD   VSS   sky130_fd_pr__res_high_po w=0.35 l=22
XRSA   GSA   NT    VSS   sky130_fd_pr__res_high_po w=0.35 l=22
XRSB   GSB   NT    VSS   sky130_fd_pr__res_high_po w=0.35 l=22

* port capacitance
* 3 um, the smallest MIM that the layout draws clean, because the drawn
* bottom plates and wiring already put 62 fF on X and 37 fF on SA.
XCPA   X     VSS         sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCPB   XB    VSS         sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* tail mirror, 6.8 times the DAC current per side
* Centres the trim range on the drawn load (design notes, 1.17 and 1.22).
XMPM   NT    VBPL  VDD   VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNT   NT    NT    VSS   VSS sky130_fd_pr__nfet_01v8 w=5.3 l=0.5 nf=1
+ ad=1.537 as=1.537 pd=11.18 ps=11.18

.ends lna_ai
