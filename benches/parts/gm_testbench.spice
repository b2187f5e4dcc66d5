* ==========================================================================
* gm_testbench.spice    Input stage and gain stage into a held X
* ==========================================================================
* Port 1 drives RFIN through the board and bondwire.  X is held at DC by
* VX, whose current is the short-circuit current of lna_gain into X.  A
* drive part supplies VDD and V1.

.include benches/parts/rf_fixture.spice
.include benches/parts/cgm_reference.spice

.param code=16

* bias reference
XREF   VDD    0      IBIAS  cgm_reference
XBIAS  VDD    0      IBIAS  VBN    VBP    lna_bias

* blocks ahead of X, as in lna_top
XFIX   P1     RFIN   rf_fixture
* enabled and at full gain, ENI high, ENB low and GAIN high
XIN    VDD    0      RFIN   STAGE1 VBN    VBP    VDD    0      VDD    lna_input
XGAIN  VDD    0      STAGE1 X      VBN    VBP    lna_gain
CWIN   RFIN   0      15f
CWS1   STAGE1 0      15f
VX     X      0      dc 0.9
