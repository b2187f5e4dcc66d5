* ==========================================================================
* ai_testbench.spice    Active inductor and DAC loaded as in the chain
* ==========================================================================
* Port 1 drives the gain stage's input from 50 ohm, port 2 terminates the
* follower.  A drive part supplies VDD, the trim sources T4 to T0 and V1.

.include cells/lna_bias.spice
.include cells/lna_trim_bias.spice
.include cells/lna_gain.spice
.include cells/lna_buffer.spice
.include benches/parts/cgm_reference.spice

.param code=16

* bias reference
XREF   VDD    0      IBIAS  cgm_reference
XBIAS  VDD    0      IBIAS  VBN    VBP    lna_bias

* trim pins, driven like fuse outputs through 1 kohm
RT4    T4     TRIM4  1k
RT3    T3     TRIM3  1k
RT2    T2     TRIM2  1k
RT1    T1     TRIM1  1k
RT0    T0     TRIM0  1k

* blocks around X, as in lna_top
XTB    VDD    0      VBP    VBND   lna_trim_bias
XDAC   VDD    0      VBND   TRIM4  TRIM3  TRIM2  TRIM1  TRIM0  VBPL  lna_dac
XAI    VDD    0      X      VBPL   lna_ai
XGAIN  VDD    0      P1     X      VBN    VBP    lna_gain
XBUF   VDD    0      X      RFOUT  VBN    lna_buffer
CWX    X      0      20f
V2     RFOUT  0      dc 0 ac 0 portnum 2 z0 50
