* ==========================================================================
* drive_enable.spice    Steady supplies, held code and a step on EN
* ==========================================================================
* EN steps from en_before to en_after (fractions of VDD) at en_time, over
* en_edge. .op and .sp take the dc value, EN high, so the trim search runs
* on the same netlist, and a transient starts from en_before.

.param en_before=1 en_after=0 en_time=100n en_edge=1n

VDD    VDD    0      {vdd}
VDDO   VDDO   0      {vdd}
VREF   VREF   0      {vdd}
VEN    EN     0      dc {vdd} pwl(0 {vdd*en_before} {en_time} {vdd*en_before} {en_time+en_edge} {vdd*en_after})
VT4    T4     0      {vdd*floor(code/16)}
VT3    T3     0      {vdd*(floor(code/8)-2*floor(code/16))}
VT2    T2     0      {vdd*(floor(code/4)-2*floor(code/8))}
VT1    T1     0      {vdd*(floor(code/2)-2*floor(code/4))}
VT0    T0     0      {vdd*(code-2*floor(code/2))}
