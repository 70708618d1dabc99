// Sensing OTA of the Kadlim offset loop, a low-pass ahead of a tanh transconductor.
`include "constants.vams"
`include "disciplines.vams"

module kadlim_ota_va(senp, senn, ctrl, vcm);
    inout senp, senn, ctrl, vcm;
    electrical senp, senn, ctrl, vcm;
    electrical sensed;                                 // low-passed input, from vcm

    parameter real ota_current = 46e-9 from (0:inf);   // output at full switching, A
    parameter real ota_input = 0.1 from (0:inf);       // input that reaches tanh(1) of it, V
    parameter real ota_offset = 0.0;                   // input-referred, V
    parameter real pole = 1e6 from (0:inf);            // input low-pass, Hz

    analog begin
        // INPUT LOW-PASS
        I(sensed, vcm) <+ V(sensed, vcm) - V(senp, senn);
        I(sensed, vcm) <+ ddt(V(sensed, vcm)) / (2 * `M_PI * pole);

        // INTO THE INTEGRATOR
        I(ctrl, vcm) <+ -ota_current * tanh((V(sensed, vcm) + ota_offset) / ota_input);
    end
endmodule
