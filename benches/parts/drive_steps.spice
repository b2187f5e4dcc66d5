* ==========================================================================
* drive_steps.spice    Steady supply and a stepped 2.44 GHz tone
* ==========================================================================
* Six sines in series, each starting a whole number of periods after the
* last (step_first, then step_time apart), so the tone's amplitude steps from step0 to step5 in one transient
* and the bias settles on each level in turn.  .op and .sp see only the
* port's ac 1.

.param step0=4m step1=0 step2=0 step3=0 step4=0 step5=0 step_first=20n step_time=80n

VDD    VDD    0      {vdd}
VT4    T4     0      {vdd*floor(code/16)}
VT3    T3     0      {vdd*(floor(code/8)-2*floor(code/16))}
VT2    T2     0      {vdd*(floor(code/4)-2*floor(code/8))}
VT1    T1     0      {vdd*(floor(code/2)-2*floor(code/4))}
VT0    T0     0      {vdd*(code-2*floor(code/2))}
V1     P1     S1     dc 0 ac 1 sin(0 {step0} 2.44e9) portnum 1 z0 50
VS1    S1     S2     sin(0 {step1-step0} 2.44e9 {step_first+0*step_time})
VS2    S2     S3     sin(0 {step2-step1} 2.44e9 {step_first+1*step_time})
VS3    S3     S4     sin(0 {step3-step2} 2.44e9 {step_first+2*step_time})
VS4    S4     S5     sin(0 {step4-step3} 2.44e9 {step_first+3*step_time})
VS5    S5     0      sin(0 {step5-step4} 2.44e9 {step_first+4*step_time})
