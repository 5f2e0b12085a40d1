// the same top level with the supplies always connected, which needs USE_POWER_PINS

module biasgen_top_powered (
    inout  vdd,
    inout  vss,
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
        .vdd(vdd),
        .vss(vss),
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
