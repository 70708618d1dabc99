// Integrator and feedback pair of the Kadlim offset loop, referred to the first stage's input.
`include "constants.vams"
`include "disciplines.vams"

module kadlim_ocl_va(ctrl, corrp, corrn, vcm);
    inout ctrl, corrp, corrn, vcm;
    electrical ctrl, corrp, corrn, vcm;

    parameter real capacitance = 47e-12 from (0:inf);  // integrator, F
    parameter real feedback = 5e-6 from (0:inf);       // feedback pair, A/V
    parameter real feedback_range = 0.3 from (0:inf);  // ctrl at which it reaches tanh(1) of its limit, V
    parameter real referral = 1e3;                     // first-stage input volts per ampere at its folding nodes

    real correction;

    analog begin
        // INTEGRATOR
        I(ctrl, vcm) <+ ddt(capacitance * V(ctrl, vcm));

        // FEEDBACK PAIR
        correction = feedback * feedback_range * tanh(V(ctrl, vcm) / feedback_range);
        V(corrp, corrn) <+ referral * correction;
    end
endmodule
