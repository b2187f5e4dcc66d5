dac_span: output current of the drawn trim DAC at codes 0 and 31
* ==========================================================================
* dac_span.sp    Trim DAC current span, code 31 over code 0
* ==========================================================================
* Paths are relative to the project root. signoff supplies the models,
* the corner and the extracted lna_dac.

.param code=0

.include cells/lna_bias.spice
.include benches/parts/cgm_reference.spice

* ---------------------------------------------------------------- supply, bias, code
Vdd    VDD    0      {vdd}
XREF   VDD 0 IBIAS cgm_reference
XBIAS  VDD 0 IBIAS VBN VBP lna_bias

VT4    TRIM4  0      {vdd*floor(code/16)}
VT3    TRIM3  0      {vdd*(floor(code/8)-2*floor(code/16))}
VT2    TRIM2  0      {vdd*(floor(code/4)-2*floor(code/8))}
VT1    TRIM1  0      {vdd*(floor(code/2)-2*floor(code/4))}
VT0    TRIM0  0      {vdd*(code-2*floor(code/2))}

XDAC   VDD 0 VBN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPL lna_dac

* ---------------------------------------------------------------- sense
* A copy of the VBPL diode in saturation carries the DAC current.
XMS    SENSE  VBPL   VDD   VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
VS     SENSE  0      0.9

.control
op
let low = abs(i(vs)) * 1e6
set low = "$&low"
alterparam code=31
reset
op
let high = abs(i(vs)) * 1e6
let span = high / $low
let code0_ua = $low
let code31_ua = high
echo "dac_code0_ua = $&code0_ua"
echo "dac_code31_ua = $&code31_ua"
echo "dac_span = $&span"
.endc
.end
