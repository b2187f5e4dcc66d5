* ==========================================================================
* enable_testbench.spice    LNA with EN driven and its supplies apart
* ==========================================================================
* The LNA as in the sparam testbench, with EN on a node of its own. The
* reference runs from VREF and feeds IBIAS through VIBIAS, so VDD, VDDO and
* VIBIAS carry only what the LNA draws. A drive part supplies VDD, VDDO,
* VREF, EN and the trim sources T4 to T0, and the bench adds port 1 (V1).

.include cells/lna_top.spice
.include benches/parts/rf_fixture.spice
.include benches/parts/cgm_reference.spice

.param code=16

* bias reference, its current into IBIAS read by VIBIAS
XREF   VREF   0      IREF   cgm_reference
VIBIAS IREF   IBIAS  0

* trim pins, driven like fuse outputs through 1 kohm
RT4    T4     TRIM4  1k
RT3    T3     TRIM3  1k
RT2    T2     TRIM2  1k
RT1    T1     TRIM1  1k
RT0    T0     TRIM0  1k

* RF ports, every ground on the ideal ground
XFIX   P1     RFIN   rf_fixture
XDUT   VDD    0      0      0      VDDO   0      0      RFIN   RFOUT  IBIAS  EN     TRIM4 TRIM3 TRIM2 TRIM1 TRIM0  VDD    lna_top
V2     RFOUT  0      dc 0 ac 0 portnum 2 z0 50

* operating point, the servo loop seeded
.include benches/parts/servo_seed.spice
