// ============================================================================
// lowbq_gm.va  behavioural model of the lowbq_gm transconductor
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module lowbq_gm(inp, inn, outp, outn, vcm, vss);
    inout inp, inn, outp, outn, vcm, vss;
    electrical inp, inn, outp, outn, vcm, vss;

    // fitted at one corner and tail current
    parameter real gm    = 185e-6 from (0:inf);   // small-signal Gm, S
    parameter real k3    = 3.0    from [0:inf);   // cubic coefficient, 1/V^2
    parameter real gout  = 1e-6   from [0:inf);   // per-side output conductance, S
    parameter real cin   = 50e-15 from [0:inf);   // per-input capacitance, F
    parameter real cout  = 700e-15 from [0:inf);  // per-output capacitance, F
    parameter real iwhite = 1e-24 from [0:inf);   // white output current PSD, A^2/Hz
    parameter real iflicker = 0   from [0:inf);   // flicker output current PSD at 1 Hz, A^2/Hz

    // common-mode loop, fast against the filter
    parameter real gcm   = 1e-3   from (0:inf);

    real vd, vl, id, vocm;

    analog begin
        vd = V(inp, inn);

        // tanh saturates where a bare cubic would fold back above 1/sqrt(3 k3)
        if (k3 > 0)
            vl = 1.0 / sqrt(3.0 * k3);
        else
            vl = 1e3;
        id = gm * vl * tanh(vd / vl);

        // differential current, into outp and out of outn
        I(outn, outp) <+ id;
        I(outn, outp) <+ white_noise(iwhite, "white");
        I(outn, outp) <+ flicker_noise(iflicker, 1.0, "flicker");

        // gout/2 across the outputs is gout per side in differential mode
        I(outp, outn) <+ 0.5 * gout * V(outp, outn);

        // common-mode feedback to vcm
        vocm = 0.5 * (V(outp, vss) + V(outn, vss));
        I(outp, vss) <+ gcm * (vocm - V(vcm, vss));
        I(outn, vss) <+ gcm * (vocm - V(vcm, vss));

        // terminal capacitance
        I(inp, vss)  <+ cin * ddt(V(inp, vss));
        I(inn, vss)  <+ cin * ddt(V(inn, vss));
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ cout * ddt(V(outn, vss));
    end
endmodule
