// Behavioural gain stage of the Kadlim limiter.
`include "constants.vams"
`include "disciplines.vams"

module kadlim_stage_va(inp, inn, corrp, corrn, outp, outn, vcm);
    inout inp, inn, corrp, corrn, outp, outn, vcm;
    electrical inp, inn, corrp, corrn, outp, outn, vcm;
    electrical settled;                            // differential output behind the pole

    parameter real gain = 3.0 from (0:inf);        // small-signal gain at DC
    parameter real swing = 0.25 from (0:inf);      // limited differential output, V
    parameter real pole = 50e6 from (0:inf);       // loaded stage, Hz
    parameter real offset = 0.0;                   // input-referred, V
    parameter real cm_zero = 0.0;                  // output common mode at rest, from vcm
    parameter real cm_follow = 0.0;                // output common mode per volt of input common mode
    parameter real cm_swing = 0.0;                 // common-mode change at full differential swing

    real drive, limited, input_cm, output_cm, share;

    analog begin
        // TANH TRANSFER
        drive = V(inp, inn) + V(corrp, corrn) + offset;
        limited = swing * tanh(gain * drive / swing);

        // ONE POLE
        I(settled) <+ V(settled) - limited;
        I(settled) <+ ddt(V(settled)) / (`M_TWO_PI * pole);

        // OUTPUT COMMON MODE
        input_cm = 0.5 * (V(inp, vcm) + V(inn, vcm));
        share = V(settled) / swing;
        output_cm = cm_zero + cm_follow * input_cm + cm_swing * share * share;

        V(outp, vcm) <+ output_cm + 0.5 * V(settled);
        V(outn, vcm) <+ output_cm - 0.5 * V(settled);
    end
endmodule
