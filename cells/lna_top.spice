* ==========================================================================
* lna_top.spice    2.44 GHz inductorless LNA, top level
* ==========================================================================

.subckt lna_top VDD VSS VSSI VSSD VDDO VSSO VSSDO RFIN RFOUT IBIAS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GAIN

* blocks
XEN    VDD VSS EN ENB ENI IBIAS IBIASD VBP VBND VBPL lna_enable
XBIAS  VDD VSS IBIASD VBN VBP                      lna_bias
XIN    VDD VSSI RFIN STAGE1 VBN VBP ENI ENB GAIN   lna_input
XGAIN  VDD VSS STAGE1 X VBN VBP                    lna_gain
XAI    VDD VSS X VBPL                              lna_ai
XTB    VDD VSS VBP VBND                          lna_trim_bias
XDAC   VDD VSS VBND TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPL lna_dac
XBUF   VDDO VSSO X RFOUT VBN                       lna_buffer

* rail decoupling, one instance a rail, each on a ground pin of its own
* A supply ripple's current then lifts neither the ground under the input
* and gain stages nor VSSO, to which the output is referred, and the two
* sides share no return (design notes, 4.6 and 4.9).
XDEC   VDD  VSSD                                   lna_decap
XDECO  VDDO VSSDO                                  lna_decap

* pin diodes, rail clamps and ground links
XESD   VDD VSS VSSI VSSD VDDO VSSO VSSDO RFIN RFOUT lna_esd

* estimated wire loads
* Routes of 50 to 150 um on metal 2 to 4 at about 0.1 fF/um, with the
* MIM bottom plates of the couplings on the stage side.
CWIN   RFIN   VSSI 15f
CWS1   STAGE1 VSS  15f
CWX    X      VSS  20f
CWOUT  RFOUT  VSSO 20f

.ends lna_top
