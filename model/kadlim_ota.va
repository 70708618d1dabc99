// Sensing OTA of the Kadlim offset loop, a low-pass ahead of a tanh transconductor.
`include "constants.vams"
`include "disciplines.vams"

module kadlim_ota_va(senp, senn, ctrl, vcm);
    inout senp, senn, ctrl, vcm;
    electrical senp, senn, ctrl, vcm;
    electrical sensed;                                 // low-passed input, from vcm
    electrical mirrored;                               // mirror half, from vcm

    parameter real ota_current = 46e-9 from (0:inf);   // output at full switching, A
    parameter real ota_input = 0.1 from (0:inf);       // input that reaches tanh(1) of it, V
    parameter real ota_offset = 0.0;                   // input-referred, V
    parameter real pole = 1e6 from (0:inf);            // input low-pass, Hz
    parameter real mirror_share = 0.0 from [0:1);      // output share that passes the mirror
    parameter real mirror_pole = 1e9 from (0:inf);     // mirror half, Hz

    real switched;

    analog begin
        // INPUT LOW-PASS
        I(sensed, vcm) <+ V(sensed, vcm) - V(senp, senn);
        I(sensed, vcm) <+ ddt(V(sensed, vcm)) / (2 * `M_PI * pole);
        switched = tanh((V(sensed, vcm) + ota_offset) / ota_input);

        // MIRROR HALF
        // The mirror node is held slow on purpose, so this half leaves the loop well below its
        // crossover and only the direct half acts above it.
        I(mirrored, vcm) <+ V(mirrored, vcm) - switched;
        I(mirrored, vcm) <+ ddt(V(mirrored, vcm)) / (2 * `M_PI * mirror_pole);

        // INTO THE INTEGRATOR
        I(ctrl, vcm) <+ -ota_current * ((1 - mirror_share) * switched + mirror_share * V(mirrored, vcm));
    end
endmodule
