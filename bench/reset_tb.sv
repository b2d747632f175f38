// ==============================================================================
// reset_tb.sv   Known sequencer outputs through and after reset
// ==============================================================================

`timescale 1ns/1ps

module reset_tb;

    localparam int RESET_CYCLES = 3;
    localparam int IDLE_CYCLES  = 5;

    // The clock and start begin unknown. rst_n is low from time zero without
    // a falling edge, so the flops are not cleared until the first clock edge
    // and only the gating can keep the outputs known before it.
    logic       clk   = 1'bx;
    logic       rst_n = 1'b0;
    logic       start = 1'bx;
    logic       st_short;
    logic       st_inj;
    logic       busy;
    logic       done;

    logic [3:0] outputs;
    logic [3:0] unknown = '0;
    string      names [4] = '{"st_short", "st_inj", "busy", "done"};

    eggmar_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .st_short (st_short),
        .st_inj   (st_inj),
        .busy     (busy),
        .done     (done)
    );

    assign outputs = {done, busy, st_inj, st_short};

    task automatic check_outputs(input string label);
        for (int i = 0; i < 4; i++) begin
            if ($isunknown(outputs[i])) begin
                if (!unknown[i])
                    $display("FAIL: %s is %b %s", names[i], outputs[i], label);
                unknown[i] = 1'b1;
            end
        end
    endtask

    // Clock on the 25 us grid, first rising edge at 50 us
    initial begin
        #25000 clk = 1'b0;
        forever begin
            #25000 clk = ~clk;
        end
    end

    initial begin
        // Reset held, no clock
        #10000;
        check_outputs("with reset held before the first clock edge");

        // Reset held, clock running
        repeat (RESET_CYCLES) begin
            @(posedge clk);
            #1 check_outputs("with reset held and the clock running");
        end

        // Release 10 us after a falling edge, start low
        @(negedge clk);
        start = 1'b0;
        #10000 rst_n = 1'b1;
        #1 check_outputs("after release before a clock edge");
        repeat (IDLE_CYCLES) begin
            @(posedge clk);
            #1 check_outputs("after release with start low");
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
