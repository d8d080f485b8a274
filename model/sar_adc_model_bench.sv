// =============================================================================
// sar_adc_model_bench.sv  sine and DC records of the real-number model
// =============================================================================

`timescale 1ns / 1ps

module sar_adc_model_bench;

    localparam real CLOCK_PERIOD = 62.5;
    localparam real CONVERSION   = 16 * CLOCK_PERIOD;
    localparam real INPUT_STEP   = 0.25;
    localparam real PI           = 3.14159265358979323846;

    // -------------------------------------------------------------------------
    // Record settings
    // -------------------------------------------------------------------------
    // +sine: points, cycles over the record, amplitude (V differential) and
    // phase; +dc_inputs: a file of differential inputs (V), one a line.
    int    points    = 1024;
    int    cycles    = 509;
    real   amplitude = 0.944;
    real   phase     = 0.3;
    real   common    = 0.9;
    string dc_path;
    string code_path;
    bit    dc_mode;
    real   dc_inputs [$];
    int    dc_count;

    // -------------------------------------------------------------------------
    // Converter
    // -------------------------------------------------------------------------
    real        vinp = 0.9;
    real        vinn = 0.9;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [9:0] dout;
    logic       valid;
    logic       rst1, rst2, rst3, pass, drive, trigger, strobe, comp;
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
    // Clock and reset
    // -------------------------------------------------------------------------
    // rst_n is held low over the first two rising edges, as on transistors.
    initial begin
        #10;
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 2);
            clk = 1'b0;
            #(CLOCK_PERIOD / 2);
        end
    end

    initial #100 rst_n = 1'b1;

    // -------------------------------------------------------------------------
    // Settings and inputs
    // -------------------------------------------------------------------------
    task automatic read_inputs(input string path);
        int  file;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "bench: cannot open %s", path);
        while ($fscanf(file, "%f", value) == 1) dc_inputs.push_back(value);
        dc_count = dc_inputs.size();
        if (!$feof(file)) $fatal(1, "bench: %s holds a line that is not a number", path);
        $fclose(file);
        if (dc_count == 0) $fatal(1, "bench: %s holds no input", path);
    endtask

    task automatic read_settings();
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("amplitude=%f", amplitude));
        if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "bench: no +codes=PATH");
        dc_mode = $value$plusargs("dc_inputs=%s", dc_path);
        if (dc_mode) read_inputs(dc_path);
    endtask

    bit settings_ready = 1'b0;

    // Sine: the input moves every INPUT_STEP while the input gates are on,
    // the only time the converter sees it, and holds in between. DC: each
    // input holds for one conversion and moves just after a result, while the
    // input gates are off.
    function automatic real sine(input real time_ns);
        return 0.5 * amplitude * $sin(2.0 * PI * cycles * time_ns / (points * CONVERSION) + phase);
    endfunction

    initial begin
        wait (settings_ready);
        if (!dc_mode) begin
            forever begin
                vinp = common + sine($realtime);
                vinn = common - sine($realtime);
                if (pass) #(INPUT_STEP);
                else @(posedge pass);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Results
    // -------------------------------------------------------------------------
    // The first result after reset is dropped, so every kept conversion has
    // tracked a whole sampling phase.
    int file;
    int taken;
    int wanted;

    initial begin
        read_settings();
        settings_ready = 1'b1;
        file   = $fopen(code_path, "w");
        if (file == 0) $fatal(1, "bench: cannot write %s", code_path);
        wanted = dc_mode ? dc_count : points;
        taken  = -1;
        if (dc_mode) begin
            vinp = common + 0.5 * dc_inputs[0];
            vinn = common - 0.5 * dc_inputs[0];
        end
        while (taken < wanted) begin
            @(posedge valid);
            #5;
            if (taken >= 0) $fdisplay(file, "%0d", dout);
            taken++;
            if (dc_mode && taken >= 0 && taken < dc_count) begin
                vinp = common + 0.5 * dc_inputs[taken];
                vinn = common - 0.5 * dc_inputs[taken];
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
