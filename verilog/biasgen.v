// biasgen analog hard macro, a blackbox for synthesis and place and route

(* blackbox *)
module biasgen (
`ifdef USE_POWER_PINS
    inout  vdd,
    inout  vss,
`endif
    input  en,
    output vbn,
    output vcn,
    output vbp,
    output vcp,
    output vabn,
    output vabp,
    output iref,
    input  stby
);
endmodule
