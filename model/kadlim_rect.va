// Full-wave rectifier of the Kadlim RSSI, as a weak-inversion pair against a double reference device.
`include "constants.vams"
`include "disciplines.vams"

module kadlim_rect_va(inp, inn, vref, isum, vdd, vss);
    inout inp, inn, vref, isum, vdd, vss;
    electrical inp, inn, vref, isum, vdd, vss;

    parameter real tail = 1.5e-6 from (0:inf);     // pair plus reference, A
    parameter real ratio = 2.0 from (0:inf);       // reference against one input device at equal gate voltage
    parameter real slope = 1.5 from (0:inf);       // subthreshold slope factor n
    parameter real dibl = 0.0;                     // gate-voltage equivalent of the drain voltage on isum

    real thermal, drain, xp, xn, top, pair;

    analog begin
        thermal = slope * $vt;
        drain = dibl * V(isum, vdd);
        xp = (V(inp, vref) + drain) / thermal;
        xn = (V(inn, vref) + drain) / thermal;

        // i_pair = tail (e^xp + e^xn) / (e^xp + e^xn + ratio), scaled against overflow
        top = max(xp, xn);
        pair = exp(xp - top) + exp(xn - top);
        I(isum, vss) <+ tail * pair / (pair + ratio * exp(-top));
    end
endmodule
