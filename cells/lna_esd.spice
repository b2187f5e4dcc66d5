* ==========================================================================
* lna_esd.spice    Pin diodes, rail clamps and ground links
* ==========================================================================

.subckt lna_esd VDD VSS VSSI VSSD VDDO VSSO VSSDO RFIN RFOUT

* Every diode takes rs_int=0, as in the kit's _esd diode cells. The plain
* diodes' sub-nanohm series resistance adds an internal node that leaves
* the whole chain's matrix ill-conditioned (design notes, 6.1).

* RFIN diodes, one 1 x 50 um strip a side
* The strip of the kit's sky130_ef_io__analog_minesd_pad, in the 05v5
* diodes of the 1.8 V core. The five strips a side of its analog ESD pad
* put 0.44 pF on RFIN against the 0.15 pF share of the input match, and
* their second harmonic under the transmit tone was 0.62 mA.
XDIP   RFIN  VDD    sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=102 rs_int=0
XDIN   VSSI  RFIN   sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=102 rs_int=0

* RFOUT diodes, one strip a side, on the follower's own rails
* Kept to RFIN's size because the follower's S22 and the loop through
* the output's ground above 10 GHz both see their capacitance.
* The diode to VSSO is a P+ strip on VSSO in an n-well on RFOUT, as the
* kit's ground links are: the 50 ohm port holds RFOUT at 0 V, so it is
* forward-biased by the output swing, and the N+ diode's sidewall
* (php 0.2 V) past 0.1 V stopped the compression transient (design
* notes, 6.3). Its n-well to the substrate is a second diode the same way.
XDOP   RFOUT VDDO   sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=102 rs_int=0
XDON   VSSO  RFOUT  sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=102 rs_int=0

* RFOUT's DC path, 23 kohm to VSSO
* The pad sits between the board's DC block and XCO, so without it only
* the diodes' leakage would set its level. 23 kohm is 460 times the load
* and carries nA of the diodes' leakage.
XRB    RFOUT VSSO   VSSO   sky130_fd_pr__res_high_po w=0.35 l=22

* rail clamps, gate-grounded, 32 fingers of 40.31 um
* An NMOS and not a reverse diode, because the kit's 05v5 diodes break
* down near 12 V, well past the thin oxide. Its drain junction takes the
* other polarity. 1290 um is the width of the NMOS clamp in the kit's
* 1.8 V ground pad (sky130_fd_io__top_ground_lvc_wpad, 1262 um). The
* fingers are at the width that the model is characterised for. ngspice
* passes m=32 to the kit cell's one MOSFET: on its own at tt its drain
* leakage and capacitance at 1.8 V read 32 times those of m=1, and the
* model has no mismatch terms, so one draw for 32 copies loses nothing
* (design notes, 6.4).
XCL    VDD   VSS   VSS   VSS  sky130_fd_pr__esd_nfet_01v8 w=40.31 l=0.165 nf=1 m=32
+ ad=80.62 as=11.69 pd=84.62 ps=81.2
XCLO   VDDO  VSSO  VSSO  VSSO sky130_fd_pr__esd_nfet_01v8 w=40.31 l=0.165 nf=1 m=32
+ ad=80.62 as=11.69 pd=84.62 ps=81.2

* ground links, back-to-back, as sky130_fd_io__gnd2gnd_120x2_lv_isosub
XGI1   VSS   VSSI   sky130_fd_pr__diode_pd2nw_05v5 area=90 perim=132 rs_int=0
XGI2   VSSI  VSS    sky130_fd_pr__diode_pd2nw_05v5 area=90 perim=132 rs_int=0
XGD1   VSS   VSSD   sky130_fd_pr__diode_pd2nw_05v5 area=90 perim=132 rs_int=0
XGD2   VSSD  VSS    sky130_fd_pr__diode_pd2nw_05v5 area=90 perim=132 rs_int=0
XGO1   VSS   VSSO   sky130_fd_pr__diode_pd2nw_05v5 area=90 perim=132 rs_int=0
XGO2   VSSO  VSS    sky130_fd_pr__diode_pd2nw_05v5 area=90 perim=132 rs_int=0

* output decoupling's ground to VSSO, beside XCLO
XGE1   VSSO  VSSDO  sky130_fd_pr__diode_pd2nw_05v5 area=90 perim=132 rs_int=0
XGE2   VSSDO VSSO   sky130_fd_pr__diode_pd2nw_05v5 area=90 perim=132 rs_int=0

.ends lna_esd
