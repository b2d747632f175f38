// ==============================================================================
// model_tb.sv   Sine record of the real-number model
// ==============================================================================

`timescale 1ns/1ps
`include "model_parameters.svh"

module model_tb;

    localparam real PI = 3.14159265358979;

    logic   clk      = 1'b0;
    logic   rst_n    = 1'b0;
    logic   st_short = 1'b0;
    logic   st_inj   = 1'b0;
    real    vin      = 0.0;
    real    vref     = 0.1;
    real    vout;
    real    sample;
    int     sample_count;

    real    half_ns;
    real    frequency;
    real    amplitude;
    real    from_ns;
    int     periods;
    string  path;
    integer file;
    real    stop_ns;
    real    center_ns;

    eggmar_model #(`EGGMAR_MODEL_PARAMETERS) dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .st_short     (st_short),
        .st_inj       (st_inj),
        .vin          (vin),
        .vref         (vref),
        .vout         (vout),
        .sample       (sample),
        .sample_count (sample_count)
    );

    // Chopper clock and reset, as the transistor benches drive them
    initial begin
        if (!$value$plusargs("half_us=%f", half_ns)) begin
            $display("Error: model_tb needs +half_us");
            $finish(1);
        end
        half_ns = half_ns * 1.0e3;
        #(2.0 * half_ns);
        forever begin
            clk = ~clk;
            #(half_ns);
        end
    end

    initial begin
        #110000 rst_n = 1'b1;
    end

    // Signal, rising through zero at the start of the record
    initial begin
        if (!$value$plusargs("frequency=%f", frequency) || !$value$plusargs("amplitude=%f", amplitude)
            || !$value$plusargs("from_us=%f", from_ns) || !$value$plusargs("periods=%d", periods)
            || !$value$plusargs("out=%s", path)) begin
            $display("Error: model_tb needs +frequency +amplitude +from_us +periods +out");
            $finish(1);
        end
        from_ns = from_ns * 1.0e3;
        stop_ns = from_ns + periods * 1.0e9 / frequency;
        forever begin
            vin = amplitude * $sin(2.0 * PI * frequency * ($realtime - from_ns) * 1.0e-9);
            #50;
        end
    end

    // Record of the converter samples
    initial begin
        wait (path.len() > 0);
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("Error: cannot write %s", path);
            $finish(1);
        end
        $fdisplay(file, "time sample");
        forever begin
            @(sample_count);
            center_ns = $realtime + 0.5 * dut.STEP_NS - 0.5 * (dut.WINDOW_CLOSE_NS - dut.WINDOW_OPEN_NS);
            if (center_ns >= from_ns && center_ns < stop_ns)
                $fdisplay(file, "%.9e %.9e", center_ns * 1.0e-9, sample);
            if (center_ns >= stop_ns) begin
                $fclose(file);
                $finish;
            end
        end
    end

endmodule
