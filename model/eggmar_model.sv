// ==============================================================================
// eggmar_model.sv   Real-number model of the Eggmar CCIA
// ==============================================================================

`timescale 1ns/1ps

module eggmar_model #(
    // Closed loop
    // The defaults are the typical corner's parameters from the model bench
    // on the extracted core. The model bench passes each corner's own.
    parameter real GAIN            = 99.44,
    parameter real CORNER_HZ       = 798.0,
    parameter real POLE_HZ         = 506.2e3,
    parameter real NL2             = 6.1e-8,
    parameter real NL3             = 3.5e-4,

    // Errors referred to the input, and the OTA's own output offset
    parameter real OFFSET_V        = 3.6e-6,
    parameter real OTA_OFFSET_V    = -0.02e-3,
    parameter real NOISE_DENSITY   = 21.5e-9,
    parameter int  SEED            = 1,

    // Self-test and converter
    parameter real INJECT_RATIO    = 0.01,
    parameter real STEP_NS         = 50.0,
    parameter real WINDOW_OPEN_NS  = 3000.0,
    parameter real WINDOW_CLOSE_NS = 22000.0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic st_short,
    input  logic st_inj,
    input  real  vin,
    input  real  vref,
    output real  vout,
    output real  sample,
    output int   sample_count
);

    localparam real PI = 3.14159265358979;

    // Per-step constants
    // The pole and the pseudo-resistor corner are integrated exactly for an
    // input held over each step. The noise is white up to the step's Nyquist
    // frequency at NOISE_DENSITY.
    localparam real ALPHA       = 1.0 - $exp(-2.0 * PI * POLE_HZ * STEP_NS * 1.0e-9);
    localparam real DROOP       = $exp(-2.0 * PI * CORNER_HZ * STEP_NS * 1.0e-9);
    localparam real NOISE_SIGMA = NOISE_DENSITY * $sqrt(1.0e9 / (2.0 * STEP_NS));
    localparam real WINDOW_NS   = WINDOW_CLOSE_NS - WINDOW_OPEN_NS;

    real    chop;
    real    edge_ns;
    real    noise;
    real    input_v;
    real    ota_input;
    real    settled;
    real    previous;
    real    linear;
    real    ota;
    real    area;
    real    elapsed;
    integer seed;
    logic   window_done;

    initial begin
        seed         = SEED;
        chop         = 1.0;
        edge_ns      = 0.0;
        settled      = 0.0;
        previous     = 0.0;
        linear       = 0.0;
        ota          = 0.0;
        area         = 0.0;
        vout         = 0.0;
        sample       = 0.0;
        sample_count = 0;
        window_done  = 1'b1;
    end

    // Chopper phase
    // Phase 1 (clk high) passes the signal straight, phase 2 crosses it, at
    // the input and at the output alike.
    always @(clk) begin
        chop        = (clk === 1'b1) ? 1.0 : -1.0;
        edge_ns     = $realtime;
        area        = 0.0;
        window_done = 1'b0;
    end

    // Time steps
    // Steps fall half a step off the 25 us edge grid, so that no step races
    // a clock edge.
    initial begin
        #(0.5 * STEP_NS);
        forever begin
            step();
            #(STEP_NS);
        end
    end

    task automatic step();
        // input short, offset and noise, then the input chopper
        noise     = NOISE_SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;
        input_v   = (st_short ? 0.0 : vin) + OFFSET_V + noise;
        ota_input = chop * input_v;

        // self-test charge, toggled with the chopper
        if (st_inj)
            ota_input = ota_input + chop * INJECT_RATIO * vref;

        // loop: gain and pole, the pseudo-resistor corner, then the OTA's
        // output offset and static error
        if (rst_n !== 1'b1) begin
            settled  = 0.0;
            previous = 0.0;
            linear   = 0.0;
            ota      = 0.0;
        end else begin
            settled  = settled + (GAIN * ota_input - settled) * ALPHA;
            linear   = DROOP * (linear + settled - previous);
            previous = settled;
            ota      = linear + OTA_OFFSET_V;
            repeat (4)
                ota = linear + OTA_OFFSET_V - NL2 * ota * ota - NL3 * ota * ota * ota;
        end

        // output chopper
        vout = chop * ota;

        // converter window
        elapsed = $realtime - edge_ns;
        if (!window_done && elapsed > WINDOW_OPEN_NS && elapsed <= WINDOW_CLOSE_NS)
            area = area + vout * STEP_NS;
        if (!window_done && elapsed + STEP_NS > WINDOW_CLOSE_NS) begin
            sample       = area / WINDOW_NS;
            sample_count = sample_count + 1;
            window_done  = 1'b1;
        end
    endtask

endmodule
