* ==========================================================================
* package.spice    LNA behind its supply and ground bondwires
* ==========================================================================
* The supply source and both 50 ohm ports sit on the board's ground (0).
* Everything that is on the chip (the pads, the bias reference and the
* fuse outputs on the trim pins) sits on the die's rails.  V1 carries the
* kick of the ringdown measurements, as in drive_kick.spice.

.include cells/lna_top.spice
.include benches/parts/rf_fixture.spice
.include benches/parts/cgm_reference.spice

* ---------------------------------------------------------------- wires
* Each wire has Q of 30 at 2.44 GHz, as RFIN's bondwire.
.param code=16
.param supply_nh=1 ground_nh=0.2
.param wire_q=30 wire_hz=2.44e9 two_pi=6.283185307
.param supply_ohm={two_pi*wire_hz*supply_nh*1e-9/wire_q}
.param ground_ohm={two_pi*wire_hz*ground_nh*1e-9/wire_q}

* ---------------------------------------------------------------- board
VDD    VDD    0      {vdd}
V1     P1     0      dc 0 ac 1 pulse(0 20m 1n 20p 20p 60p 1) portnum 1 z0 50
V2     P2     0      dc 0 ac 0 portnum 2 z0 50

* supply ripple, one source a supply pin, 1 V when the bench alters acmag
VRIP   BVDD   VDD    dc 0 ac 0
VRIPO  BVDDO  VDD    dc 0 ac 0

* ---------------------------------------------------------------- bondwires
LVDD   BVDD     WVDD      {supply_nh*1e-9}
RVDD   WVDD     DIE_VDD   {supply_ohm}
LVDDO  BVDDO    WVDDO     {supply_nh*1e-9}
RVDDO  WVDDO    DIE_VDDO  {supply_ohm}
LVSS   DIE_VSS  WVSS      {ground_nh*1e-9}
RVSS   WVSS     0         {ground_ohm}
LVSSO  DIE_VSSO WVSSO     {ground_nh*1e-9}
RVSSO  WVSSO    0         {ground_ohm}
LVSSI  DIE_VSSI WVSSI     {ground_nh*1e-9}
RVSSI  WVSSI    0         {ground_ohm}
LVSSD  DIE_VSSD WVSSD     {ground_nh*1e-9}
RVSSD  WVSSD    0         {ground_ohm}
LVSSDO DIE_VSSDO WVSSDO   {ground_nh*1e-9}
RVSSDO WVSSDO   0         {ground_ohm}

* ---------------------------------------------------------------- substrate
* The five grounds tap one p-substrate, so these are paths that the
* bondwires do not show. Each is the p-well's 4.4 kohm/sq (the kit's Magic
* extraction rules) across the gap between two tap rings, in a floorplan
* of one 120 um row: lna_input, lna_bias with lna_gain, lna_ai, lna_dac
* and lna_buffer, 20 um apart, with the VSSD decoupling under the input
* and gain stages and the VSSO decoupling under the follower. The bulk
* below the p-well is not in the kit and can only lower them, so the
* package sweep repeats the bench at 0.1 and 10 times.
.param substrate_scale=1

* input stage to gain stage, 120 um facing
RSUBI  DIE_VSS  DIE_VSSI  {733*substrate_scale}
* DAC to follower, 120 um facing
RSUBO  DIE_VSS  DIE_VSSO  {733*substrate_scale}
* gain stage to the decoupling below it, 60 um facing
RSUBD  DIE_VSS  DIE_VSSD  {1467*substrate_scale}
* input stage to the decoupling below it, 100 um facing
RSUBID DIE_VSSI DIE_VSSD  {880*substrate_scale}
* follower to the decoupling below it, 100 um facing
RSUBOD DIE_VSSO DIE_VSSDO {880*substrate_scale}

* ---------------------------------------------------------------- die
* bias reference
XREF   DIE_VDD  DIE_VSS  IBIAS  cgm_reference

* fuse outputs, a one follows the die's VDD and a zero its VSS
ET4    T4     DIE_VSS  DIE_VDD  DIE_VSS  {floor(code/16)}
ET3    T3     DIE_VSS  DIE_VDD  DIE_VSS  {floor(code/8)-2*floor(code/16)}
ET2    T2     DIE_VSS  DIE_VDD  DIE_VSS  {floor(code/4)-2*floor(code/8)}
ET1    T1     DIE_VSS  DIE_VDD  DIE_VSS  {floor(code/2)-2*floor(code/4)}
ET0    T0     DIE_VSS  DIE_VDD  DIE_VSS  {code-2*floor(code/2)}
RT4    T4     TRIM4  1k
RT3    T3     TRIM3  1k
RT2    T2     TRIM2  1k
RT1    T1     TRIM1  1k
RT0    T0     TRIM0  1k

* rail impedance probes, 1 A when the bench alters acmag
* IRAIL spans the input side's decoupling, IRAILG the rails of the gain
* stage and the active inductor, IRAILI the input stage's filtered rail.
IRAIL  DIE_VSSD DIE_VDD   dc 0 ac 0
IRAILG DIE_VSS  DIE_VDD   dc 0 ac 0
IRAILI DIE_VSSI XDUT.XIN.XSTAGE.VDDI  dc 0 ac 0
IRAILO DIE_VSSO DIE_VDDO  dc 0 ac 0

* RF path, each pin behind its own pad and bondwire, EN on the die's VDD
XFIX   P1     RFIN   DIE_VSSI rf_fixture_return
XFIXO  P2     RFOUT  DIE_VSSO rf_fixture_return
XDUT   DIE_VDD DIE_VSS DIE_VSSI DIE_VSSD DIE_VDDO DIE_VSSO DIE_VSSDO RFIN RFOUT IBIAS DIE_VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIE_VDD lna_top

* operating point, the servo loop seeded
.include benches/parts/servo_seed.spice
