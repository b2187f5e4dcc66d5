* ==========================================================================
* drive_powerup.spice    Supply ramp, then a 2.44 GHz tone
* ==========================================================================
* The supply and the trim pins rise together in ramp_time.  .op and .sp
* use the dc values, so the trim search runs on the same netlist.  The
* bench adds port 1 (V1) with its tone as PWL corners.

.param ramp_time=1u

VDD    VDD    0      dc {vdd} pwl(0 0 {ramp_time} {vdd})
VT4    T4     0      dc {vdd*floor(code/16)} pwl(0 0 {ramp_time} {vdd*floor(code/16)})
VT3    T3     0      dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 0 {ramp_time} {vdd*(floor(code/8)-2*floor(code/16))})
VT2    T2     0      dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 0 {ramp_time} {vdd*(floor(code/4)-2*floor(code/8))})
VT1    T1     0      dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 0 {ramp_time} {vdd*(floor(code/2)-2*floor(code/4))})
VT0    T0     0      dc {vdd*(code-2*floor(code/2))} pwl(0 0 {ramp_time} {vdd*(code-2*floor(code/2))})
