lna_input block bench: S11, gain and NF at 2.44 GHz
* ==========================================================================
* lna_input.sp    Input stage match, gain and noise
* ==========================================================================

.include benches/parts/rf_fixture.spice
.include cells/lna_bias.spice
.include cells/lna_gain.spice
.include cells/lna_input.spice
.include benches/parts/cgm_reference.spice

* Supply and bias
* The reference, the bias cell and the next stage hang off their own 0 V
* branches, so that the input stage's current can be read apart from them.
Vdd    VDD    0      {vdd}
Vbias  VDD    VDDB   0
Vnext  VDD    VDDN   0
XREF   VDDB   0      IBIAS  cgm_reference
XBIAS  VDDB   0      IBIAS VBN VBP lna_bias

* Source and fixture
* The source resistor is noiseless, so NF is read against 50 ohm at 290 K.
Vsrc   SRC    0      dc 0 ac 1
Rsrc   SRC    BOARD  50 noisy=0
XFIX   BOARD  RFIN   rf_fixture

* Stage and its load
* RX and CX stand in for the active inductor and buffer at X.
* enabled and at full gain, ENI high, ENB low and GAIN high
XDUT   VDD    0      RFIN OUT VBN VBP VDD 0 VDD lna_input
XNEXT  VDDN   0      OUT  X   VBN VBP lna_gain
RX     VDDN   X      200 noisy=0
CX     X      0      0.5p

.control
op
let idd_ma = 1000*(-i(Vdd)-i(Vbias)-i(Vnext))
let vout_dc = v(OUT)
let gm_ms = 1000*(@m.xdut.xstage.xmn.msky130_fd_pr__nfet_01v8[gm]+@m.xdut.xstage.xmp.msky130_fd_pr__pfet_01v8[gm])
print idd_ma vout_dc gm_ms

ac lin 1 2.44e9 2.44e9
let s11_db = db(2*v(BOARD)-1)
let gain_db = db(v(OUT)/v(RFIN))
print s11_db gain_db

noise v(OUT) Vsrc lin 1 2.44e9 2.44e9
setplot noise1
let nf_db = 10*log10(1+inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc

.end
