// ----------------------------------------------------------------------------
// ls_amplifier_model.va    behavioural model of ls_amplifier
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module ls_amplifier_model(VDD, VSS, INP, INN, OUT);
    inout VDD, VSS, INP, INN, OUT;
    electrical VDD, VSS, INP, INN, OUT;
    electrical n1, n2, n3, n4, n5, n6, n7;

    parameter real a0      = 5000    from (1:inf);     // DC gain between the limits, V/V
    parameter real fp1     = 400     from (0:inf);     // dominant pole between the limits, Hz
    parameter real fp2     = 5e6     from (0:inf);     // second pole, Hz
    parameter real fz      = 1e15    from (0:inf);     // left-half-plane zero, Hz
    parameter real fp3     = 1e15    from (0:inf);     // third pole, Hz
    parameter real f0      = 1e15    from (0:inf);     // resonance of the pole pair, Hz
    parameter real q0      = 0.5     from (0:inf);     // quality factor of the pole pair
    parameter real kq      = 0;                        // ln q0 per output current, 1/A
    parameter real kw      = 0;                        // ln f0 per output current, 1/A
    parameter real iq      = 0;                        // output current of the fit, A
    parameter real sr_rise = 1e6     from (0:inf);     // rising slew rate, V/s
    parameter real sr_fall = 1e6     from (0:inf);     // falling slew rate, V/s
    parameter real kr      = 0       from [0:1);       // rising recovery strength
    parameter real taur    = 1e-7    from (0:inf);     // rising recovery time, s
    parameter real vos     = 0;                        // input offset, V
    parameter real vo0     = 0.5;                      // output above VSS at zero input, V
    parameter real dhi     = 0.02    from [0:inf);     // upper limit below VDD, V
    parameter real dlo     = 0.0     from [0:inf);     // lower limit above VSS, V
    parameter real shi     = 0.05    from (0:inf);     // knee width of the upper limit, V
    parameter real slo     = 0.05    from (0:inf);     // knee width of the lower limit, V
    parameter real vsup    = 1.2     from (0:inf);     // supply of the fit, V
    parameter real kin     = 0;                        // supply to input, V/V
    parameter real kout    = 0;                        // supply to output, V/V
    parameter real fzs     = 1e15    from (0:inf);     // zero of the supply path to output, Hz
    parameter real fps     = 1e15    from (0:inf);     // pole of the supply path to output, Hz
    parameter real rout    = 10      from (0:inf);     // output resistance, ohm
    parameter real ccm     = 0       from [0:inf);     // each input to VSS, F
    parameter real cdif    = 0;                        // input to input, F

    // -ln(1 - e^z) runs on as a straight line from zc = -ln(1 + e^-15),
    // fifteen knee widths past a limit, so that Newton steps beyond the
    // limits stay finite. The output then passes a limit by a0 vd / e^15.
    localparam real zc = -3.059022737137e-07;

    // bound on the exponents of the pair's load terms, e^3 either way
    localparam real xmax = 3;

    real dvs, vd, u, iout, xq, xw, c1, imax, i1, yhi, ylo, zhi, zlo, thi, tlo;

    analog begin
        dvs = V(VDD, VSS) - vsup;

        // input stage
        vd   = V(INP, INN) + vos + kin * dvs;
        c1   = 1 / (2 * `M_PI * fp1);
        imax = (vd >= 0 ? sr_rise : sr_fall) * c1;
        u    = a0 * vd / imax;

        // rising recovery
        // Overdrive on a rising edge cuts off a fold cascode, and the fold
        // node takes the current back while it recovers. V(n7) holds the
        // overdrive past the rising slew limit, in units of that limit, and
        // kr V(n7) is taken from the stage's drive u inside its slew limit.
        // At DC, u - kr (u - tanh u) rises with u for kr below 1, so the
        // stage's current keeps the sign of vd at any overdrive.
        I(n7) <+ taur * ddt(V(n7)) + V(n7) - max(u - tanh(u), 0);
        i1 = imax * tanh(u - kr * V(n7));

        // integrator with soft output limits
        // The node's conductance is the inverse of the soft limit
        // L(u) = u - shi ln(1 + e^((u - yhi)/shi)) + slo ln(1 + e^((ylo - u)/slo)),
        // so the DC output is vo0 + L(a0 vd) while the gain-bandwidth
        // a0 fp1 holds up to the knees, as with the output conductance of
        // the transistors.
        yhi = V(VDD, VSS) - dhi - vo0;
        ylo = dlo - vo0;
        zhi = (V(n1) - yhi) / shi;
        zlo = (ylo - V(n1)) / slo;
        thi = zhi < zc ? -ln(1 - exp(zhi)) : 15 + exp(15) * (zhi - zc);
        tlo = zlo < zc ? -ln(1 - exp(zlo)) : 15 + exp(15) * (zlo - zc);
        I(n1) <+ c1 * ddt(V(n1)) + V(n1) + shi * thi - slo * tlo - i1;

        // second pole and zero, (1 + s/wp2) V(n2) = (1 + s/wz) V(n1)
        // Both derivatives are kept in one ddt. Written as two, the equation
        // compiled into an AC matrix without the cdif entries of the INN
        // column; tests/test_model_va.py holds the compiled model to these
        // equations.
        I(n2) <+ V(n2) - V(n1) + ddt(V(n2) - (fp2 / fz) * V(n1)) / (2 * `M_PI * fp2);

        // third pole, then the pole pair of the compensation's local loop,
        // (1 + s/wp3) V(n4) = V(n2) and (1 + s/(q w) + s^2/w^2) V(n5) = V(n4)
        // The output devices close that loop, so its Q and resonance follow
        // the current that OUT sources, q = q0 e^(kq (iout - iq)) and
        // w = w0 e^(kw (iout - iq)). Both factors multiply terms that are
        // zero at DC, so every AC run sees the pair of its own operating point.
        iout = (V(VSS) + vo0 + V(n5) + V(n3) - V(OUT)) / rout;
        xq   = xmax * tanh(kq * (iout - iq) / xmax);
        xw   = xmax * tanh(kw * (iout - iq) / xmax);
        I(n4) <+ V(n4) - V(n2) + ddt(V(n4)) / (2 * `M_PI * fp3);
        I(n5) <+ ddt(V(n5)) / (2 * `M_PI * f0) - exp(xw) * V(n6);
        I(n6) <+ ddt(V(n6)) / (2 * `M_PI * f0) + exp(xw) * (V(n6) * exp(-xq) / q0 + V(n5) - V(n4));

        // supply path to the output, (1 + s/wps) V(n3) = kout (1 + s/wzs) dvs
        I(n3) <+ V(n3) - kout * dvs + ddt(V(n3) - kout * (fps / fzs) * dvs) / (2 * `M_PI * fps);

        // output
        I(OUT) <+ (V(OUT) - (V(VSS) + vo0 + V(n5) + V(n3))) / rout;

        // input pair capacitance
        // Each input carries its own charge in one ddt. Written as three
        // branch capacitors, the source with the pole pair compiled without
        // the cdif entries again.
        I(INP) <+ ddt(ccm * V(INP, VSS) + cdif * V(INP, INN));
        I(INN) <+ ddt(ccm * V(INN, VSS) + cdif * V(INN, INP));
    end
endmodule
