* ==========================================================================
* lna_decap.spice    Damped decoupling of one rail pair
* ==========================================================================

.subckt lna_decap VP VN

* high-frequency part, 20 pF MIM, undamped
* Holds the rail near 2.3 ohm at 2.44 GHz.  It is drawn over the MOS bulk
* part (about 160 by 160 um), so it costs no area of its own.
XCHF   VP    VN             sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bulk part, eight units of 25 pF behind 25 ohm
* Together 200 pF behind 3.2 ohm, close to the 2.3 ohm characteristic
* impedance of the 1.2 nH rail loop (supply plus ground wire) with 220 pF,
* so the loop's resonances between 0.3 and 1 GHz are damped.  Each unit is
* an NMOS capacitor in inversion behind four 101 ohm res_high_po of the
* kit's 5.73 um width.  A unit is 800 um wide because the kit's model has
* no bin for a single device much above 1000 um.

XRB00  VP    B0    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB01  VP    B0    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB02  VP    B0    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB03  VP    B0    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XMB0   VN    B0    VN    VN  sky130_fd_pr__nfet_01v8 w=800 l=4 nf=160
+ ad=116 as=117.45 pd=846.4 ps=856.98

XRB10  VP    B1    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB11  VP    B1    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB12  VP    B1    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB13  VP    B1    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XMB1   VN    B1    VN    VN  sky130_fd_pr__nfet_01v8 w=800 l=4 nf=160
+ ad=116 as=117.45 pd=846.4 ps=856.98

XRB20  VP    B2    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB21  VP    B2    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB22  VP    B2    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB23  VP    B2    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XMB2   VN    B2    VN    VN  sky130_fd_pr__nfet_01v8 w=800 l=4 nf=160
+ ad=116 as=117.45 pd=846.4 ps=856.98

XRB30  VP    B3    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB31  VP    B3    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB32  VP    B3    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB33  VP    B3    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XMB3   VN    B3    VN    VN  sky130_fd_pr__nfet_01v8 w=800 l=4 nf=160
+ ad=116 as=117.45 pd=846.4 ps=856.98

XRB40  VP    B4    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB41  VP    B4    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB42  VP    B4    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB43  VP    B4    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XMB4   VN    B4    VN    VN  sky130_fd_pr__nfet_01v8 w=800 l=4 nf=160
+ ad=116 as=117.45 pd=846.4 ps=856.98

XRB50  VP    B5    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB51  VP    B5    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB52  VP    B5    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB53  VP    B5    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XMB5   VN    B5    VN    VN  sky130_fd_pr__nfet_01v8 w=800 l=4 nf=160
+ ad=116 as=117.45 pd=846.4 ps=856.98

XRB60  VP    B6    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB61  VP    B6    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB62  VP    B6    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB63  VP    B6    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XMB6   VN    B6    VN    VN  sky130_fd_pr__nfet_01v8 w=800 l=4 nf=160
+ ad=116 as=117.45 pd=846.4 ps=856.98

XRB70  VP    B7    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB71  VP    B7    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB72  VP    B7    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XRB73  VP    B7    VN    sky130_fd_pr__res_high_po w=5.73 l=0.5
XMB7   VN    B7    VN    VN  sky130_fd_pr__nfet_01v8 w=800 l=4 nf=160
+ ad=116 as=117.45 pd=846.4 ps=856.98

.ends lna_decap
