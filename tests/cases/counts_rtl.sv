// stand-in for the parameter list of cf_seq
module counts_rtl #(
    parameter int ENABLE_CYCLE         = 2,
    parameter int RELEASE_CYCLE        = 14,
    parameter int READY_CYCLE          = 54,
    parameter int READY_CYCLE_ORDER    = 57,
    parameter int READY_CYCLE_BW       = 66,
    parameter int READY_CYCLE_BW_ORDER = 83
) ();
endmodule
