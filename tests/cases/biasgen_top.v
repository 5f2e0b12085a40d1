// a top level that places biasgen, as a chip's netlist does

module biasgen_top (
`ifdef USE_POWER_PINS
    inout  vdd,
    inout  vss,
`endif
    input  enable,
    output sink_gate,
    output sink_cascode,
    output source_gate,
    output source_cascode,
    output classab_n,
    output classab_p,
    output monitor,
    input  standby
);

    biasgen bias (
`ifdef USE_POWER_PINS
        .vdd(vdd),
        .vss(vss),
`endif
        .en(enable),
        .vbn(sink_gate),
        .vcn(sink_cascode),
        .vbp(source_gate),
        .vcp(source_cascode),
        .vabn(classab_n),
        .vabp(classab_p),
        .iref(monitor),
        .stby(standby)
    );

endmodule
