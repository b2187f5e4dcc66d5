branch currents of lna_ai and lna_dac for the layout's via arrays
* ==========================================================================
* branch_currents.sp    Branch currents of lna_ai and lna_dac, G/gm
* ==========================================================================
* The chain is wired as in lna_top, each block on its own 0 V supply
* branch, RFIN on the fixture and RFOUT on 50 ohm. The supply and
* temperature are the corner's. G is the loss conductance of one side
* (XMLA's gds and XRLA in parallel), gm that of the cross device XMXA.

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
foreach c 0 31
  alterparam code=$c
  reset
  op

  * lna_ai
  let loss_p = 1e3*@m.xai.xmla.msky130_fd_pr__pfet_01v8[id]
  let loss_res = 1e3*@r.xai.xrla.rbody[i]
  let mirror = 1e3*@m.xai.xmpm.msky130_fd_pr__pfet_01v8[id]
  let side = 1e3*@m.xai.xmxa.msky130_fd_pr__nfet_01v8[id]
  let ai = 1e3*i(vai)
  echo "ai_loss_p_ma_code$c = $&loss_p"
  echo "ai_loss_res_ma_code$c = $&loss_res"
  echo "ai_mirror_ma_code$c = $&mirror"
  echo "ai_side_ma_code$c = $&side"
  echo "ai_vdd_ma_code$c = $&ai"

  * lna_dac
  let diode = 1e3*@m.xdac.xmpd.msky130_fd_pr__pfet_01v8[id]
  let unit = 1e3*@m.xdac.xub00.xmcs.msky130_fd_pr__nfet_01v8[id]
  let bias = 1e3*@m.xdac.xmnb.msky130_fd_pr__nfet_01v8[id]
  let dac = 1e3*i(vdac)
  echo "dac_diode_ma_code$c = $&diode"
  echo "dac_unit_ma_code$c = $&unit"
  echo "dac_bias_ma_code$c = $&bias"
  echo "dac_vdd_ma_code$c = $&dac"

  * loss against gm, one side
  let resistance = (v(dai)-v(x))/@r.xai.xrla.rbody[i]
  let gds = 1e3*@m.xai.xmla.msky130_fd_pr__pfet_01v8[gds]
  let gm_loss = 1e3*@m.xai.xmla.msky130_fd_pr__pfet_01v8[gm]
  let gm = 1e3*@m.xai.xmxa.msky130_fd_pr__nfet_01v8[gm]
  let ratio = (gds + 1e3/resistance)/gm
  echo "loss_res_ohm_code$c = $&resistance"
  echo "loss_gds_ms_code$c = $&gds"
  echo "loss_gm_ms_code$c = $&gm_loss"
  echo "cross_gm_ms_code$c = $&gm"
  echo "g_over_gm_code$c = $&ratio"
end
.endc

.end
