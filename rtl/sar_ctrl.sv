// =============================================================================
// sar_ctrl.sv  conversion and auto-zero controller of the SAR converter
// =============================================================================

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       reset_phase,
    output logic       track_phase,
    output logic       sample_phase,
    output logic       strobe_enable,
    output logic [9:0] bits,
    output logic [9:0] dout,
    output logic       valid
);

    // -------------------------------------------------------------------------
    // Cycle numbers
    // -------------------------------------------------------------------------
    localparam logic [3:0] CYCLE_FIRST_TRIAL = 4'd4;
    localparam logic [3:0] CYCLE_LAST_TRIAL  = 4'd13;
    localparam logic [3:0] CYCLE_CAPTURE     = 4'd14;
    localparam logic [3:0] CYCLE_RELEASE     = 4'd15;
    localparam logic [9:0] MID_CODE          = 10'b10_0000_0000;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [3:0] bit_index;
    logic       converting;
    logic       tracking;

    assign next_cycle = cycle + 4'd1;

    // Trial of the cycle that ends at this edge: cycle 4 tries bit 9.
    assign bit_index = 4'd13 - cycle;

    // -------------------------------------------------------------------------
    // Rising edge: count, decide, step the DAC
    // -------------------------------------------------------------------------
    // The reset state is the sampling state: all resets closed, input gates
    // on, drivers off, no strobe and no result.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle         <= CYCLE_LAST_TRIAL;
            bits          <= MID_CODE;
            dout          <= '0;
            valid         <= 1'b0;
            reset_phase   <= 1'b1;
            strobe_enable <= 1'b0;
            converting    <= 1'b0;
        end else begin
            cycle         <= next_cycle;
            strobe_enable <= 1'b1;
            valid         <= 1'b0;

            // take a decision and try the next bit
            if (cycle >= CYCLE_FIRST_TRIAL && cycle <= CYCLE_LAST_TRIAL) begin
                bits[bit_index] <= comp;
                if (bit_index != 4'd0) begin
                    bits[bit_index - 4'd1] <= 1'b1;
                end
            end

            // result out, offsets stored on the mid code
            if (next_cycle == CYCLE_CAPTURE) begin
                reset_phase <= 1'b1;
                bits        <= MID_CODE;
                valid       <= converting;
                if (converting) begin
                    dout <= {bits[9:1], comp};
                end
                converting  <= 1'b0;
            end

            if (next_cycle == CYCLE_RELEASE) begin
                reset_phase <= 1'b0;
            end

            if (next_cycle == CYCLE_FIRST_TRIAL) begin
                converting <= 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Falling edge: top-plate release and input tracking
    // -------------------------------------------------------------------------
    // rst1 opens at the falling edge of cycle 3, which is the sampling
    // instant. The input gates turn on at the falling edge of cycle 15, after
    // the stage offsets are stored with the bottom plates on the references.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tracking     <= 1'b1;
            sample_phase <= 1'b1;
        end else begin
            tracking     <= (cycle >= CYCLE_CAPTURE) || (cycle <= 4'd2);
            sample_phase <= (cycle == CYCLE_RELEASE) || (cycle <= 4'd2);
        end
    end

    // rst1 closes with rst2 and rst3 at the rising edge of cycle 14, as the
    // DAC jumps to the mid code: left open for that half cycle, the jump
    // saturated stage 1, which had not recovered when rst2 opened.
    assign track_phase = tracking || reset_phase;

endmodule
