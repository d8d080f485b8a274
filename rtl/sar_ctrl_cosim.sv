// =============================================================================
// sar_ctrl_cosim.sv  d_cosim wrapper with one input and output vector
// =============================================================================

module sar_ctrl_cosim (
    input  logic [2:0]  in,
    output logic [25:0] out
);

// The d_cosim shim of ngspice never sets a random reset, so the wrapper's
// constructor does it before the controller (kept out of line by
// sar_ctrl.vlt) resets its variables. Seed 7 is fixed for repeatable runs.
`ifdef VERILATOR
`systemc_ctor
    Verilated::threadContextp()->randReset(2);
    Verilated::threadContextp()->randSeed(7);
`verilog
`endif

    sar_ctrl controller (
        .clk           (in[0]),
        .comp          (in[1]),
        .rst_n         (in[2]),
        .reset_phase   (out[25]),
        .track_phase   (out[24]),
        .sample_phase  (out[23]),
        .strobe_enable (out[22]),
        .trigger       (out[21]),
        .bits          (out[20:11]),
        .dout          (out[10:1]),
        .valid         (out[0])
    );

endmodule
