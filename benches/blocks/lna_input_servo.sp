lna_input_servo block bench: loop gain of the input stage's current servo
* ==========================================================================
* lna_input_servo.sp    Loop gain and phase margin of the current servo
* ==========================================================================
* The loop is opened at SG, the gates of the servo's sense copies, by a
* 0 V source and a current source (double injection), so the DC point and
* the loading on both sides stay those of the closed loop. The two AC runs
* give the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), positive at DC for
* negative feedback.

.include benches/parts/rf_fixture.spice
.include benches/parts/cgm_reference.spice
.include cells/lna_bias.spice
.include cells/lna_gain.spice
.include cells/lna_input.spice

* ---------------------------------------------------------------- supply and bias
Vdd    VDD    0      {vdd}
XREF   VDD    0      IBIAS  cgm_reference
XBIAS  VDD    0      IBIAS  VBN VBP lna_bias

* ---------------------------------------------------------------- source and fixture
Vsrc   SRC    0      dc 0
Rsrc   SRC    BOARD  50
XFIX   BOARD  RFIN   rf_fixture

* ---------------------------------------------------------------- stage with the loop opened at SG
* SGR is the return side (XRT), SGF the forward side (the gates).
XSTAGE VDD    0      RFIN   OUT    SGR    PGB    VCAS   VBP  0    lna_input_stage
VZ     SGF    SGR    dc 0 ac 0
IZ     0      SGF    dc 0 ac 0
* enabled and at full gain, ENI high, ENB low and GAIN high
XSERVO VDD    0      SGF    PGB    VCAS   VDD    0      VDD  lna_input_servo

* ---------------------------------------------------------------- next stage and X
XNEXT  VDD    0      OUT    X      VBN    VBP  lna_gain
RX     VDD    X      200
CX     X      0      0.5p

.control
op
let stage_ma = 1000*@m.xstage.xmp.msky130_fd_pr__pfet_01v8[id]
print stage_ma

* voltage injection, then current injection
alter @vz[acmag] = 1
ac dec 40 100 10g
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 100 10g

let tv = -ac1.v(sgr)/ac1.v(sgf)
let ti = i(vz)/(1-i(vz))
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

* figures
let loop_gain_db = db(loop[0])
print loop_gain_db
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180+phase_at_ugf
meas ac f180 when loop_phase=-180 fall=1
meas ac mag_at_f180 find loop_mag at=f180
let gain_margin_db = -db(mag_at_f180)
print ugf_mhz phase_margin_deg gain_margin_db
.endc

.end
