`include "constants.vams"
`include "disciplines.vams"

module pigvolt(vdd, vss, vref, trim0, trim1, trim2, trim3, trim4);
    inout vdd, vss, vref;
    input trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, vref, trim0, trim1, trim2, trim3, trim4;
    electrical state;

    // centre code at 27 C and the nominal supply
    parameter real vref0 = 1.2 from (0:inf);
    parameter real tc1 = 0;
    parameter real tc2 = 0;
    parameter real supply = 0;
    parameter real vnominal = 3.3 from (0:inf);
    parameter real rout = 1e3 from (0:inf);

    // start-up
    parameter real threshold = 1.3 from (0:inf);
    parameter real width = 0.1 from (0:inf);
    parameter real tau = 10e-6 from (0:inf);
    parameter real current = 2e-6 from [0:inf);

    // trim law
    parameter real vbe = 0.6046 from (0:inf);
    parameter real ptc = 1 / 300.15;
    parameter real k = 1.171875 from (0:inf);
    parameter real fixed = 15 from (0:inf);
    parameter real step = 0.25 from (0:inf);
    parameter integer centre = 15 from [0:31];

    real tnominal, dt, code, ratio, ptat, level, x, enable;

    analog function real bit;
        input pin, high;
        real pin, high;
        bit = 0.5 * (1 + tanh((pin - 0.5 * high) / 0.05));
    endfunction

    analog begin
        tnominal = 27 + `P_CELSIUS0;
        dt = $temperature - tnominal;

        code = bit(V(trim0, vss), V(vdd, vss)) + 2 * bit(V(trim1, vss), V(vdd, vss))
             + 4 * bit(V(trim2, vss), V(vdd, vss)) + 8 * bit(V(trim3, vss), V(vdd, vss))
             + 16 * bit(V(trim4, vss), V(vdd, vss));

        // each set bit shorts its share of the PTAT resistor
        ratio = (fixed + step * (31 - code)) / (fixed + step * (31 - centre));
        ptat = (vref0 - k * vbe) * (1 + ptc * dt);

        level = vref0 + tc1 * dt + tc2 * dt * dt + (ratio - 1) * ptat + supply * (V(vdd, vss) - vnominal);
        // a cubic step, so that the reference is fully on within one width of the threshold
        x = (V(vdd, vss) - threshold) / width;
        if (x <= -1)
            enable = 0;
        else if (x >= 1)
            enable = 1;
        else
            enable = 0.5 + 0.75 * x - 0.25 * x * x * x;

        I(state, vss) <+ V(state, vss) - enable * level;
        I(state, vss) <+ ddt(tau * V(state, vss));

        I(vref, vss) <+ (V(vref, vss) - V(state, vss)) / rout;
        I(vdd, vss) <+ current * enable;
    end
endmodule
