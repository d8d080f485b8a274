// =============================================================================
// reset_bench.sv  controller outputs known from the reset on
// =============================================================================
`timescale 1ns / 1ps

module reset_bench;

    // -------------------------------------------------------------------------
    // Clock and reset
    // -------------------------------------------------------------------------
    // rst_n is low from time 0 over the rising edges at 10 and 72.5 ns and
    // rises at 100 ns. Icarus starts every register unknown, so a register
    // that the reset misses shows as x at the checks below.
    localparam real PERIOD      = 62.5;
    localparam real HALF        = PERIOD / 2.0;
    localparam real FIRST_EDGE  = 10.0;
    localparam real RELEASE     = 100.0;
    localparam int  CONVERSIONS = 5;
    localparam int  CYCLES      = 16;

    logic clk;
    logic rst_n;

    // -------------------------------------------------------------------------
    // Controller alone
    // -------------------------------------------------------------------------
    // Its decision comes from the bench: a known bit that changes 19 ns after
    // each rising edge, as the sequencer's hold latch does.
    logic       comp;
    logic       reset_phase;
    logic       track_phase;
    logic       sample_phase;
    logic       strobe_enable;
    logic       trigger;
    logic [9:0] bits;
    logic [9:0] dout;
    logic       valid;

    sar_ctrl controller (
        .clk           (clk),
        .rst_n         (rst_n),
        .comp          (comp),
        .reset_phase   (reset_phase),
        .track_phase   (track_phase),
        .sample_phase  (sample_phase),
        .strobe_enable (strobe_enable),
        .trigger       (trigger),
        .bits          (bits),
        .dout          (dout),
        .valid         (valid)
    );

    // -------------------------------------------------------------------------
    // Controller in the model
    // -------------------------------------------------------------------------
    real        vinp;
    real        vinn;
    logic [9:0] model_dout;
    logic       model_valid;
    logic       rst1;
    logic       rst2;
    logic       rst3;
    logic       pass;
    logic       drive;
    logic       model_trigger;
    logic       strobe;
    logic       model_comp;
    logic [9:0] model_bits;

    sar_adc_model converter (
        .vinp    (vinp),
        .vinn    (vinn),
        .clk     (clk),
        .rst_n   (rst_n),
        .dout    (model_dout),
        .valid   (model_valid),
        .rst1    (rst1),
        .rst2    (rst2),
        .rst3    (rst3),
        .pass    (pass),
        .drive   (drive),
        .trigger (model_trigger),
        .strobe  (strobe),
        .comp    (model_comp),
        .bits    (model_bits)
    );

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    int unsigned pattern = 32'h1234_5678;

    initial begin : stimulus
        clk   = 1'b0;
        rst_n = 1'b0;
        comp  = 1'b0;
        vinp  = 0.9 + 0.1234;
        vinn  = 0.9 - 0.1234;
        fork
            begin : clock
                #FIRST_EDGE;
                forever begin
                    clk = 1'b1;
                    #HALF;
                    clk = 1'b0;
                    #HALF;
                end
            end
            begin : reset
                #RELEASE;
                rst_n = 1'b1;
            end
        join_none
    end

    // decision bits from a fixed linear feedback register
    always @(posedge clk) begin
        #19.0;
        pattern = {pattern[30:0], pattern[31] ^ pattern[21] ^ pattern[1] ^ pattern[0]};
        comp    = pattern[0];
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    // Each output is read 0.5 ns after every clock edge and 0.5 ns before the
    // next, from the first rising edge on. An output counts once however often
    // it is unknown. The circuit's hold latch takes no reset, so the model's
    // comp is read from the first strobe on.
    localparam int OUTPUTS = 19;

    string names[OUTPUTS] = '{
        "sar_ctrl reset_phase", "sar_ctrl track_phase", "sar_ctrl sample_phase",
        "sar_ctrl strobe_enable", "sar_ctrl trigger", "sar_ctrl bits", "sar_ctrl dout",
        "sar_ctrl valid", "model dout", "model valid", "model rst1", "model rst2",
        "model rst3", "model pass", "model drive", "model trigger", "model strobe",
        "model comp", "model bits"};
    bit  unknown[OUTPUTS];
    int  checks = 0;
    bit  strobed = 1'b0;

    always @(posedge strobe) strobed = 1'b1;

    function automatic bit known(input logic [9:0] value);
        return !$isunknown(value);
    endfunction

    task automatic check_outputs();
        bit state[OUTPUTS];
        state[0]  = known(reset_phase);
        state[1]  = known(track_phase);
        state[2]  = known(sample_phase);
        state[3]  = known(strobe_enable);
        state[4]  = known(trigger);
        state[5]  = known(bits);
        state[6]  = known(dout);
        state[7]  = known(valid);
        state[8]  = known(model_dout);
        state[9]  = known(model_valid);
        state[10] = known(rst1);
        state[11] = known(rst2);
        state[12] = known(rst3);
        state[13] = known(pass);
        state[14] = known(drive);
        state[15] = known(model_trigger);
        state[16] = known(strobe);
        state[17] = known(model_comp) || !strobed;
        state[18] = known(model_bits);
        checks = checks + 1;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (!state[index] && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("UNKNOWN at %0.3f ns: %s first reads x or z", $realtime, names[index]);
            end
        end
    endtask

    always @(clk) if ($realtime >= FIRST_EDGE) begin
        #0.5;
        check_outputs();
        #(HALF - 1.0);
        check_outputs();
    end

    // -------------------------------------------------------------------------
    // Summary
    // -------------------------------------------------------------------------
    initial begin : summary
        int count;
        #(RELEASE + (CONVERSIONS * CYCLES + 2) * PERIOD);
        count = 0;
        foreach (unknown[index]) count = count + unknown[index];
        $display("checks: %0d of %0d outputs each", checks, OUTPUTS);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
