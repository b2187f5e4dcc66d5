* ==========================================================================
* buffer_testbench.spice    Follower alone, X driven from a stiff tone
* ==========================================================================
* X is held at x_dc, its level in the chain, above port 1 (node P1),
* whose source drives only the follower's gate. RFOUT carries its pad
* diodes and a 50 ohm load. A drive part supplies VDD and V1, and code
* only feeds its trim sources.

.include cells/lna_buffer.spice
.include cells/lna_bias.spice
.include cells/lna_esd.spice
.include benches/parts/cgm_reference.spice

.param x_dc=1.2 code=16

* bias
XREF   VDD    0      IBIAS  cgm_reference
XBIAS  VDD    0      IBIAS  VBN    VBP    lna_bias

* drive at X
VXDC   X      P1     {x_dc}

* follower, pin diodes and port
XBUF   VDD    0      X      RFOUT  VBN    lna_buffer
XESD   VDD    0      0      0      VDD    0      0      RFIN   RFOUT  lna_esd
RBI    RFIN   0      50
CWOUT  RFOUT  0      20f
ROUT   RFOUT  0      50
