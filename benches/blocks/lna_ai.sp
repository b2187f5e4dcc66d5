lna_ai block bench
* ==========================================================================
* lna_ai.sp    Resonance and Q at X against trim code
* ==========================================================================
* Paths are relative to the project root. The caller supplies the models.

.param code=15

.include cells/lna_bias.spice
.include cells/lna_trim_bias.spice
.include cells/lna_dac.spice
.include cells/lna_ai.spice
.include cells/lna_gain.spice
.include cells/lna_buffer.spice

* ---------------------------------------------------------------- supply, bias, code
Vdd    VDD    0      {vdd}
Ibias  VDD    IBIAS  20u
XBIAS  VDD 0 IBIAS VBN VBP lna_bias
XTB    VDD 0 VBP VBND lna_trim_bias

* static trim pins, TRIM4 is the MSB
VT4    TRIM4  0      {vdd*floor(code/16)}
VT3    TRIM3  0      {vdd*(floor(code/8)-2*floor(code/16))}
VT2    TRIM2  0      {vdd*(floor(code/4)-2*floor(code/8))}
VT1    TRIM1  0      {vdd*(floor(code/2)-2*floor(code/4))}
VT0    TRIM0  0      {vdd*(code-2*floor(code/2))}

* ---------------------------------------------------------------- block under test
XDAC   VDD 0 VBND TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPL lna_dac
XAI    VDD 0 X VBPL lna_ai

* ---------------------------------------------------------------- loads as in the chain
* The gain stage input is held by a 50 ohm source through a small MIM, and
* the 10 Mohm only gives that floating node a DC level.
VSRC   SRC    0      dc 0 ac 0
RSRC   SRC    SRCR   50
XCSRC  IN     SRCR   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
RIN    IN     0      10meg
XGAIN  VDD 0 IN X VBN VBP lna_gain
XBUF   VDD 0 X RFOUT VBN lna_buffer
ROUT   RFOUT  0      50

* ---------------------------------------------------------------- probe
IPROBE 0      X      dc 0 ac 1

.control
set wr_singlescale
echo "code  idd_mA   vbpl_V   fpk_GHz  zpk_ohm  q"
foreach c 0 8 15 16 24 31
  alterparam code=$c
  reset
  op
  let idd = -i(vdd)*1e3
  let vb = v(vbpl)
  set iddv = "$&idd"
  set vbv = "$&vb"
  ac dec 200 0.2g 8g
  let zx = mag(v(x))
  let dzx = deriv(zx)
  * The loaded Q is near 1, so at some codes and corners the response has
  * no half-power point below its peak in the band. Q is read from the
  * slope of the phase at the peak instead, which for a parallel RLC is
  * d(phase)/df = -2 Q / f0.
  let dph = deriv(ph(v(x)))
  meas ac zpk max zx
  meas ac fpk when dzx=0 fall=1
  meas ac dphpk find dph when dzx=0 fall=1
  let q = -fpk*dphpk/2
  echo "$c  $iddv  $vbv  $&fpk  $&zpk  $&q"
end
.endc

.end
