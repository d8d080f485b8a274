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
    output logic       trigger,
    output logic [9:0] bits,
    output logic [9:0] dout,
    output logic       valid
);

    // -------------------------------------------------------------------------
    // Cycle numbers
    // -------------------------------------------------------------------------
    localparam logic [3:0] CYCLE_RELEASE     = 4'd0;
    localparam logic [3:0] CYCLE_MID_CODE    = 4'd1;
    localparam logic [3:0] CYCLE_SAMPLE      = 4'd3;
    localparam logic [3:0] CYCLE_FIRST_TRIAL = 4'd4;
    localparam logic [3:0] CYCLE_LAST_TRIAL  = 4'd13;
    localparam logic [3:0] CYCLE_CAPTURE     = 4'd14;
    localparam logic [9:0] MID_CODE          = 10'b10_0000_0000;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [3:0] bit_index;
    logic       converting;
    logic       tracking;
    logic       trigger_rise;
    logic       trigger_fall;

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
            trigger_rise  <= 1'b0;
        end else begin
            cycle         <= next_cycle;
            strobe_enable <= 1'b1;
            valid         <= 1'b0;

            // take a decision and try the next bit
            if (converting && cycle >= CYCLE_FIRST_TRIAL && cycle <= CYCLE_LAST_TRIAL) begin
                bits[bit_index] <= comp;
                if (bit_index != 4'd0) begin
                    bits[bit_index - 4'd1] <= 1'b1;
                end
            end

            // result out and resets closed, the DAC on the last code
            if (next_cycle == CYCLE_CAPTURE) begin
                reset_phase <= 1'b1;
                valid       <= converting;
                if (converting) begin
                    dout <= {bits[9:1], comp};
                end
                converting  <= 1'b0;
            end

            if (next_cycle == CYCLE_RELEASE) begin
                reset_phase <= 1'b0;
            end

            // drivers are off since the falling edge before
            if (next_cycle == CYCLE_MID_CODE) begin
                bits <= MID_CODE;
            end

            if (next_cycle == CYCLE_FIRST_TRIAL) begin
                converting <= 1'b1;
            end

            // strobe trigger of each trial
            if (next_cycle >= CYCLE_FIRST_TRIAL && next_cycle <= CYCLE_LAST_TRIAL) begin
                trigger_rise <= !trigger_rise;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Falling edge: input tracking, top-plate release, trigger end
    // -------------------------------------------------------------------------
    // The input gates turn on at the falling edge of cycle 0, after rst2 and
    // rst3 have opened with the bottom plates on the references. rst1 opens
    // at the falling edge of cycle 3, which is the sampling instant.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tracking     <= 1'b1;
            sample_phase <= 1'b1;
            trigger_fall <= 1'b0;
        end else begin
            tracking     <= (cycle >= CYCLE_CAPTURE) || (cycle < CYCLE_SAMPLE);
            sample_phase <= (cycle < CYCLE_SAMPLE);
            trigger_fall <= trigger_rise;
        end
    end

    // rst1 closes with rst2 and rst3 at the rising edge of cycle 14, while
    // the DAC keeps the last code, so the top plates move by 1 LSB at most.
    assign track_phase = tracking || reset_phase;

    // The trigger rises at the rising edge that begins a trial and falls at
    // the next falling edge. Each edge comes from a register clocked beside
    // the bits, so it leaves with the bits' clock-to-output.
    assign trigger = trigger_rise ^ trigger_fall;

endmodule
