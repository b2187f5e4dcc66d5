* ==========================================================================
* drive_tone.spice    Steady supply and a 2.44 GHz tone on port 1
* ==========================================================================
* tone_amp is the open-circuit amplitude behind the 50 ohm port, so the
* available power is tone_amp^2/400 W.

.param tone_amp=6.32m

VDD    VDD    0      {vdd}
VT4    T4     0      {vdd*floor(code/16)}
VT3    T3     0      {vdd*(floor(code/8)-2*floor(code/16))}
VT2    T2     0      {vdd*(floor(code/4)-2*floor(code/8))}
VT1    T1     0      {vdd*(floor(code/2)-2*floor(code/4))}
VT0    T0     0      {vdd*(code-2*floor(code/2))}
V1     P1     0      dc 0 ac 1 sin(0 {tone_amp} 2.44e9) portnum 1 z0 50
