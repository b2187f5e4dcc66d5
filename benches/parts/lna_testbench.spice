* ==========================================================================
* lna_testbench.spice    LNA with reference, trim pins and RF ports
* ==========================================================================
* Port 1 (V1, node P1) drives RFIN through the board and bondwire, port 2
* terminates RFOUT.  Both are 50 ohm and noiseless in .noise, so inoise is
* referred to a noiseless source.  A drive part supplies VDD, the trim
* sources T4 to T0 and V1.

.include cells/lna_top.spice
.include benches/parts/rf_fixture.spice
.include benches/parts/cgm_reference.spice

.param code=16

* bias reference
XREF   VDD    0      IBIAS  cgm_reference

* trim pins, driven like fuse outputs through 1 kohm
RT4    T4     TRIM4  1k
RT3    T3     TRIM3  1k
RT2    T2     TRIM2  1k
RT1    T1     TRIM1  1k
RT0    T0     TRIM0  1k

* RF ports, every rail on the ideal supply, EN on VDD
XFIX   P1     RFIN   rf_fixture
XDUT   VDD    0      0      0      VDD    0      0      RFIN   RFOUT  IBIAS  VDD    TRIM4 TRIM3 TRIM2 TRIM1 TRIM0  GAIN  lna_top
V2     RFOUT  0      dc 0 ac 0 portnum 2 z0 50

* gain pin, tied to VDD through 0 V
* The low-gain bench sets gain_pin to 0 to pull GAIN to VSS, or alters
* VGAIN to step it in a transient.
.param gain_pin=1
VGAIN  GAIN   VDD    dc {vdd*(gain_pin-1)}

* operating point, the servo loop seeded
.include benches/parts/servo_seed.spice
