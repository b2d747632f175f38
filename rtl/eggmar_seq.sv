// ==============================================================================
// eggmar_seq.sv   Self-test sequencer
// ==============================================================================

`timescale 1ns/1ps

module eggmar_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic st_short,
    output logic st_inj,
    output logic busy,
    output logic done
);

    // Phase lengths in chopper cycles
    localparam int SETTLE_CYCLES  = 8;
    localparam int INJECT_CYCLES  = 16;
    localparam int RELEASE_CYCLES = 4;

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        SETTLE  = 2'd1,
        INJECT  = 2'd2,
        RELEASE = 2'd3
    } state_t;

    state_t     state;
    logic [4:0] count;
    logic       short_q;
    logic       inject_q;
    logic       busy_q;
    logic       done_q;
    logic       start_seen;
    logic       start_edge;

    // A start is taken on its rising edge, so a level held high runs the
    // sequence once and leaves done asserted.
    assign start_edge = start && !start_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_seen <= 1'b0;
        else
            start_seen <= start;
    end

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            count    <= '0;
            short_q  <= 1'b0;
            inject_q <= 1'b0;
            busy_q   <= 1'b0;
            done_q   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge) begin
                        state    <= SETTLE;
                        count    <= 5'(SETTLE_CYCLES - 1);
                        short_q  <= 1'b1;
                        busy_q   <= 1'b1;
                        done_q   <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (count == '0) begin
                        state    <= INJECT;
                        count    <= 5'(INJECT_CYCLES - 1);
                        inject_q <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                INJECT: begin
                    if (count == '0) begin
                        state    <= RELEASE;
                        count    <= 5'(RELEASE_CYCLES - 1);
                        inject_q <= 1'b0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                RELEASE: begin
                    if (count == '0) begin
                        state    <= IDLE;
                        short_q  <= 1'b0;
                        busy_q   <= 1'b0;
                        done_q   <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
            endcase
        end
    end

    // Outputs
    // The outputs are gated with rst_n so that they are low and known while
    // reset is held, even before the first clock edge has cleared the flops.
    assign st_short = short_q  & rst_n;
    assign st_inj   = inject_q & rst_n;
    assign busy     = busy_q   & rst_n;
    assign done     = done_q   & rst_n;

endmodule
