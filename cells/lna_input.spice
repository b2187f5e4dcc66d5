* ==========================================================================
* lna_input.spice    Resistive-feedback current-reuse input stage
* ==========================================================================

.subckt lna_input VDD VSS RFIN OUT VBN VBP ENI ENB GAIN

* VBN is not used: the servo sets the current from XRS, not from IBIAS.
XSTAGE VDD   VSS   RFIN  OUT   SG    PGB   VCAS  VBP  GAINB  lna_input_stage
XSERVO VDD   VSS   SG    PGB   VCAS  ENI   ENB   GAIN lna_input_servo

* GAIN inverter
* Smallest round sizes. It only holds XMLG's 10 um gate, which is static.
XGP    GAINB GAIN  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58
XGN    GAINB GAIN  VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends lna_input

* ==========================================================================
* Amplifier, PMOS gate feed and cascode bias
* ==========================================================================

.subckt lna_input_stage VDD VSS RFIN OUT SG PGB VCAS VBP GAINB

* Input device, 11 uA/um for gm/Id near 14
XMN    NC    RFIN  VSS   VSS  sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=43.5  as=44.95 pd=317.4  ps=327.98

* Cascode, under half width to keep drain capacitance off OUT
* 135 um, which takes about the 5 fF of XMLG back off OUT. Each fF there
* lowers the S21 peak at ss_cold in the package by about 1.1 MHz, and
* half a code's step there is 3.4 MHz (design notes, 7.3).
XMC    OUT   VCAS  NC    VSS  sky130_fd_pr__nfet_01v8 w=135 l=0.15 nf=30
+ ad=19.575 as=20.88 pd=143.7 ps=153.28

* Current-reuse PMOS, 0.18 um
* Not minimum length, because the output conductance at 0.15 um rises by
* half at ff and 85 C and turns the input capacitive (design notes, 1.19).
XMP    OUT   PG    VDDI  VDDI sky130_fd_pr__pfet_01v8 w=280 l=0.18 nf=56
+ ad=40.6  as=42.05 pd=296.24 ps=306.82

* PMOS rail filter, 20 ohm and 20 pF to VSS
* XMP's source would carry supply ripple straight to OUT. Five 101 ohm
* units of the kit's 5.73 um width in parallel drop 50 to 100 mV at 2.6 to
* 5.1 mA, and the MIM holds VDDI to the stage's own ground.
XRI0   VDD   VDDI  VSS        sky130_fd_pr__res_high_po w=5.73 l=0.5
XRI1   VDD   VDDI  VSS        sky130_fd_pr__res_high_po w=5.73 l=0.5
XRI2   VDD   VDDI  VSS        sky130_fd_pr__res_high_po w=5.73 l=0.5
XRI3   VDD   VDDI  VSS        sky130_fd_pr__res_high_po w=5.73 l=0.5
XRI4   VDD   VDDI  VSS        sky130_fd_pr__res_high_po w=5.73 l=0.5
XCI    VDDI  VSS              sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* Feedback resistor, about 500 ohm
* Above the 430 ohm of the first match: the ESD diodes on RFIN, the rail
* filter and the follower's gate stopper cost 0.3 dB of NF at tt, and a
* longer RF takes back 0.2 dB of it for 2 dB of S11 (design notes, 1.23).
XRF    OUT   RFIN  VSS        sky130_fd_pr__res_high_po w=2.85 l=3.1

* Low-gain feedback, about 210 ohm across XRF with GAIN low
* RFIN and OUT sit near 0.75 V, so a 1.8 V gate leaves a plain NMOS
* little overdrive: at ss_cold a 10 um device read 1.05 kohm, the low-Vt
* device 340 ohm (166 ohm at tt). XMLG is the narrowest low-Vt switch
* that gives about 12 dB at tt with the mirror leg of lna_input_servo,
* because every fF on OUT lowers the S21 peak. Its drain, the smaller
* diffusion, faces OUT. Off, it puts about 5 fF on OUT and 5 fF on RFIN
* (schematic).
XMLG   OUT   GAINB NLG   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45  as=2.9   pd=10.58  ps=21.16
* two 101 ohm units, the kit's 5.73 um width at its shortest
* About a quarter of the branch, so that the step holds better over the
* corners than the switch alone.
XRLG0  NLG   RFIN  VSS        sky130_fd_pr__res_high_po w=5.73 l=0.5
XRLG1  NLG   RFIN  VSS        sky130_fd_pr__res_high_po w=5.73 l=0.5

* PMOS gate coupling, 4.1 pF
* The bottom plate faces PG, so its parasitic stays off RFIN.
XCC    RFIN  PG               sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* PMOS gate feed, 21 kohm
* With XCC it gives the servo its dominant pole and a zero near 1.8 MHz.
XRPG   PGB   PG    VSS        sky130_fd_pr__res_high_po w=0.35 l=20

