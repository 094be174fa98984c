// ----------------------------------------------------------------------------
// ls_amplifier_model.va    behavioural model of ls_amplifier
// ----------------------------------------------------------------------------
// Pins as ls_amplifier: VDD VSS INP INN OUT. Continuous-time only: OpenVAF
// compiles cross, timer, transition, idtmod and absdelay but runs them wrong,
// so none is used. The parameters are fitted at each corner by model/fit.py.
//
//   dvs  = V(VDD, VSS) - vsup                  supply deviation from the fit
//   vd   = V(INP, INN) + vos + kin dvs         input, offset, supply to input
//   i1   = imax tanh(a0 vd / imax)             imax = sr c1, sr_rise or sr_fall
//   n1:    c1 dV/dt + Linv(V) = i1             c1 = 1 / (2 pi fp1)
//   n2:    dV/dt / (2 pi fp2) + V = V(n1)      second pole
//   OUT  = V(VSS) + vo0 + V(n2) + kout dvs     behind rout
//   INP and INN each see ccm to VSS, and cdif between them
//
// Linv is the inverse of the soft output limit
//   L(u) = u - shi ln(1 + e^((u - yhi) / shi)) + slo ln(1 + e^((ylo - u) / slo))
//   Linv(y) = y - shi ln(1 - e^((y - yhi) / shi)) + slo ln(1 - e^((ylo - y) / slo))
// with yhi = V(VDD, VSS) - dhi - vo0 and ylo = dlo - vo0, so that the DC
// transfer is OUT = vo0 + L(a0 vd): it bends toward each rail with the knee
// widths shi and slo. The limit acts on the
// DC gain alone, as the output conductance of the transistors does, and the
// gain-bandwidth a0 fp1 holds up to the knees. The slew rate is sr, and the
// input over which the slew limit acts is sr / (2 pi a0 fp1), as for a pair
// in weak inversion. Fifteen knee widths past a limit, each log term runs on
// as a straight line of slope e^15, so that Newton steps beyond the limits
// stay finite; the output then passes its limit by a0 vd / e^15, some
// microvolts at the largest input of the benches.
`include "constants.vams"
`include "disciplines.vams"

module ls_amplifier_model(VDD, VSS, INP, INN, OUT);
    inout VDD, VSS, INP, INN, OUT;
    electrical VDD, VSS, INP, INN, OUT;
    electrical n1, n2;

    parameter real a0      = 5000    from (1:inf);     // DC gain away from the limits, V/V
    parameter real fp1     = 400     from (0:inf);     // dominant pole away from the limits, Hz
    parameter real fp2     = 5e6     from (0:inf);     // second pole, Hz
    parameter real sr_rise = 1e6     from (0:inf);     // slew rate of a rising output, V/s
    parameter real sr_fall = 1e6     from (0:inf);     // slew rate of a falling output, V/s
    parameter real vos     = 0;                        // input offset, V
    parameter real vo0     = 0.5;                      // output above VSS at vd = 0, V
    parameter real dhi     = 0.02    from [0:inf);     // upper output limit below VDD, V
    parameter real dlo     = 0.0     from [0:inf);     // lower output limit above VSS, V
    parameter real shi     = 0.05    from (0:inf);     // knee width of the upper limit, V
    parameter real slo     = 0.05    from (0:inf);     // knee width of the lower limit, V
    parameter real vsup    = 1.2     from (0:inf);     // supply at which the fit was made, V
    parameter real kin     = 0;                        // supply to input, V/V
    parameter real kout    = 0;                        // supply to output, V/V
    parameter real rout    = 10      from (0:inf);     // output resistance, ohm
    parameter real ccm     = 0       from [0:inf);     // capacitance of each input to VSS, F
    parameter real cdif    = 0;                        // capacitance between the inputs, F

    // -ln(1 - e^z) runs straight on from zc, fifteen knee widths past the
    // limit: zc = -ln(1 + e^-15), where -ln(1 - e^zc) = 15 and its slope is e^15
    localparam real zc = -3.059022737137e-07;

    real dvs, vd, c1, imax, i1, yhi, ylo, zhi, zlo, thi, tlo;

    analog begin
        dvs = V(VDD, VSS) - vsup;

        // input stage: tanh transconductor into c1
        vd   = V(INP, INN) + vos + kin * dvs;
        c1   = 1 / (2 * `M_PI * fp1);
        imax = (vd >= 0 ? sr_rise : sr_fall) * c1;
        i1   = imax * tanh(a0 * vd / imax);

        // inverse soft limit of the integrating node
        yhi = V(VDD, VSS) - dhi - vo0;
        ylo = dlo - vo0;
        zhi = (V(n1) - yhi) / shi;
        zlo = (ylo - V(n1)) / slo;
        thi = zhi < zc ? -ln(1 - exp(zhi)) : 15 + exp(15) * (zhi - zc);
        tlo = zlo < zc ? -ln(1 - exp(zlo)) : 15 + exp(15) * (zlo - zc);
        I(n1) <+ c1 * ddt(V(n1)) + V(n1) + shi * thi - slo * tlo - i1;

        // second pole
        I(n2) <+ ddt(V(n2)) / (2 * `M_PI * fp2) + V(n2) - V(n1);

        // output
        I(OUT) <+ (V(OUT) - (V(VSS) + vo0 + V(n2) + kout * dvs)) / rout;

        // gate capacitance of the input pair: to VSS, and through the tail
        // from one input to the other
        I(INP, VSS) <+ ccm * ddt(V(INP, VSS));
        I(INN, VSS) <+ ccm * ddt(V(INN, VSS));
        I(INP, INN) <+ cdif * ddt(V(INP, INN));
    end
endmodule
