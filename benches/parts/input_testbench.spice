* ==========================================================================
* input_testbench.spice    Input stage alone into the gain stage
* ==========================================================================
* Port 1 (node P1) drives RFIN through the board and bondwire. RX and CX
* stand in for the active inductor and follower at X, as in the lna_input
* block bench. A drive part supplies VDD and V1, and code only feeds its
* trim sources.

.include cells/lna_input.spice
.include cells/lna_gain.spice
.include cells/lna_bias.spice
.include cells/lna_esd.spice
.include benches/parts/rf_fixture.spice
.include benches/parts/cgm_reference.spice

.param gain_pin=1 code=16

* bias and gain pin
VGAIN  GAIN   VDD    dc {vdd*(gain_pin-1)}
XREF   VDD    0      IBIAS  cgm_reference
XBIAS  VDD    0      IBIAS  VBN    VBP    lna_bias

* fixture
XFIX   P1     RFIN   rf_fixture

* input stage, enabled, and its pin diodes
XIN    VDD    0      RFIN   STAGE1 VBN    VBP    VDD    0      GAIN   lna_input
XESD   VDD    0      0      0      VDD    0      0      RFIN   RFOUT  lna_esd
CWIN   RFIN   0      15f
CWS1   STAGE1 0      15f
RBO    RFOUT  0      50

* load
XGAIN  VDD    0      STAGE1 X      VBN    VBP    lna_gain
RX     VDD    X      200
CX     X      0      0.5p

* operating point, the servo loop seeded as in servo_seed.spice
.nodeset v(xin.pgb)={vdd-1.11} v(xin.xstage.pg)={vdd-1.11} v(xin.sg)=0.8
.nodeset v(xin.xservo.sb)=0.07 v(xin.xservo.sna)=0.28 v(xin.xservo.snb)=0.36
.nodeset v(xin.xservo.su)=0.02 v(xin.xservo.sy)={vdd-1.12}
