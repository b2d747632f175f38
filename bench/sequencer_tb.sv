// ==============================================================================
// sequencer_tb.sv   Self-checking testbench of the self-test sequencer
// ==============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    // Sequence in chopper cycles
    localparam int  SETTLE_CYCLES   = 8;
    localparam int  INJECT_CYCLES   = 16;
    localparam int  RELEASE_CYCLES  = 4;
    localparam int  SEQUENCE_CYCLES = SETTLE_CYCLES + INJECT_CYCLES + RELEASE_CYCLES;

    // Bench timing
    localparam int  MARGIN_CYCLES   = 8;
    localparam int  HOLD_CYCLES     = 80;
    localparam int  IDLE_CYCLES     = 40;
    localparam int  RESET_CYCLES    = 3;
    localparam int  NO_SEQUENCE     = -1000;
    localparam real TIMEOUT_NS      = 40.0e6;

    // Self-test step
    localparam int  BASE_CYCLES     = 4;
    localparam int  LEVEL_CYCLES    = 8;
    localparam int  BACK_CYCLES     = 2;
    localparam real STEP_MIN_MV     = 97.0;
    localparam real STEP_MAX_MV     = 103.0;
    localparam real BACK_MAX_MV     = 3.0;

    // Output indices
    localparam int  SHORT           = 0;
    localparam int  INJ             = 1;
    localparam int  BUSY            = 2;
    localparam int  DONE            = 3;

    logic clk           = 1'b0;
    logic rst_n         = 1'b0;
    logic start         = 1'b0;
    logic st_short;
    logic st_inj;
    logic busy;
    logic done;
    real  vin           = 0.0;
    real  vref          = 0.1;
    real  vout;
    real  sample;
    int   sample_count;

    int   failures      = 0;
    int   cycle         = 0;
    int   origin        = NO_SEQUENCE;
    bit   step_measured = 1'b0;
    real  step_mv;

    eggmar_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .st_short (st_short),
        .st_inj   (st_inj),
        .busy     (busy),
        .done     (done)
    );

    eggmar_model model (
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

    // ==========================================================================
    // Clock and cycle count
    // ==========================================================================

    initial begin
        #50000;
        forever begin
            clk = ~clk;
            #25000;
        end
    end

    // The bench reads the count at falling edges and on output changes only,
    // both of which come after the increment at the rising edge.
    always @(posedge clk)
        cycle++;

    // ==========================================================================
    // Output edges
    // ==========================================================================

    logic [3:0] outputs;
    logic [3:0] previous = '0;
    string      names      [4] = '{"st_short", "st_inj", "busy", "done"};
    int         rise_cycle [4];
    int         fall_cycle [4];
    int         rises      [4];
    int         falls      [4];

    assign outputs = {done, busy, st_inj, st_short};

    always @(outputs) begin
        for (int i = 0; i < 4; i++) begin
            if (outputs[i] === 1'b1 && previous[i] !== 1'b1) begin
                rise_cycle[i] = cycle;
                rises[i]++;
            end
            if (outputs[i] !== 1'b1 && previous[i] === 1'b1) begin
                fall_cycle[i] = cycle;
                falls[i]++;
            end
        end
        previous = outputs;
    end

    task automatic clear_edges();
        for (int i = 0; i < 4; i++) begin
            rise_cycle[i] = -1;
            fall_cycle[i] = -1;
            rises[i]      = 0;
            falls[i]      = 0;
        end
    endtask

    // ==========================================================================
    // Converter samples
    // ==========================================================================

    // A sample is ready about 22 us into its half-period, so the cycle count
    // at that moment names the chopper cycle that the sample belongs to.
    real base_sum;
    real level_sum;
    real back_sum;
    int  base_count;
    int  level_count;
    int  back_count;
    int  offset;

    always @(sample_count) begin
        offset = cycle - origin;
        if (offset >= SETTLE_CYCLES - BASE_CYCLES && offset < SETTLE_CYCLES) begin
            base_sum += sample;
            base_count++;
        end
        if (offset >= SETTLE_CYCLES + INJECT_CYCLES - LEVEL_CYCLES
            && offset < SETTLE_CYCLES + INJECT_CYCLES) begin
            level_sum += sample;
            level_count++;
        end
        if (offset >= SEQUENCE_CYCLES - BACK_CYCLES && offset < SEQUENCE_CYCLES) begin
            back_sum += sample;
            back_count++;
        end
    end

    task automatic clear_samples();
        base_sum    = 0.0;
        level_sum   = 0.0;
        back_sum    = 0.0;
        base_count  = 0;
        level_count = 0;
        back_count  = 0;
    endtask

    // ==========================================================================
    // Checks
    // ==========================================================================

    task automatic check(input bit ok, input string message);
        if (!ok) begin
            failures++;
            $display("FAIL: %s", message);
        end
    endtask

    task automatic check_once(input int index, input string label);
        check(rises[index] == 1 && falls[index] == 1,
              $sformatf("%s: %s rose %0d times and fell %0d times, expected once each",
                        label, names[index], rises[index], falls[index]));
    endtask

    task automatic check_gap(input int from_cycle, input int to_cycle, input int expected,
                             input string what, input string label);
        check(to_cycle - from_cycle == expected,
              $sformatf("%s: %s %0d cycles, expected %0d", label, what, to_cycle - from_cycle, expected));
    endtask

    task automatic check_low(input int index, input string label);
        check(outputs[index] === 1'b0, $sformatf("%s: %s is %b, expected low", label, names[index], outputs[index]));
    endtask

    task automatic check_step(input string label);
        real base_mv;
        real level_mv;
        real back_mv;
        real step;

        check(base_count == 2 * BASE_CYCLES && level_count == 2 * LEVEL_CYCLES && back_count == 2 * BACK_CYCLES,
              $sformatf("%s: model gave %0d, %0d and %0d samples in the step windows, expected %0d, %0d and %0d",
                        label, base_count, level_count, back_count,
                        2 * BASE_CYCLES, 2 * LEVEL_CYCLES, 2 * BACK_CYCLES));
        if (base_count == 0 || level_count == 0 || back_count == 0)
            return;

        base_mv  = 1.0e3 * base_sum / base_count;
        level_mv = 1.0e3 * level_sum / level_count;
        back_mv  = 1.0e3 * back_sum / back_count;
        step     = level_mv - base_mv;
        check(step >= STEP_MIN_MV && step <= STEP_MAX_MV,
              $sformatf("%s: output stepped by %.3f mV during injection, expected %.0f mV to %.0f mV",
                        label, step, STEP_MIN_MV, STEP_MAX_MV));
        check(back_mv - base_mv >= -BACK_MAX_MV && back_mv - base_mv <= BACK_MAX_MV,
              $sformatf("%s: output %.3f mV off its level before injection after injection ended, expected within %.0f mV",
                        label, back_mv - base_mv, BACK_MAX_MV));

        // Keep the step farthest from its 100 mV nominal for the report
        if (!step_measured || (step - 100.0) ** 2 > (step_mv - 100.0) ** 2)
            step_mv = step;
        step_measured = 1'b1;
    endtask

    task automatic finish_bench();
        if (step_measured)
            $display("step_mv = %.3f", step_mv);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // ==========================================================================
    // Test steps
    // ==========================================================================

    // Start is raised at a falling edge for hold_cycles cycles, so the next
    // rising edge (origin) takes it.
    task automatic run_sequence(input int hold_cycles, input string label);
        bit done_before;

        @(negedge clk);
        clear_edges();
        clear_samples();
        done_before = (done === 1'b1);
        origin      = cycle + 1;
        start       = 1'b1;
        repeat (hold_cycles) @(negedge clk);
        start = 1'b0;
        repeat (MARGIN_CYCLES) @(negedge clk);
        while (cycle < origin + SEQUENCE_CYCLES + MARGIN_CYCLES)
            @(negedge clk);

        // st_short and st_inj
        check_once(SHORT, label);
        check_once(INJ, label);
        if (rises[SHORT] == 1)
            check_gap(origin, rise_cycle[SHORT], 0, "st_short rose after the edge that took start by", label);
        if (rises[SHORT] == 1 && rises[INJ] == 1)
            check_gap(rise_cycle[SHORT], rise_cycle[INJ], SETTLE_CYCLES, "st_inj rose after st_short by", label);
        if (rises[INJ] == 1 && falls[INJ] == 1)
            check_gap(rise_cycle[INJ], fall_cycle[INJ], INJECT_CYCLES, "st_inj stayed high for", label);
        if (falls[INJ] == 1 && falls[SHORT] == 1)
            check_gap(fall_cycle[INJ], fall_cycle[SHORT], RELEASE_CYCLES, "st_short fell after st_inj by", label);

        // busy
        check_once(BUSY, label);
        if (rises[BUSY] == 1 && rises[SHORT] == 1)
            check_gap(rise_cycle[SHORT], rise_cycle[BUSY], 0, "busy rose after st_short by", label);
        if (falls[BUSY] == 1 && falls[SHORT] == 1)
            check_gap(fall_cycle[SHORT], fall_cycle[BUSY], 0, "busy fell after st_short by", label);

        // done
        check(rises[DONE] == 1, $sformatf("%s: done rose %0d times, expected once", label, rises[DONE]));
        check(falls[DONE] == (done_before ? 1 : 0),
              $sformatf("%s: done fell %0d times, expected %0d", label, falls[DONE], done_before ? 1 : 0));
        if (done_before && falls[DONE] == 1)
            check_gap(origin, fall_cycle[DONE], 0, "done cleared after the edge that took start by", label);
        if (rises[DONE] == 1 && falls[SHORT] == 1)
            check_gap(fall_cycle[SHORT], rise_cycle[DONE], 0, "done rose after st_short fell by", label);
        check(done === 1'b1, $sformatf("%s: done is %b at the end, expected high until the next start", label, done));

        // Levels at the end
        check_low(SHORT, label);
        check_low(INJ, label);
        check_low(BUSY, label);

        check_step(label);
        origin = NO_SEQUENCE;
    endtask

    task automatic check_idle(input string label);
        @(negedge clk);
        clear_edges();
        repeat (IDLE_CYCLES) @(negedge clk);
        for (int i = 0; i < 4; i++) begin
            check(rises[i] == 0, $sformatf("%s: %s rose with start low", label, names[i]));
            check_low(i, label);
        end
    endtask

    // Reset is asserted halfway through injection, 7 us into the low clock
    // phase, so it is clear of both clock edges.
    task automatic reset_during_sequence(input string label);
        @(negedge clk);
        clear_edges();
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (SETTLE_CYCLES + INJECT_CYCLES / 2) @(negedge clk);
        check(st_short === 1'b1 && st_inj === 1'b1 && busy === 1'b1,
              $sformatf("%s: st_short, st_inj and busy are %b%b%b before reset, expected all high",
                        label, st_short, st_inj, busy));

        // Assertion
        #7000 rst_n = 1'b0;
        #1;
        for (int i = 0; i < 4; i++)
            check(outputs[i] === 1'b0, $sformatf("%s: %s is %b 1 ns after rst_n fell, expected low",
                                                 label, names[i], outputs[i]));

        // Held with the clock running
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            for (int i = 0; i < 4; i++)
                check_low(i, $sformatf("%s, reset held", label));
        end

        // Release 10 us after a rising edge
        @(posedge clk);
        #10000 rst_n = 1'b1;
        check_idle($sformatf("%s, after release", label));
    endtask

    // ==========================================================================
    // Main
    // ==========================================================================

    initial begin
        #110000 rst_n = 1'b1;
        check_idle("after power-up reset");
        run_sequence(1, "first sequence");
        run_sequence(HOLD_CYCLES, "sequence with start held");
        reset_during_sequence("reset during injection");
        run_sequence(1, "sequence after reset");
        finish_bench();
    end

    initial begin
        #(TIMEOUT_NS);
        check(1'b0, $sformatf("watchdog fired at %.1f ms before the bench finished", TIMEOUT_NS * 1.0e-6));
        finish_bench();
    end

endmodule
