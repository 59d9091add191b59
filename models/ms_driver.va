// =================================================================================================
// ms_driver.va: MoorStack driver, behavioural model
// =================================================================================================
// Continuous time only: the poles and the zero are ddt() on internal nodes.

`include "constants.vams"
`include "disciplines.vams"

module ms_driver(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss;
    electrical pole1, pole2;

    // ---- Parameters (fitted to the transistors at each corner) ----
    parameter real gain  = 3.4     from (0:inf);   // in-band differential gain, V/V
    parameter real fp1   = 10e9    from (0:inf);   // first pole, Hz
    parameter real fp2   = 20e9    from (0:inf);   // second pole, Hz
    parameter real fz    = 15e9    from (0:inf);   // peaking zero, Hz
    parameter real vknee = 0.5     from (0:inf);   // input-referred tanh knee, V
    parameter real vos   = 0.0;                    // input offset, V
    parameter real vcm   = 1.683   from (0:inf);   // input common mode (vg1 = 0.51 vdd at 3.3 V), V
    parameter real rin   = 50      from (0:inf);   // input termination a side, ohm
    parameter real rout  = 50      from (0:inf);   // back termination a side, ohm

    real tau1, tau2, tauz, vc, iout;

    analog begin
        tau1 = 1.0 / (`M_TWO_PI * fp1);
        tau2 = 1.0 / (`M_TWO_PI * fp2);
        tauz = 1.0 / (`M_TWO_PI * fz);

        // ---- Input terminations ----
        I(inp, vss) <+ (V(inp, vss) - vcm) / rin;
        I(inn, vss) <+ (V(inn, vss) - vcm) / rin;

        // ---- Offset and compression ----
        // vknee is input-referred: the swing saturates at gain * vknee as the tails run out
        vc = vknee * tanh((V(inp, inn) + vos) / vknee);

        // ---- H(s) = (1 + s tauz) / ((1 + s tau1)(1 + s tau2)) ----
        // first pole: v1 + tau1 dv1/dt = vc
        I(pole1, vss) <+ V(pole1, vss) + tau1 * ddt(V(pole1, vss)) - vc;

        // second pole and the zero: v2 + tau2 dv2/dt = v1 + tauz dv1/dt
        I(pole2, vss) <+ V(pole2, vss) + tau2 * ddt(V(pole2, vss))
                         - V(pole1, vss) - tauz * ddt(V(pole1, vss));

        // ---- Output ----
        // a current into rout a side: with a 50 ohm load a side, v(outp, outn) = gain * v2
        iout = 2.0 * gain * V(pole2, vss) / rout;
        I(outp, vdd) <+ V(outp, vdd) / rout - iout / 2.0;
        I(outn, vdd) <+ V(outn, vdd) / rout + iout / 2.0;
    end
endmodule
