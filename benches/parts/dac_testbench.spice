* ==========================================================================
* dac_testbench.spice    Trim DAC output current at a held VBPL
* ==========================================================================
* VBPL is held at its typical level, so the VBPL diode inside lna_dac
* carries the same current at every code and the change of the current
* from VHOLD is the change of the current into the diode.

.include cells/lna_bias.spice
.include benches/parts/cgm_reference.spice

.param code=0 vbpl_hold=0.64

XREF   VDD    0      IBIAS  cgm_reference
XBIAS  VDD    0      IBIAS  VBN    VBP    lna_bias

RT4    T4     TRIM4  1k
RT3    T3     TRIM3  1k
RT2    T2     TRIM2  1k
RT1    T1     TRIM1  1k
RT0    T0     TRIM0  1k

XDAC   VDD    0      VBN    TRIM4  TRIM3  TRIM2  TRIM1  TRIM0  VBPL  lna_dac
VHOLD  VBPL   0      {vbpl_hold}
