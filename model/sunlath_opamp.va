// ----------------------------------------------------------------------------
// sunlath_opamp.va : fully differential op-amp of the chain model
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module sunlath_opamp(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical pole, lag;

    // per stage, from its block runs
    (* type="instance" *) parameter real a0   = 1000.0 from (1.0:inf);    // DC gain, V/V
    (* type="instance" *) parameter real gbw  = 50e6   from (0.0:inf);    // gain-bandwidth product, Hz
    (* type="instance" *) parameter real fnd  = 1e12   from (0.0:inf);    // non-dominant pole, Hz
    (* type="instance" *) parameter real vn   = 10e-9  from [0.0:inf);    // input noise, V/rtHz
    (* type="instance" *) parameter real b3   = 0.0;                      // input error per output cubed, 1/V^2
    (* type="instance" *) parameter real cin  = 0.0    from [0.0:inf);    // capacitance between the inputs, F

    parameter real vocm = 0.6;                                            // output common mode, V
    parameter real rout = 1.0    from (0.0:inf);                          // output resistance per side, ohm

    real vd, vo, tau, tau_nd;

    analog begin
        vd  = V(inp, inn);
        vo  = V(outp, outn);
        tau = a0 / (`M_TWO_PI * gbw);
        tau_nd = 1 / (`M_TWO_PI * fnd);

        // open-loop differential output on the pole node:
        // tau dV/dt + V = a0 (vd - b3 vo^3), so that vd = vo / A(s) + b3 vo^3
        // below the non-dominant pole
        I(pole) <+ V(pole) - a0 * (vd - b3 * vo * vo * vo);
        I(pole) <+ tau * ddt(V(pole));
        I(pole) <+ white_noise(a0 * a0 * vn * vn, "input");

        // input pair's gate capacitance, Miller part included
        I(inp, inn) <+ cin * ddt(V(inp, inn));

        // the output stage's own pole, which sets the excess phase in band
        I(lag) <+ V(lag) - V(pole);
        I(lag) <+ tau_nd * ddt(V(lag));

        // outputs about the common mode
        I(outp) <+ (V(outp) - vocm - 0.5 * V(lag)) / rout;
        I(outn) <+ (V(outn) - vocm + 0.5 * V(lag)) / rout;
    end
endmodule
