* ==========================================================================
* drive_kick.spice    Steady supply, held code and a kick on port 1
* ==========================================================================
* The 60 ps pulse at 1 ns is the kick of the ringdown measurements and
* leaves .op, .sp and .noise untouched.

VDD    VDD    0      {vdd}
VT4    T4     0      {vdd*floor(code/16)}
VT3    T3     0      {vdd*(floor(code/8)-2*floor(code/16))}
VT2    T2     0      {vdd*(floor(code/4)-2*floor(code/8))}
VT1    T1     0      {vdd*(floor(code/2)-2*floor(code/4))}
VT0    T0     0      {vdd*(code-2*floor(code/2))}
V1     P1     0      dc 0 ac 1 pulse(0 20m 1n 20p 20p 60p 1) portnum 1 z0 50
