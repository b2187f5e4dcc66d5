* ==========================================================================
* lna_enable.spice    EN buffers and power-down switches of the bias rails
* ==========================================================================
* The rails' switches sit here, not in the blocks that drive the rails, so
* those blocks keep their pins and the drawn lna_ai and lna_dac their
* layouts.

.subckt lna_enable VDD VSS EN ENB ENI IBIAS IBIASD VBP VBND VBPL

* ---------------------------------------------------------------- EN buffers
* Two inverters, so the pin loads one gate and every switch sees the IP's
* own rails: a pin driven from another 1.8 V domain could leave a PMOS
* switch's gate up to 0.2 V below VDD, and that switch leaking.
* minimum length, PMOS twice the NMOS, as the DAC's switch drivers
XMIP1  ENB   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1  ENB   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2  ENI   ENB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN2  ENI   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- IBIAS switch
* In series with the reference diode of lna_bias, so the pin takes no
* current with EN low while the chip's reference stays on.
* 8u/0.15u: its source sits on the diode at 0.78 V, so at ss_cold only
* 0.9 V drives its gate. It drops 25 mV there at 14.5 uA and 6 mV at
* ff_hot, and leaks 0.7 nA from the pin with EN low at ff_hot (schematic).
XMSW   IBIAS ENI   IBIASD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---------------------------------------------------------------- rail pulls
* Each holds a rail where every device on it is cut: VBN low through the
* filter of lna_bias, VBP and VBPL at VDD, VBND low.
* smallest device at 0.5 um, which carries no current once its rail is
* there and leaks little onto the rail with EN high
XMOI   IBIASD ENB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP   VBP   ENI   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOD   VBND  ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOL   VBPL  ENI   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lna_enable
