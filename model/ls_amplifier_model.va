// ----------------------------------------------------------------------------
// ls_amplifier_model.va    behavioural model of ls_amplifier
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module ls_amplifier_model(VDD, VSS, INP, INN, OUT);
    inout VDD, VSS, INP, INN, OUT;
    electrical VDD, VSS, INP, INN, OUT;
    electrical n1, n2, n3;

    parameter real a0      = 5000    from (1:inf);     // DC gain between the limits, V/V
    parameter real fp1     = 400     from (0:inf);     // dominant pole between the limits, Hz
    parameter real fp2     = 5e6     from (0:inf);     // second pole, Hz
    parameter real fz      = 1e15    from (0:inf);     // left-half-plane zero, Hz
    parameter real sr_rise = 1e6     from (0:inf);     // rising slew rate, V/s
    parameter real sr_fall = 1e6     from (0:inf);     // falling slew rate, V/s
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

    real dvs, vd, c1, imax, i1, yhi, ylo, zhi, zlo, thi, tlo;

    analog begin
        dvs = V(VDD, VSS) - vsup;

        // input stage
        vd   = V(INP, INN) + vos + kin * dvs;
        c1   = 1 / (2 * `M_PI * fp1);
        imax = (vd >= 0 ? sr_rise : sr_fall) * c1;
        i1   = imax * tanh(a0 * vd / imax);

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

        // supply path to the output, (1 + s/wps) V(n3) = kout (1 + s/wzs) dvs
        I(n3) <+ V(n3) - kout * dvs + ddt(V(n3) - kout * (fps / fzs) * dvs) / (2 * `M_PI * fps);

        // output
        I(OUT) <+ (V(OUT) - (V(VSS) + vo0 + V(n2) + V(n3))) / rout;

        // input pair capacitance
        I(INP, VSS) <+ ccm * ddt(V(INP, VSS));
        I(INN, VSS) <+ ccm * ddt(V(INN, VSS));
        I(INP, INN) <+ cdif * ddt(V(INP, INN));
    end
endmodule
