lna_currents block bench: supply current of each block at three codes
* ==========================================================================
* lna_currents.sp    Operating currents of the blocks of lna_top
* ==========================================================================
* The blocks are wired as in lna_top, but each takes VDD through its own
* 0 V source, so that its current can be read apart (positive into the
* block). RFIN sits on the fixture and RFOUT on 50 ohm, as in the sparam
* testbench. The supply and temperature are the corner's.

.include benches/parts/rf_fixture.spice
.include benches/parts/cgm_reference.spice
.include cells/lna_bias.spice
.include cells/lna_input.spice
.include cells/lna_gain.spice
.include cells/lna_ai.spice
.include cells/lna_dac.spice
.include cells/lna_buffer.spice
.include cells/lna_decap.spice

.param code=0

* ---------------------------------------------------------------- supply, one branch a block
Vdd    VDD    0      {vdd}
Vref   VDD    DREF   0
Vbias  VDD    DBIAS  0
Vin    VDD    DIN    0
Vgain  VDD    DGAIN  0
Vai    VDD    DAI    0
Vdac   VDD    DDAC   0
Vbuf   VDD    DBUF   0
Vdec   VDD    DDEC   0

* static trim pins, TRIM4 is the MSB
VT4    TRIM4  0      {vdd*floor(code/16)}
VT3    TRIM3  0      {vdd*(floor(code/8)-2*floor(code/16))}
VT2    TRIM2  0      {vdd*(floor(code/4)-2*floor(code/8))}
VT1    TRIM1  0      {vdd*(floor(code/2)-2*floor(code/4))}
VT0    TRIM0  0      {vdd*(code-2*floor(code/2))}

* ---------------------------------------------------------------- blocks, as in lna_top
XREF   DREF   0      IBIAS  cgm_reference
XBIAS  DBIAS  0      IBIAS VBN VBP                         lna_bias
* enabled and at full gain, ENI high, ENB low and GAIN high
XIN    DIN    0      RFIN  STAGE1 VBN VBP DIN 0 DIN       lna_input
XGAIN  DGAIN  0      STAGE1 X VBN VBP                      lna_gain
XAI    DAI    0      X VBPL                                lna_ai
XTB    DBIAS  0      VBP VBND                              lna_trim_bias
XDAC   DDAC   0      VBND TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPL lna_dac
XBUF   DBUF   0      X RFOUT VBN                           lna_buffer
XDEC   DDEC   0                                            lna_decap

* ---------------------------------------------------------------- ports
VSRC   SRC    0      0
RSRC   SRC    BOARD  50
XFIX   BOARD  RFIN   rf_fixture
ROUT   RFOUT  0      50

.control
echo "code  ref_mA  bias_mA  input_mA  gain_mA  ai_mA  dac_mA  buffer_mA  decap_mA  total_mA  x_V  vbpl_V"
foreach c 0 16 31
  alterparam code=$c
  reset
  op
  let iref = 1000*i(vref)
  let ibias = 1000*i(vbias)
  let iin = 1000*i(vin)
  let igain = 1000*i(vgain)
  let iai = 1000*i(vai)
  let idac = 1000*i(vdac)
  let ibuf = 1000*i(vbuf)
  let idec = 1000*i(vdec)
  let itot = -1000*i(vdd)
  let vx = v(x)
  let vb = v(vbpl)
  echo "supply_ma_code$c = $&itot"
  echo "$c  $&iref  $&ibias  $&iin  $&igain  $&iai  $&idac  $&ibuf  $&idec  $&itot  $&vx  $&vb"
end
.endc

.end
