// =============================================================================
// sar_adc_model.sv  real-number model of the SAR converter
// =============================================================================

`timescale 1ns / 1ps

module sar_adc_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    output logic [9:0] dout,
    output logic       valid,
    output logic       rst1,
    output logic       rst2,
    output logic       rst3,
    output logic       pass,
    output logic       drive,
    output logic       trigger,
    output logic       strobe,
    output logic       comp,
    output logic [9:0] bits
);

    // -------------------------------------------------------------------------
    // Sequencer and gating delays (ns)
    // -------------------------------------------------------------------------
    // Typical delays of the architecture's timing. The codes do not depend on
    // them, since the model's DAC and comparator settle at once. The strobe
    // delay counts from the trigger, whose replica of the gating cancels the
    // gating's own delay, so it stands alone.
    localparam real RELEASE_DELAY   = 6.0;
    localparam real STROBE_DELAY    = 21.0;
    localparam real DRIVE_OFF_DELAY = 0.7;
    localparam real PASS_ON_DELAY   = 1.6;
    localparam real PASS_OFF_DELAY  = 1.5;
    localparam real DRIVE_ON_DELAY  = 3.0;

    localparam real BOLTZMANN       = 1.380649e-23;
    localparam real TIE_TOLERANCE   = 1.0e-12;
    localparam int  GATE_POINTS_MAX = 64;

    // -------------------------------------------------------------------------
    // Parameters, ideal by default
    // -------------------------------------------------------------------------
    // Weights are the top-plate step for a volt on a bit's bottom plate. The
    // default array is exactly binary with no top-plate load, and a
    // temperature of 0 K leaves the sampling free of kT/C noise.
    real vrefp                  = 1.4;
    real vrefn                  = 0.4;
    real vcm                    = 0.9;
    real weight_p         [0:9];
    real weight_n         [0:9];
    real weight_dummy_p         = 1.0 / 1024.0;
    real weight_dummy_n         = 1.0 / 1024.0;
    real gate_input       [0:GATE_POINTS_MAX-1];
    real gate_resistance  [0:GATE_POINTS_MAX-1];
    real gate_capacitance [0:GATE_POINTS_MAX-1];
    int  gate_points            = 1;
    real source_resistance      = 0.0;
    real topplate_capacitance_p = 15.0e-12;
    real topplate_capacitance_n = 15.0e-12;
    real temperature            = 0.0;
    real comparator_noise       = 0.0;
    real comparator_offset      = 0.0;

    int  seed                   = 1;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------
    logic reset_phase;
    logic track_phase;
    logic sample_phase;
    logic strobe_enable;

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
    // Parameter file
    // -------------------------------------------------------------------------
    function automatic string without_comment(input string line);
        for (int k = 0; k < line.len(); k++) begin
            if (line[k] == "#") return line.substr(0, k - 1);
        end
        return line;
    endfunction

    function automatic bit is_blank(input string line);
        for (int k = 0; k < line.len(); k++) begin
            if (line[k] != " " && line[k] != "\t" && line[k] != "\n" && line[k] != "\r")
                return 1'b0;
        end
        return 1'b1;
    endfunction

    // Returns 0 for a name the model does not know. Names are compared in an
    // if chain, because vvp stops on a case statement over strings.
    function automatic bit set_parameter(input string name, input real value);
        string indexed;
        for (int k = 0; k < 10; k++) begin
            indexed = $sformatf("weight_p_%0d", k);
            if (name == indexed) begin weight_p[k] = value; return 1'b1; end
            indexed = $sformatf("weight_n_%0d", k);
            if (name == indexed) begin weight_n[k] = value; return 1'b1; end
        end
        for (int k = 0; k < GATE_POINTS_MAX; k++) begin
            indexed = $sformatf("gate_input_%0d", k);
            if (name == indexed) begin gate_input[k] = value; return 1'b1; end
            indexed = $sformatf("gate_resistance_%0d", k);
            if (name == indexed) begin gate_resistance[k] = value; return 1'b1; end
            indexed = $sformatf("gate_capacitance_%0d", k);
            if (name == indexed) begin gate_capacitance[k] = value; return 1'b1; end
        end
        if      (name == "vrefp")                  vrefp                  = value;
        else if (name == "vrefn")                  vrefn                  = value;
        else if (name == "vcm")                    vcm                    = value;
        else if (name == "weight_dummy_p")         weight_dummy_p         = value;
        else if (name == "weight_dummy_n")         weight_dummy_n         = value;
        else if (name == "gate_points")            gate_points            = int'(value);
        else if (name == "source_resistance")      source_resistance      = value;
        else if (name == "topplate_capacitance_p") topplate_capacitance_p = value;
        else if (name == "topplate_capacitance_n") topplate_capacitance_n = value;
        else if (name == "temperature")            temperature            = value;
        else if (name == "comparator_noise")       comparator_noise       = value;
        else if (name == "comparator_offset")      comparator_offset      = value;
        else                                       return 1'b0;
        return 1'b1;
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    count;
        int    number;
        string line;
        string name;
        string rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sar_adc_model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            line = without_comment(line);
            if (is_blank(line)) continue;
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2)
                $fatal(1, "sar_adc_model: %s line %0d unparsable: %s", path, number, line);
            if (!set_parameter(name, value))
                $fatal(1, "sar_adc_model: %s line %0d unknown parameter %s", path, number, name);
        end
        $fclose(file);
    endtask

    // -------------------------------------------------------------------------
    // Start-up
    // -------------------------------------------------------------------------
    string parameter_path;

    initial begin
        for (int k = 0; k < 10; k++) begin
            weight_p[k] = (2.0 ** k) / 1024.0;
            weight_n[k] = (2.0 ** k) / 1024.0;
        end
        gate_input[0]       = 0.9;
        gate_resistance[0]  = 10.0;
        gate_capacitance[0] = 15.0e-12;

        if ($value$plusargs("parameters=%s", parameter_path)) read_parameters(parameter_path);
        void'($value$plusargs("seed=%d", seed));

        if (gate_points < 1 || gate_points > GATE_POINTS_MAX)
            $fatal(1, "sar_adc_model: gate_points %0d outside 1 to %0d", gate_points, GATE_POINTS_MAX);
        for (int k = 1; k < gate_points; k++) begin
            if (gate_input[k] <= gate_input[k - 1])
                $fatal(1, "sar_adc_model: gate_input_%0d does not rise", k);
        end
        tabulate_time_constant();
    end

    // -------------------------------------------------------------------------
    // Random draws
    // -------------------------------------------------------------------------
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // -------------------------------------------------------------------------
    // Sequencer: phases, strobe, break-before-make
    // -------------------------------------------------------------------------
    // The drivers turn off before the input gates turn on, and the input gates
    // turn off after rst1 opens and before the drivers set the code.
    assign rst1 = track_phase;
    assign rst2 = reset_phase;
    assign #(0.0, RELEASE_DELAY)              rst3  = reset_phase;
    assign #(PASS_ON_DELAY, PASS_OFF_DELAY)   pass  = sample_phase;
    assign #(DRIVE_ON_DELAY, DRIVE_OFF_DELAY) drive = ~sample_phase;

    // The strobe rises Td after the trigger and falls with it.
    initial strobe = 1'b0;

    always @(posedge trigger) begin
        if (strobe_enable) strobe <= #(STROBE_DELAY) 1'b1;
    end

    always @(negedge trigger) strobe <= 1'b0;

    // -------------------------------------------------------------------------
    // Sampling gates
    // -------------------------------------------------------------------------
    // Each side's bottom plates track the input through the gate resistance
    // R(vin) and the source resistance onto the plate capacitance C(vin), both
    // taken from the table by linear interpolation. Every plate's gate scales
    // with its weight, so one time constant serves the whole side.

    // Segment of the table that holds the voltage, and the fraction along it
    function automatic int segment(input real voltage);
        int k;
        k = 0;
        while (k < gate_points - 2 && gate_input[k + 1] < voltage) k++;
        return k;
    endfunction

    function automatic real fraction(input int k, input real voltage);
        if (gate_points < 2) return 0.0;
        if (voltage <= gate_input[k]) return 0.0;
        if (voltage >= gate_input[k + 1]) return 1.0;
        return (voltage - gate_input[k]) / (gate_input[k + 1] - gate_input[k]);
    endfunction

    function automatic real tabulated(input real voltage);
        int  k;
        real along;
        real resistance;
        real capacitance;
        k     = segment(voltage);
        along = fraction(k, voltage);
        if (gate_points < 2) begin
            resistance  = gate_resistance[0];
            capacitance = gate_capacitance[0];
        end else begin
            resistance  = gate_resistance[k]  + along * (gate_resistance[k + 1]  - gate_resistance[k]);
            capacitance = gate_capacitance[k] + along * (gate_capacitance[k + 1] - gate_capacitance[k]);
        end
        return (resistance + source_resistance) * capacitance;
    endfunction

    // The time constant is tabulated once on a fine even grid, so each update
    // costs one look-up instead of a search of the table.
    localparam int TAU_POINTS = 1001;
    real tau_grid [0:TAU_POINTS-1];
    real tau_start;
    real tau_step;

    task automatic tabulate_time_constant();
        tau_start = gate_input[0];
        tau_step  = (gate_points < 2) ? 1.0 : (gate_input[gate_points - 1] - tau_start) / (TAU_POINTS - 1);
        for (int k = 0; k < TAU_POINTS; k++) tau_grid[k] = tabulated(tau_start + k * tau_step);
    endtask

    function automatic real time_constant(input real voltage);
        real position;
        int  k;
        position = (voltage - tau_start) / tau_step;
        if (position <= 0.0) return tau_grid[0];
        if (position >= TAU_POINTS - 1) return tau_grid[TAU_POINTS - 1];
        k = int'($floor(position));
        return tau_grid[k] + (position - k) * (tau_grid[k + 1] - tau_grid[k]);
    endfunction

    // Between two changes the input is taken as held, so each update is the
    // exact first-order step over the time since the last one.
    real plate_p = 0.9;
    real plate_n = 0.9;
    real held_p = 0.9;
    real held_n = 0.9;
    real last_update = 0.0;

    function automatic real tracked(input real plate, input real target, input real interval_s);
        return target + (plate - target) * $exp(-interval_s / time_constant(target));
    endfunction

    task automatic advance_plates();
        real interval_s;
        interval_s = ($realtime - last_update) * 1.0e-9;
        plate_p = tracked(plate_p, held_p, interval_s);
        plate_n = tracked(plate_n, held_n, interval_s);
        held_p = vinp;
        held_n = vinn;
        last_update = $realtime;
    endtask

    // The plates leave the references of the last code and track while pass
    // is high; an input change at any other time does not reach them. With
    // one time constant a side, the weighted mean of the plates is exact.
    function automatic real driven_mean(input bit p_side);
        real charge;
        real total;
        charge = p_side ? weight_dummy_p * vrefn : weight_dummy_n * vrefp;
        total  = p_side ? weight_dummy_p : weight_dummy_n;
        for (int k = 0; k < 10; k++) begin
            if (p_side) begin
                charge += weight_p[k] * (bits[k] ? vrefp : vrefn);
                total  += weight_p[k];
            end else begin
                charge += weight_n[k] * (bits[k] ? vrefn : vrefp);
                total  += weight_n[k];
            end
        end
        return charge / total;
    endfunction

    always @(posedge pass) begin
        plate_p = driven_mean(1'b1);
        plate_n = driven_mean(1'b0);
        held_p = vinp;
        held_n = vinn;
        last_update = $realtime;
    end

    always @(vinp or vinn) begin
        if (pass) advance_plates();
    end

    always @(negedge pass) advance_plates();

    // -------------------------------------------------------------------------
    // Sampling instant
    // -------------------------------------------------------------------------
    // rst1 opening fixes each top plate's charge, with the kT/C noise of the
    // whole top-plate capacitance.
    real sampled_p = 0.9;
    real sampled_n = 0.9;
    real kt_noise_p = 0.0;
    real kt_noise_n = 0.0;

    always @(negedge rst1) begin
        advance_plates();
        sampled_p  = plate_p;
        sampled_n  = plate_n;
        kt_noise_p = $sqrt(BOLTZMANN * temperature / topplate_capacitance_p) * gaussian();
        kt_noise_n = $sqrt(BOLTZMANN * temperature / topplate_capacitance_n) * gaussian();
    end

    // -------------------------------------------------------------------------
    // Binary DAC and top plates
    // -------------------------------------------------------------------------
    // With the drivers on, bit i puts the p plate on vrefp and the n plate on
    // vrefn; the p dummy sits on vrefn and the n dummy on vrefp.
    function automatic real topplate_difference();
        real top_p;
        real top_n;
        if (rst1) return 0.0;
        if (drive) begin
            top_p = vcm + kt_noise_p + weight_dummy_p * (vrefn - sampled_p);
            top_n = vcm + kt_noise_n + weight_dummy_n * (vrefp - sampled_n);
            for (int k = 0; k < 10; k++) begin
                top_p += weight_p[k] * ((bits[k] ? vrefp : vrefn) - sampled_p);
                top_n += weight_n[k] * ((bits[k] ? vrefn : vrefp) - sampled_n);
            end
        end else begin
            top_p = vcm + kt_noise_p;
            top_n = vcm + kt_noise_n;
            for (int k = 0; k < 10; k++) begin
                top_p += weight_p[k] * (plate_p - sampled_p);
                top_n += weight_n[k] * (plate_n - sampled_n);
            end
            top_p += weight_dummy_p * (plate_p - sampled_p);
            top_n += weight_dummy_n * (plate_n - sampled_n);
        end
        return top_p - top_n;
    endfunction

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // comp is high when the top-plate difference, with the input-referred
    // noise of this decision, lies below the residual offset. The SR latch
    // holds it until the next strobe. A DC input exactly on a code edge leaves
    // a difference of about 1e-16 V either side of zero from rounding, so a
    // tie within TIE_TOLERANCE counts as below and the code is the floor.
    initial comp = 1'b0;

    always @(posedge strobe) begin
        real decided;
        decided = topplate_difference() + comparator_noise * gaussian();
        comp <= (decided <= comparator_offset + TIE_TOLERANCE);
    end

endmodule
