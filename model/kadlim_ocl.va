// Offset-cancellation loop of the Kadlim limiter, referred to the first stage's input.
`include "constants.vams"
`include "disciplines.vams"

module kadlim_ocl_va(senp, senn, corrp, corrn, vcm);
    inout senp, senn, corrp, corrn, vcm;
    electrical senp, senn, corrp, corrn, vcm;
    electrical ctrl;                               // integrator, from vcm

    parameter real ota_current = 46e-9 from (0:inf);   // OTA output at full switching, A
    parameter real ota_input = 0.1 from (0:inf);       // input that reaches tanh(1) of it, V
    parameter real ota_offset = 0.0;                   // input-referred, V
    parameter real capacitance = 47e-12 from (0:inf);  // integrator, F
    parameter real feedback = 5e-6 from (0:inf);       // feedback pair, A/V
    parameter real feedback_range = 0.3 from (0:inf);  // ctrl at which it reaches tanh(1) of its limit, V
    parameter real referral = 1e3;                     // first-stage input volts per ampere at its folding nodes

    real ota, correction;

    analog begin
        // OTA INTO THE INTEGRATOR
        ota = ota_current * tanh((V(senp, senn) + ota_offset) / ota_input);
        I(ctrl, vcm) <+ -ota;
        I(ctrl, vcm) <+ ddt(capacitance * V(ctrl, vcm));

        // FEEDBACK PAIR
        correction = feedback * feedback_range * tanh(V(ctrl, vcm) / feedback_range);
        V(corrp, corrn) <+ referral * correction;
    end
endmodule
