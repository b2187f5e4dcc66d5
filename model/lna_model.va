// ==========================================================================
// lna_model.va    Behavioural LNA, gm stage into an RLC at X
// ==========================================================================

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical in, slope, x, il;

    // input match and the input network's second-order roll-off
    parameter real rin  = 50     from (0:inf);
    parameter real fn   = 10G    from (0:inf);
    parameter real qn   = 0.7071 from (0:inf);

    // gm stage into X, limited to isat
    parameter real gm   = 10m    from (0:inf);
    parameter real isat = 1      from (0:inf);

    // X at the held code: C and R to ground, L with its series loss rl
    parameter real r    = 500    from (0:inf);
    parameter real l    = 10n    from (0:inf);
    parameter real rl   = 0      from [0:inf);
    parameter real c    = 400f   from (0:inf);

    // follower, av being its gain from X into rload
    parameter real av    = 0.5   from (0:inf);
    parameter real rout  = 50    from (0:inf);
    parameter real rload = 50    from (0:inf);

    // drift from the fit point (vnom, tnom in C)
    parameter real vdd  = 1.8;
    parameter real vnom = 1.8;
    parameter real tnom = 27;
    parameter real gm_tc1 = 0, gm_tc2 = 0, gm_vc1 = 0;
    parameter real r_tc1  = 0, r_tc2  = 0, r_vc1  = 0;
    parameter real l_tc1  = 0, l_tc2  = 0, l_vc1  = 0;
    parameter real rl_tc1 = 0, rl_tc2 = 0, rl_vc1 = 0;
    parameter real c_tc1  = 0, c_tc2  = 0, c_vc1  = 0;
    parameter real av_tc1 = 0, av_tc2 = 0, av_vc1 = 0;

    real dt, dv, wn, gm_t, r_t, l_t, rl_t, c_t, av_t;

    analog function real drift;
        input value, tc1, tc2, vc1, dt, dv;
        real value, tc1, tc2, vc1, dt, dv;
        drift = value * (1 + tc1 * dt + tc2 * dt * dt) * (1 + vc1 * dv);
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        dv = vdd - vnom;
        gm_t = drift(gm, gm_tc1, gm_tc2, gm_vc1, dt, dv);
        r_t  = drift(r,  r_tc1,  r_tc2,  r_vc1,  dt, dv);
        l_t  = drift(l,  l_tc1,  l_tc2,  l_vc1,  dt, dv);
        rl_t = drift(rl, rl_tc1, rl_tc2, rl_vc1, dt, dv);
        c_t  = drift(c,  c_tc1,  c_tc2,  c_vc1,  dt, dv);
        av_t = drift(av, av_tc1, av_tc2, av_vc1, dt, dv);
        wn = 2 * `M_PI * fn;

        // input: v(in) + v(in)'/(qn wn) + v(in)''/wn^2 = v(rfin), in unit-ohm branches
        I(rfin)  <+ V(rfin) / rin;
        I(slope) <+ V(slope) - ddt(V(in));
        I(in)    <+ V(in) - V(rfin) + V(slope) / (qn * wn) + ddt(V(slope)) / (wn * wn);

        // gm stage
        I(x) <+ isat * tanh(gm_t * V(in) / isat);

        // tank, the inductor current carried as the voltage of il
        I(x)  <+ V(x) / r_t + c_t * ddt(V(x)) + V(il);
        I(il) <+ l_t * ddt(V(il)) + rl_t * V(il) - V(x);

        // follower, its open-circuit gain set by the loaded one
        I(rfout) <+ (V(rfout) - av_t * (1 + rout / rload) * V(x)) / rout;
    end
endmodule
