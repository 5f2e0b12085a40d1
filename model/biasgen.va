// biasgen: delivered currents against supply, temperature, enable and standby

`include "constants.vams"
`include "disciplines.vams"

module biasgen(vdd, vss, en, iref, sink, source, stby);
    inout vdd, vss, en, iref, sink, source, stby;
    electrical vdd, vss, en, iref, sink, source, stby;
    electrical reference, lines;

    // fitted at one corner by the model bench
    parameter real i0 = 10e-6 from (0:inf);
    parameter real tnom = 27;
    parameter real vnom = 1.2 from (0:inf);
    parameter real a = 0;
    parameter real b = 0;
    parameter real c = 0;
    parameter real sink_ratio = 1 from (0:inf);
    parameter real source_ratio = 1 from (0:inf);
    parameter real tau = 100e-9 from (0:inf);
    parameter real tau_line = 100e-9 from (0:inf);
    parameter real supply_ratio = 9 from [0:inf);
    parameter real standby_ratio = 2 from [0:inf);
    parameter real ioff = 0 from [0:inf);

    // An output loses its current smoothly within a few vsat of its rail, so that an
    // open pin settles at the rail instead of running away.
    parameter real vsat = 0.05 from (0:inf);
    // width of the input thresholds, which sit at half the supply
    parameter real ven = 0.02 from (0:inf);

    real dt, dv, current, enable, running, on;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        dv = V(vdd, vss) - vnom;
        current = i0 * (1 + a * dt + b * dt * dt) * (1 + c * dv);

        // The reference follows en with a lag of tau, and the lines follow en with stby low with a
        // lag of tau_line. A wake from power-down waits for both, one from standby for the lines only.
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / ven));
        running = enable * 0.5 * (1 - tanh((V(stby, vss) - 0.5 * V(vdd, vss)) / ven));
        I(reference) <+ V(reference) - enable;
        I(reference) <+ tau * ddt(V(reference));
        I(lines) <+ V(lines) - running;
        I(lines) <+ tau_line * ddt(V(lines));
        on = V(reference) * V(lines);

        // delivered currents
        I(vdd, iref) <+ current * on * tanh(V(vdd, iref) / vsat);
        I(sink, vss) <+ sink_ratio * current * on * tanh(V(sink, vss) / vsat);
        I(vdd, source) <+ source_ratio * current * on * tanh(V(vdd, source) / vsat);

        // supply, monitor and outputs excluded
        I(vdd, vss) <+ current * (standby_ratio * V(reference) + (supply_ratio - standby_ratio) * on) + ioff;
    end
endmodule
