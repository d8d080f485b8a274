// =============================================================================
// conversion_bench.sv  self-checking controller bench around the ideal model
// =============================================================================
`timescale 1ns / 1ps

module conversion_bench;

    // -------------------------------------------------------------------------
    // Clock, reset and conversion times
    // -------------------------------------------------------------------------
    // The clock rises at 10 ns and every 62.5 ns after. rst_n is held low over
    // the rising edges at 10 and 72.5 ns, so the edge at 135 ns is the first
    // the controller counts: cycle 14, whose result is suppressed. Conversion
    // n then starts at cycle 0 rising, START + 16 n periods, and ends with
    // its result in cycle 14 and the resets of cycle 15.
    localparam real PERIOD     = 62.5;
    localparam real HALF       = PERIOD / 2.0;
    localparam real FIRST_EDGE = 10.0;
    localparam real RELEASE    = 100.0;
    localparam real EDGE_14    = FIRST_EDGE + 2.0 * PERIOD;
    localparam real START      = EDGE_14 + 2.0 * PERIOD;
    localparam int  CYCLES     = 16;

    // Converter scale: code = floor(512 + 512 (vinp - vinn) / 1 V), clipped.
    localparam real VCM        = 0.9;
    localparam real FULL_SCALE = 1.0;
    localparam real LSB        = FULL_SCALE / 512.0;

    // Windows for the edges of the analog phases (ns)
    localparam real EDGE_WINDOW   = 2.0;
    localparam real RELEASE_MIN   = 3.0;
    localparam real RELEASE_MAX   = 9.0;
    localparam real GATING_WINDOW = 5.0;

    // Failures printed before the rest are only counted
    localparam int  PRINTED_LIMIT = 60;

    // Input timing: the next input is applied at cycle 8 of the conversion
    // before (MIDDLE), 10 ns after the sampling instant before (AFTER_SAMPLE),
    // 1 ns after rst2 of its own conversion opens, while the offsets are
    // stored with the input gates off (STORAGE), or at cycle 1 of its own
    // conversion while the gates track (TRACKING).
    typedef enum int {MIDDLE, AFTER_SAMPLE, STORAGE, TRACKING} timing_t;

    // -------------------------------------------------------------------------
    // Converter
    // -------------------------------------------------------------------------
    real        vinp;
    real        vinn;
    logic       clk;
    logic       rst_n;
    logic [9:0] dout;
    logic       valid;
    logic       rst1;
    logic       rst2;
    logic       rst3;
    logic       pass;
    logic       drive;
    logic       trigger;
    logic       strobe;
    logic       comp;
    logic [9:0] bits;

    sar_adc_model converter (
        .vinp    (vinp),
        .vinn    (vinn),
        .clk     (clk),
        .rst_n   (rst_n),
        .dout    (dout),
        .valid   (valid),
        .rst1    (rst1),
        .rst2    (rst2),
        .rst3    (rst3),
        .pass    (pass),
        .drive   (drive),
        .trigger (trigger),
        .strobe  (strobe),
        .comp    (comp),
        .bits    (bits)
    );

    // -------------------------------------------------------------------------
    // Failure count
    // -------------------------------------------------------------------------
    int failures     = 0;
    int results_seen = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= PRINTED_LIMIT) begin
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end else if (failures == PRINTED_LIMIT + 1) begin
            $display("FAIL: further failures are counted but not printed");
        end
    endtask

    // -------------------------------------------------------------------------
    // Reference time base
    // -------------------------------------------------------------------------
    // Cycle number and time into the cycle, from the bench's own clock. Before
    // cycle 14 at 135 ns the cycle is -1.
    function automatic int cycle_at(input real time_ns);
        int count;
        if (time_ns < EDGE_14) return -1;
        count = $rtoi($floor((time_ns - EDGE_14) / PERIOD));
        return (14 + count) % CYCLES;
    endfunction

    function automatic real phase_at(input real time_ns);
        real count;
        count = $floor((time_ns - EDGE_14) / PERIOD);
        return time_ns - EDGE_14 - count * PERIOD;
    endfunction

    // Conversion whose offsets, sampling, trials and result hold at this time
    // (cycle 0 to cycle 15 after it); -1 before the first.
    function automatic int conversion_at(input real time_ns);
        if (time_ns < START) return -1;
        return $rtoi($floor((time_ns - START) / (CYCLES * PERIOD)));
    endfunction

    function automatic real edge_of(input int conversion, input int cycle_offset);
        return START + (conversion * CYCLES + cycle_offset) * PERIOD;
    endfunction

    function automatic string half_name(input logic high);
        if (high) return "high";
        return "low";
    endfunction

    // -------------------------------------------------------------------------
    // Ideal SAR result
    // -------------------------------------------------------------------------
    function automatic int ideal_code(input real differential);
        real code;
        code = $floor(512.0 + 512.0 * differential / FULL_SCALE);
        if (code < 0.0)    return 0;
        if (code > 1023.0) return 1023;
        return $rtoi(code);
    endfunction

    // DAC code during the trial of bit (13 - cycle) for a final result
    function automatic logic [9:0] trial_code(input int result, input int cycle);
        int         bit_index;
        logic [9:0] code;
        bit_index = 13 - cycle;
        code      = 10'(result);
        code      = code >> (bit_index + 1) << (bit_index + 1);
        code[bit_index] = 1'b1;
        return code;
    endfunction

    // -------------------------------------------------------------------------
    // Input list
    // -------------------------------------------------------------------------
    real     differential[$];
    int      timing[$];
    int      expected[$];

    task automatic add_input(input real value);
        differential.push_back(value);
        expected.push_back(ideal_code(value));
        case (differential.size() % 5)
            2:       timing.push_back(AFTER_SAMPLE);
            3:       timing.push_back(STORAGE);
            4:       timing.push_back(TRACKING);
            default: timing.push_back(MIDDLE);
        endcase
    endtask

    // Code edges as pairs about mid-scale, so that neighbours differ widely
    int edges[19] = '{1, 1023, 2, 1022, 3, 1021, 64, 960, 255, 769, 256, 768,
                    257, 767, 341, 683, 511, 513, 512};

    initial begin : inputs
        real value;

        // ends and clipping beyond full scale
        add_input(-1.0);
        add_input(1.0);
        add_input(1.25);
        add_input(-1.25);
        add_input(-1.6);
        add_input(1.6);

        // a fifth of an LSB either side of each edge
        foreach (edges[index]) begin
            value = (edges[index] - 512) * LSB;
            add_input(value + 0.2 * LSB);
            add_input(value - 0.2 * LSB);
        end

        // code centres across the range, alternate halves
        for (int step = 0; step < 8; step++) begin
            add_input((37 + 61 * step - 512 + 0.5) * LSB);
            add_input((986 - 61 * step - 512 + 0.5) * LSB);
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic apply_input(input int conversion);
        vinp = VCM + differential[conversion] / 2.0;
        vinn = VCM - differential[conversion] / 2.0;
    endtask

    initial begin : stimulus
        clk   = 1'b0;
        rst_n = 1'b0;
        #0.001;
        apply_input(0);
        fork
            begin : clock
                #(FIRST_EDGE - 0.001);
                forever begin
                    clk = 1'b1;
                    #HALF;
                    clk = 1'b0;
                    #HALF;
                end
            end
            begin : reset
                #(RELEASE - 0.001);
                rst_n = 1'b1;
            end
            begin : input_changes
                for (int conversion = 1; conversion < differential.size(); conversion++) begin
                    case (timing[conversion])
                        MIDDLE:       #(edge_of(conversion - 1, 8) - $realtime);
                        AFTER_SAMPLE: #(edge_of(conversion - 1, 3) + HALF + 10.0 - $realtime);
                        STORAGE:      #(edge_of(conversion, 0) + 1.0 - $realtime);
                        TRACKING:     #(edge_of(conversion, 1) - $realtime);
                    endcase
                    apply_input(conversion);
                end
            end
        join_none

        // one conversion after the last result, then the summary
        #(edge_of(differential.size() + 1, 0) - $realtime);
        if (results_seen != differential.size()) begin
            fail($sformatf("%0d results seen for %0d conversions",
                           results_seen, differential.size()));
        end
        $display("conversions: %0d", differential.size());
        $display("failures = %0d", failures);
        $finish;
    end

    // -------------------------------------------------------------------------
    // Results
    // -------------------------------------------------------------------------
    // Checked 15 ns into each cycle 14: the result of the conversion before.
    always @(posedge clk) begin : results
        int conversion;
        #15.0;
        if (cycle_at($realtime) == 14 && $realtime > START) begin
            conversion = conversion_at($realtime);
            if (valid !== 1'b1) begin
                fail($sformatf("conversion %0d gave no valid in cycle 14", conversion));
            end else if (conversion < differential.size()) begin
                results_seen = results_seen + 1;
                if (dout !== 10'(expected[conversion])) begin
                    fail($sformatf("conversion %0d, input %0.6f V: code %0d, expected %0d",
                                   conversion, differential[conversion], dout,
                                   expected[conversion]));
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Levels in each half cycle
    // -------------------------------------------------------------------------
    // Checked 15 ns into each half cycle, clear of every phase edge, from
    // the falling edge of the first cycle 14 on, where the reset state has
    // given way to the sequence. Before the first conversion no result may
    // be offered: valid stays low and dout at its reset value.
    always @(clk) begin : levels
        int         cycle;
        int         conversion;
        logic       high;
        logic       closed_1;
        logic       closed_23;
        logic       tracking;
        logic       triggered;
        logic [9:0] code;
        #15.0;
        if ($realtime < edge_of(0, 14)) begin
            if (valid !== 1'b0 || dout !== 10'd0) begin
                fail($sformatf("before the first result: valid %b and dout %0d", valid, dout));
            end
        end
        if ($realtime > EDGE_14 + HALF) begin
            cycle      = cycle_at($realtime);
            conversion = conversion_at($realtime);
            high       = phase_at($realtime) < HALF;

            // expected switch states
            closed_23 = (cycle >= 14);
            closed_1  = (cycle >= 14) || (cycle <= 2) || (cycle == 3 && high);
            tracking  = (cycle == 0 && !high) || (cycle == 1) || (cycle == 2)
                        || (cycle == 3 && high);
            triggered = (cycle >= 4 && cycle <= 13 && high);

            if (rst1 !== closed_1 || rst2 !== closed_23 || rst3 !== closed_23) begin
                fail($sformatf("cycle %0d %s: rst1 rst2 rst3 read %b%b%b, expected %b%b%b",
                               cycle, half_name(high), rst1, rst2, rst3,
                               closed_1, closed_23, closed_23));
            end
            if (pass !== tracking || drive !== !tracking) begin
                fail($sformatf("cycle %0d %s: pass and drive read %b%b, expected %b%b",
                               cycle, half_name(high), pass, drive,
                               tracking, !tracking));
            end
            if (trigger !== triggered) begin
                fail($sformatf("cycle %0d %s: trigger reads %b, expected %b",
                               cycle, half_name(high), trigger, triggered));
            end

            // valid only in cycle 14, after the first conversion
            if (valid !== (cycle == 14 && conversion >= 0)) begin
                fail($sformatf("cycle %0d %s: valid reads %b", cycle,
                               half_name(high), valid));
            end

            // DAC code: the SAR trials in cycles 4 to 13, the result kept
            // through cycles 14 to 0, the mid code from cycle 1 to 3. The
            // first conversion starts from the reset's mid code.
            if (conversion < differential.size()) begin
                if (conversion < 0 || (conversion == 0 && cycle == 0)) begin
                    code = 10'b10_0000_0000;
                end else if (cycle == 0) begin
                    code = 10'(expected[conversion - 1]);
                end else if (cycle <= 3) begin
                    code = 10'b10_0000_0000;
                end else if (cycle <= 13) begin
                    code = trial_code(expected[conversion], cycle);
                end else begin
                    code = 10'(expected[conversion]);
                end
                if (bits !== code) begin
                    fail($sformatf("conversion %0d cycle %0d: DAC code %b, expected %b",
                                   conversion, cycle, bits, code));
                end
            end

        end
    end

    // every trial strobed by 1 ns before its falling edge, no other cycle
    always @(posedge clk) begin : trials
        int cycle;
        #(HALF - 1.0);
        cycle = cycle_at($realtime);
        if (checked_now() && cycle >= 4 && cycle <= 13 && strobe !== 1'b1) begin
            fail($sformatf("conversion %0d cycle %0d: no strobe by 1 ns before the falling edge",
                           conversion_at($realtime), cycle));
        end
        if ($realtime > EDGE_14 && (cycle < 4 || cycle > 13) && strobe !== 1'b0) begin
            fail($sformatf("cycle %0d: strobe reads %b outside the trials", cycle, strobe));
        end
    end

    // -------------------------------------------------------------------------
    // Reset state
    // -------------------------------------------------------------------------
    // While rst_n is low the converter rests in the sampling state: all three
    // resets closed, input gates on, drivers off, no trigger, no strobe and no
    // result. Read every 10 ns from 5 ns to the release.
    initial begin : reset_state
        for (real at = 5.0; at < RELEASE; at = at + 10.0) begin
            #(at - $realtime);
            if ({rst1, rst2, rst3, pass, drive, trigger, strobe, valid} !== 8'b1111_0000) begin
                fail($sformatf("in reset: rst1 rst2 rst3 pass drive trigger strobe valid read %b, expected 11110000",
                               {rst1, rst2, rst3, pass, drive, trigger, strobe, valid}));
            end
        end
    end

    // -------------------------------------------------------------------------
    // Break-before-make of input gates against drivers
    // -------------------------------------------------------------------------
    always @(pass or drive) begin
        if (rst_n === 1'b1 && pass !== 1'b0 && drive !== 1'b0) begin
            fail($sformatf("input gates and drivers both on (pass %b, drive %b)", pass, drive));
        end
    end

    always @(clk) begin
        if (rst_n === 1'b1 && pass !== 1'b0 && drive !== 1'b0) begin
            fail($sformatf("input gates and drivers both on at a clock edge (pass %b, drive %b)",
                           pass, drive));
        end
    end

    // -------------------------------------------------------------------------
    // Edges of the analog phases
    // -------------------------------------------------------------------------
    // From the first conversion on, each edge must fall in its window after
    // its clock edge and after the phase it waits for.
    real rst1_opened  = -1.0;
    real rst2_opened  = -1.0;
    real rst3_opened  = -1.0;
    real pass_fell    = -1.0;
    real drive_fell   = -1.0;

    function automatic bit after_clock_edge(input int cycle, input bit rising, input real window);
        real phase;
        phase = phase_at($realtime);
        if (cycle_at($realtime) != cycle) return 1'b0;
        if (rising) return phase >= 0.0 && phase <= window;
        return phase >= HALF && phase <= HALF + window;
    endfunction

    function automatic bit checked_now();
        return $realtime >= START - 1.0 && conversion_at($realtime) < differential.size();
    endfunction

    always @(rst1) if (checked_now()) begin
        if (rst1 === 1'b1 && !after_clock_edge(14, 1'b1, EDGE_WINDOW))
            fail("rst1 closes away from cycle 14 rising");
        if (rst1 === 1'b0) begin
            rst1_opened = $realtime;
            if (!after_clock_edge(3, 1'b0, EDGE_WINDOW))
                fail("rst1 opens away from cycle 3 falling");
            if (rst2 !== 1'b0 || rst3 !== 1'b0)
                fail("rst1 opens before rst2 and rst3");
        end
        if (rst1 !== 1'b0 && rst1 !== 1'b1) fail($sformatf("rst1 reads %b", rst1));
    end

    always @(rst2) if (checked_now()) begin
        if (rst2 === 1'b1 && !after_clock_edge(14, 1'b1, EDGE_WINDOW))
            fail("rst2 closes away from cycle 14 rising");
        if (rst2 === 1'b0) begin
            rst2_opened = $realtime;
            if (!after_clock_edge(0, 1'b1, EDGE_WINDOW))
                fail("rst2 opens away from cycle 0 rising");
        end
        if (rst2 !== 1'b0 && rst2 !== 1'b1) fail($sformatf("rst2 reads %b", rst2));
    end

    always @(rst3) if (checked_now()) begin
        if (rst3 === 1'b1 && !after_clock_edge(14, 1'b1, EDGE_WINDOW))
            fail("rst3 closes away from cycle 14 rising");
        if (rst3 === 1'b0) begin
            rst3_opened = $realtime;
            if (rst2_opened < 0.0 || $realtime - rst2_opened < RELEASE_MIN
                    || $realtime - rst2_opened > RELEASE_MAX)
                fail($sformatf("rst3 opens %0.3f ns after rst2, outside %0.0f to %0.0f ns",
                               $realtime - rst2_opened, RELEASE_MIN, RELEASE_MAX));
        end
        if (rst3 !== 1'b0 && rst3 !== 1'b1) fail($sformatf("rst3 reads %b", rst3));
    end

    always @(pass) if (checked_now()) begin
        if (pass === 1'b0) begin
            pass_fell = $realtime;
            if (rst1_opened < 0.0 || $realtime <= rst1_opened
                    || $realtime - rst1_opened > GATING_WINDOW)
                fail($sformatf("input gates turn off %0.3f ns after rst1 opens, not within 0 to %0.0f ns",
                               $realtime - rst1_opened, GATING_WINDOW));
        end
        if (pass === 1'b1) begin
            if (drive_fell < 0.0 || $realtime <= drive_fell
                    || $realtime - drive_fell > GATING_WINDOW)
                fail($sformatf("input gates turn on %0.3f ns after the drivers turn off, not within 0 to %0.0f ns",
                               $realtime - drive_fell, GATING_WINDOW));
        end
        if (pass !== 1'b0 && pass !== 1'b1) fail($sformatf("pass reads %b", pass));
    end

    always @(drive) if (checked_now()) begin
        if (drive === 1'b0) begin
            drive_fell = $realtime;
            if (!after_clock_edge(0, 1'b0, EDGE_WINDOW))
                fail("drivers turn off away from cycle 0 falling");
            if (rst2 !== 1'b0 || rst3 !== 1'b0 || rst3_opened < 0.0 || $realtime <= rst3_opened)
                fail("drivers turn off before rst2 and rst3 open");
        end
        if (drive === 1'b1) begin
            if (pass_fell < 0.0 || $realtime <= pass_fell
                    || $realtime - pass_fell > GATING_WINDOW)
                fail($sformatf("drivers turn on %0.3f ns after the input gates turn off, not within 0 to %0.0f ns",
                               $realtime - pass_fell, GATING_WINDOW));
        end
        if (drive !== 1'b0 && drive !== 1'b1) fail($sformatf("drive reads %b", drive));
    end

    // -------------------------------------------------------------------------
    // Result timing
    // -------------------------------------------------------------------------
    // dout and valid change only at the rising edge of cycle 14 (valid falls
    // at cycle 15 rising), within 1 ns.
    always @(dout) if ($realtime > RELEASE) begin
        if (!after_clock_edge(14, 1'b1, 1.0))
            fail($sformatf("dout changes to %0d in cycle %0d, %0.3f ns after its rising edge",
                           dout, cycle_at($realtime), phase_at($realtime)));
    end

    always @(valid) if ($realtime > RELEASE) begin
        if (valid === 1'b1 && !after_clock_edge(14, 1'b1, 1.0))
            fail("valid rises away from cycle 14 rising");
        if (valid === 1'b0 && !after_clock_edge(15, 1'b1, 1.0))
            fail("valid falls away from cycle 15 rising");
        if (valid !== 1'b0 && valid !== 1'b1) fail($sformatf("valid reads %b", valid));
    end

    // -------------------------------------------------------------------------
    // DAC code changes
    // -------------------------------------------------------------------------
    // With the drivers on, the code changes only at the rising edges of the
    // trials and of cycle 14, where bit 0 alone takes its decision, so the
    // top plates move by 1 LSB at most when the resets close. The mid code
    // comes at cycle 1 rising, with the drivers off.
    logic [9:0] code_before = 10'b10_0000_0000;

    always @(bits) if ($realtime > EDGE_14) begin : code_changes
        int   cycle;
        logic on_trial;
        cycle    = cycle_at($realtime);
        on_trial = phase_at($realtime) <= 1.0 && cycle >= 5 && cycle <= 14;
        if (drive !== 1'b0 && !on_trial) begin
            fail($sformatf("DAC code changes from %b to %b in cycle %0d with the drivers on",
                           code_before, bits, cycle));
        end
        if (cycle == 14 && (bits ^ code_before) & 10'b11_1111_1110) begin
            fail($sformatf("DAC code changes from %b to %b as the resets close",
                           code_before, bits));
        end
        if (drive === 1'b0 && !(cycle == 1 && phase_at($realtime) <= 1.0)) begin
            fail($sformatf("DAC code changes to %b in cycle %0d away from cycle 1 rising",
                           bits, cycle));
        end
        code_before = bits;
    end

    // -------------------------------------------------------------------------
    // Trigger timing
    // -------------------------------------------------------------------------
    // The trigger rises within 1 ns of the rising edge that begins each trial
    // and falls within 1 ns of the falling edge of the same cycle.
    always @(trigger) if ($realtime > RELEASE) begin : trigger_edges
        int cycle;
        cycle = cycle_at($realtime);
        if (trigger === 1'b1 && !(cycle >= 4 && cycle <= 13 && after_clock_edge(cycle, 1'b1, 1.0)))
            fail($sformatf("trigger rises in cycle %0d, %0.3f ns after its rising edge",
                           cycle, phase_at($realtime)));
        if (trigger === 1'b0 && !(cycle >= 4 && cycle <= 13 && after_clock_edge(cycle, 1'b0, 1.0)))
            fail($sformatf("trigger falls in cycle %0d, %0.3f ns after its rising edge",
                           cycle, phase_at($realtime)));
        if (trigger !== 1'b0 && trigger !== 1'b1) fail($sformatf("trigger reads %b", trigger));
    end

    // -------------------------------------------------------------------------
    // Strobe timing
    // -------------------------------------------------------------------------
    // The strobe rises inside the high half cycle and falls within a window
    // of the falling edge.
    always @(strobe) if (checked_now()) begin
        if (strobe === 1'b1 && !(phase_at($realtime) > 0.0 && phase_at($realtime) < HALF))
            fail("strobe rises outside the high half cycle");
        if (strobe === 1'b1 && !(cycle_at($realtime) >= 4 && cycle_at($realtime) <= 13))
            fail($sformatf("strobe rises in cycle %0d, outside the trials", cycle_at($realtime)));
        if (strobe === 1'b0 && !(phase_at($realtime) >= HALF && phase_at($realtime) <= HALF + EDGE_WINDOW))
            fail("strobe falls away from the falling edge");
        if (strobe !== 1'b0 && strobe !== 1'b1) fail($sformatf("strobe reads %b", strobe));
    end

endmodule
