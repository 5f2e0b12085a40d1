// biasgen: delivered currents against supply, temperature and enable

`include "constants.vams"
`include "disciplines.vams"

module biasgen(vdd, vss, en, iref, sink, source);
    inout vdd, vss, en, iref, sink, source;
    electrical vdd, vss, en, iref, sink, source;
    electrical wake;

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
    parameter real supply_ratio = 9 from [0:inf);
    parameter real ioff = 0 from [0:inf);

    // An output loses its current smoothly within a few vsat of its rail, so that an
    // open pin settles at the rail instead of running away.
    parameter real vsat = 0.05 from (0:inf);
    // width of the enable threshold, which sits at half the supply
    parameter real ven = 0.02 from (0:inf);

    real dt, dv, current, enable, on;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        dv = V(vdd, vss) - vnom;
        current = i0 * (1 + a * dt + b * dt * dt) * (1 + c * dv);

        // first-order lag on en: tau d(on)/dt + on = enable
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / ven));
        I(wake) <+ V(wake) - enable;
        I(wake) <+ tau * ddt(V(wake));
        on = V(wake);

        // delivered currents
        I(vdd, iref) <+ current * on * tanh(V(vdd, iref) / vsat);
        I(sink, vss) <+ sink_ratio * current * on * tanh(V(sink, vss) / vsat);
        I(vdd, source) <+ source_ratio * current * on * tanh(V(vdd, source) / vsat);

        // supply, monitor and outputs excluded
        I(vdd, vss) <+ supply_ratio * current * on + ioff;
    end
endmodule
