* ==========================================================================
* drive_bursts.spice    Steady supply and held code, port 1 from the bench
* ==========================================================================
* The bench adds port 1 (V1, node P1) with its tone bursts as PWL
* corners, so that the step limit can stay coarse between them.

VDD    VDD    0      {vdd}
VT4    T4     0      {vdd*floor(code/16)}
VT3    T3     0      {vdd*(floor(code/8)-2*floor(code/16))}
VT2    T2     0      {vdd*(floor(code/4)-2*floor(code/8))}
VT1    T1     0      {vdd*(floor(code/2)-2*floor(code/4))}
VT0    T0     0      {vdd*(code-2*floor(code/2))}