* Servo sense filter, about 36 kohm
XRT    OUT   SG    VSS        sky130_fd_pr__res_high_po w=0.35 l=40

* Cascode gate bias, 30 uA
* VCAS is the input device's Vgs, taken from a diode at its current
* density, plus 0.42 V across XRCB. NC then sits near 0.3 V, which leaves
* margin on XMN, on XMC and on the servo's cascodes.
XMB    VCAS  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3
+ ad=2.32  as=2.32  pd=17.16  ps=17.16
XRCB   VCAS  NR    VSS        sky130_fd_pr__res_high_po w=0.35 l=14
XMD    NR    NR    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
+ ad=0.725 as=0.725 pd=5.58   ps=5.58
XCV    VCAS  VSS              sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends lna_input_stage

* ==========================================================================
* Constant-gm current servo
* ==========================================================================
* Two copies of the input device sit at OUT's DC level through XRT: XMNA at
* 1/30 of XMN and XMNB four times wider over XRS. The PMOS mirror drives PGB
* until both carry the same current, which holds the gm of XMNA near
* 1/XRS. XRS is drawn like XRF, so gm times RF of the stage stays put
* over the resistor corner, temperature and the reference current. A bias
* from IBIAS let gm fall as 1/R^2 and with the mobility when hot.

.subckt lna_input_servo VDD VSS SG PGB VCAS ENI ENB GAIN

* Sense copies, 1/30 and 4/30 of XMN
XMNA   SNA   SG    VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45  as=2.9   pd=10.58  ps=21.16
XMNB   SNB   SG    SB    VSS  sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8   as=7.25  pd=42.32  ps=52.9

* Degeneration, 0.71 kohm, same width as XRF
XRS    SB    VSS   VSS        sky130_fd_pr__res_high_po w=2.85 l=5

* Cascodes at VCAS, so both copies see the drain voltage of XMN
XMCA   SY    VCAS  SNA   VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
XMCB   PGB   VCAS  SNB   VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9   as=4.35  pd=21.16  ps=31.74

* PMOS mirror, 1:1, long for output resistance at PGB
XMY    SY    SY    VDD   VDD  sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=13
+ ad=8.12  as=8.12  pd=60.06  ps=60.06
XMZ    PGB   SY    VDD   VDD  sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=13
+ ad=8.12  as=8.12  pd=60.06  ps=60.06

* Low-gain mirror leg, 8 of XMZ's 4u/0.5u fingers
* With GAIN low XMNB must carry 21/13 of XMNA's current, which balances
* at a lower gm, and the stage's current falls from 3.1 to 1.4 mA at tt.
* That alone would raise the input resistance, and XMLG brings it back.
* More fingers lowered SG until the start-up's SU rose (0.68 V with 13
* fingers at ff_hot). With GAIN high XMZS is off and nothing is added in
* series with the servo, which keeps its figures (schematic).
XMZL   PGB   SY    NZ    VDD  sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8
+ ad=4.64  as=5.22  pd=36.64  ps=41.22
* switch, 4 um, about 20 mV of drop at the leg's current
XMZS   NZ    GAIN  VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16  as=1.16  pd=8.58   ps=8.58

* Start-up
* The servo also balances with no current: PGB at VDD, SG at VSS and RFIN
* floating on leakage, a state the ESD diodes' leakage can select (design
* notes, 1.21). While SG sits below XSUN's threshold, SU rises and
* XSU pulls PGB down; once the stage carries current SG is near 0.8 V, and
* XSUN holds SU within millivolts of VSS, so XSU is off.
* XSUP's gate on ENB shuts the path while EN is low, and EN rising opens
* it, so the same path wakes the servo.
* XSUP, 8 um long: a pull-up of about 3 uA that XSUN overrides at SG of
* 0.6 V at every corner.
XSUP   SU    ENB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XSUN, ten times XSUP's strength at SG of 0.6 V
XSUN   SU    SG    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58
* XSU, about 0.2 mA with SU at VDD, to pull PG down through XRPG quickly
XSU    PGB   SU    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58

* Power-down
* EN low parks the servo in its zero-current state.
* XOPG, PGB and through XRPG the PMOS gate PG to VDD; smallest device at
* 0.5 um, since it carries no current once PGB is there
XOPG   PGB   ENI   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XOSG, SG and through XRT and XRF the stage's OUT and RFIN to VSS, which
* would float on leakage; as XOPG
XOSG   SG    ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XOSU, SU to VSS with XSUP off, so XSU stays off; as XOPG
XOSU   SU    ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lna_input_servo
