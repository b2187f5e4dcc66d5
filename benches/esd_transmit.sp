* esd_transmit: lna_esd's capacitance, and RFIN's clamps under the transmit tone
* ==========================================================================
* esd_transmit.sp    Clamp capacitance and the transmit tone
* ==========================================================================
* Each pin's capacitance is read at 2.44 GHz with RFIN at its DC level in
* operation and RFOUT at the port's 0 V.
* The pad is driven by an ideal source, 1.05 V peak at 2.44 GHz about
* RFIN's DC level, at the two ends of the off state's window (0.65 and
* 0.93 V). The clamps' current is read through VPIN over eight whole
* cycles after two of settling, and its second harmonic is what the
* clamps add to the tone at the pad. The conduction current at the
* tone's peaks is each diode's own junction current at a DC point.

.include cells/lna_esd.spice

* RFIN's DC level in operation, tt, 1.8 V, 27 C, code 16
.param rfin_bias=0.5
.param rfin_dc={rfin_bias}

* ---------------------------------------------------------------- supply and tone
VDD    VDD    0      {vdd}
VTONE  PAD    0      dc {rfin_dc} sin({rfin_dc} 1.05 2.44e9)
VPIN   PAD    RFIN   0
VGND   VSSI   0      0
VOUT   RFOUT  0      dc 0 ac 0
VLINK  VSSD   0      dc 0 ac 0

XESD   VDD    0      VSSI   VSSD   VDD    0      0      RFIN   RFOUT  lna_esd

.control
set num_threads=1
let period = 1/2.44e9
save v(pad) v(vdd) i(vpin) i(vout) i(vlink)
+ @d.xesd.xdin.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xesd.xdip.dsky130_fd_pr__diode_pd2nw_05v5[id]

* conduction at the tone's peaks
dc vtone -0.4 -0.4 0.1
let conduction = 1e6*@d.xesd.xdin.dsky130_fd_pr__diode_pw2nd_05v5[id]
echo "vssi_peak_ua = $&conduction"
dc vtone 1.98 1.98 0.1
let conduction = 1e6*@d.xesd.xdip.dsky130_fd_pr__diode_pd2nw_05v5[id]
echo "vdd_peak_ua = $&conduction"

* pin capacitance at 2.44 GHz
alter vtone acmag=1
ac lin 1 2.44e9 2.44e9
let capacitance = 1e15*imag(i(vpin))/(2*pi*2.44e9)
echo "rfin_cap_ff = $&capacitance"
alter vtone acmag=0
alter vout acmag=1
ac lin 1 2.44e9 2.44e9
let capacitance = -1e15*imag(i(vout))/(2*pi*2.44e9)
echo "rfout_cap_ff = $&capacitance"
alter vout acmag=0
alter vlink acmag=1
ac lin 1 2.44e9 2.44e9
let capacitance = -1e15*imag(i(vlink))/(2*pi*2.44e9)
echo "ground_link_cap_ff = $&capacitance"
alter vlink acmag=0

* low end of the window: the diode to VSSI is forward-biased
alterparam rfin_dc=0.65
reset
tran 0.5p 4.0984n 0.8197n 0.5p
linearize v(pad) v(vdd) i(vpin)
let cosine = cos(2*pi*time/period)
let sine   = sin(2*pi*time/period)
let cosine2 = cos(4*pi*time/period)
let sine2   = sin(4*pi*time/period)
let tone_ma   = 2e3*sqrt(mean(i(vpin)*cosine)^2 + mean(i(vpin)*sine)^2)
let second_ma = 2e3*sqrt(mean(i(vpin)*cosine2)^2 + mean(i(vpin)*sine2)^2)
let forward = vecmax(-v(pad))
echo "vssi_forward_v = $&forward"
echo "tone_current_low_ma = $&tone_ma"
echo "second_current_low_ma = $&second_ma"

* high end: the diode to VDD is forward-biased
alterparam rfin_dc=0.93
reset
tran 0.5p 4.0984n 0.8197n 0.5p
linearize v(pad) v(vdd) i(vpin)
let cosine = cos(2*pi*time/period)
let sine   = sin(2*pi*time/period)
let cosine2 = cos(4*pi*time/period)
let sine2   = sin(4*pi*time/period)
let tone_ma   = 2e3*sqrt(mean(i(vpin)*cosine)^2 + mean(i(vpin)*sine)^2)
let second_ma = 2e3*sqrt(mean(i(vpin)*cosine2)^2 + mean(i(vpin)*sine2)^2)
let forward = vecmax(v(pad) - v(vdd))
echo "vdd_forward_v = $&forward"
echo "tone_current_high_ma = $&tone_ma"
echo "second_current_high_ma = $&second_ma"

.endc
.end
