// RSSI summing load and follower of the Kadlim limiter.
`include "constants.vams"
`include "disciplines.vams"

module kadlim_rssi_va(vdd, isum, rssi, vss);
    inout vdd, isum, rssi, vss;
    electrical vdd, isum, rssi, vss;
    electrical copy;                               // filtered copy current times r_trans, from vss

    // summing diode, EKV law: i = i_spec ln^2(1 + exp((vsg - vt0) / (2 n vt)))
    parameter real i_spec = 1e-6 from (0:inf);
    parameter real vt0 = 0.4;
    parameter real slope = 1.4 from (0:inf);

    // load: v_load = load_zero + r_trans i + r_square i^2
    parameter real load_zero = 0.0;
    parameter real r_trans = 60e3;
    parameter real r_square = 0.0;
    parameter real pole = 500e3 from (0:inf);      // load resistor with its filter capacitor, Hz

    // follower: v_rssi = v_load + shift + shift_slope (v_load - 0.3) + shift_curve (v_load - 0.3)^2
    parameter real shift = 0.5;
    parameter real shift_slope = 0.0;
    parameter real shift_curve = 0.0;

    real overdrive, diode, load;

    analog begin
        // SUMMING DIODE
        overdrive = (V(vdd, isum) - vt0) / (2 * slope * $vt);
        diode = i_spec * pow(ln(1 + limexp(overdrive)), 2);
        I(vdd, isum) <+ diode;

        // COPY AND FILTER
        // The copy is linear in the diode current. Its curvature comes from the load voltage on
        // the copy's drain, so it is applied after the filter, as in the circuit.
        I(copy, vss) <+ V(copy, vss) - r_trans * diode;
        I(copy, vss) <+ ddt(V(copy, vss)) / (`M_TWO_PI * pole);
        load = load_zero + V(copy, vss) + r_square * pow(V(copy, vss) / r_trans, 2);

        // FOLLOWER
        V(rssi, vss) <+ load + shift + shift_slope * (load - 0.3) + shift_curve * pow(load - 0.3, 2);
    end
endmodule
