// Calibration engine

`timescale 1ps/1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
    logic enable_latched;

    // Hold the enable while the clock is high to avoid glitches
    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk & enable_latched;
endmodule

module cal_engine (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_hold,
    input  logic       eoc,
    input  logic [6:0] dout,
    output logic       cal_en,
    output logic       cal_pol,
    output logic [5:0] data,
    output logic [1:0] addr,
    output logic       we,
    output logic       cal_done,
    output logic       cal_fail
);
    typedef enum logic [2:0] {
        IDLE  = 3'd0,
        SYNC  = 3'd1,
        WRITE = 3'd2,
        SKIP  = 3'd3,
        READ  = 3'd4,
        DONE  = 3'd5
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] hold_sync;
    logic       hold;
    logic       hold_last;
    logic       start;
    logic       busy;
    logic       gated_clk;
    logic       eoc_last;
    logic       eoc_edge;
    logic       finishing;
    logic [5:0] mask;

    logic [2:0][5:0] code;
    logic [2:0][5:0] plus;
    logic [1:0][5:0] pending;

    logic [2:0]      g;
    logic [2:0][5:0] decided;
    logic [2:0][5:0] next;
    logic [2:0][5:0] final_code;
    logic [2:0]      rail;
    logic            at_rail;
    logic            last_step;

    // Round the mean of both searches up and limit it to the register
    function automatic logic [5:0] mean_code(input logic [5:0] plus_code,
                                             input logic [5:0] minus_code);
        logic [7:0] sum;
        sum = {2'b00, plus_code} + {2'b00, minus_code} + 8'd2;
        return sum[7] ? 6'd63 : sum[6:1];
    endfunction

    // Release reset synchronously
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise cal_hold on the free clock
    // The synchroniser resets to a held state, so releasing reset with cal_hold
    // low looks like a falling cal_hold and starts a calibration.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hold_sync <= 2'b11;
            hold_last <= 1'b1;
        end else begin
            hold_sync <= {hold_sync[0], cal_hold};
            hold_last <= hold_sync[1];
        end

    assign hold  = hold_sync[1];
    assign start = hold_last & ~hold;

    // Gate the clock of the search
    assign busy = (state != IDLE) && (state != DONE);

    clock_gate search_gate (
        .clk       (clk),
        .enable    (start | busy),
        .gated_clk (gated_clk)
    );

    // Decode g of registers 16, 4 and 1 from their bit pairs
    assign g[0] = dout[5] ~^ dout[4];
    assign g[1] = dout[3] ~^ dout[2];
    assign g[2] = dout[1] ~^ dout[0];

    // Keep the trial bit when g is 0
    for (genvar k = 0; k < 3; k++) begin : slice
        assign decided[k]    = g[k] ? code[k] : (code[k] | mask);
        assign next[k]       = last_step ? 6'd32 : (decided[k] | (mask >> 1));
        assign final_code[k] = mean_code(plus[k], decided[k]);
        assign rail[k]       = (plus[k] == 6'd0) || (plus[k] == 6'd63)
                            || (decided[k] == 6'd0) || (decided[k] == 6'd63);
    end

    assign last_step = mask[0];
    assign at_rail   = |rail;

    // Accept an eoc only after a low sample, so a long high eoc in reset is skipped
    assign eoc_edge = eoc & ~eoc_last;

    // Search sequence
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            state     <= IDLE;
            eoc_last  <= 1'b1;
            finishing <= 1'b0;
            mask      <= 6'd32;
            code      <= '0;
            plus      <= '0;
            pending   <= '0;
            cal_en    <= 1'b0;
            cal_pol   <= 1'b0;
            data      <= 6'd0;
            addr      <= 2'd0;
            we        <= 1'b0;
            cal_done  <= 1'b0;
            cal_fail  <= 1'b0;
        end else begin
            eoc_last <= eoc;

            if (hold) begin
                state  <= IDLE;
                cal_en <= 1'b0;
                we     <= 1'b0;
            end else if (start) begin
                state    <= SYNC;
                cal_en   <= 1'b0;
                we       <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                case (state)
                    // Enter calibration at a frame boundary
                    SYNC:
                        if (eoc_edge) begin
                            state     <= WRITE;
                            finishing <= 1'b0;
                            mask      <= 6'd32;
                            code      <= '0;
                            cal_en    <= 1'b1;
                            cal_pol   <= 1'b1;
                            data      <= 6'd32;
                            pending   <= {2{6'd32}};
                            addr      <= 2'd0;
                            we        <= 1'b1;
                        end

                    // Write registers 16, 4 and 1 on consecutive edges
                    WRITE:
                        if (addr == 2'd2) begin
                            state <= SKIP;
                            we    <= 1'b0;
                        end else begin
                            addr       <= addr + 2'd1;
                            data       <= pending[0];
                            pending[0] <= pending[1];
                        end

                    // Skip the frame that started before the new codes
                    SKIP:
                        if (eoc_edge) begin
                            if (finishing) begin
                                state    <= DONE;
                                cal_done <= 1'b1;
                            end else
                                state <= READ;
                        end

                    // Take one trial result and load the next codes
                    READ:
                        if (eoc_edge) begin
                            state <= WRITE;
                            addr  <= 2'd0;
                            we    <= 1'b1;

                            if (last_step && !cal_pol) begin
                                finishing <= 1'b1;
                                cal_en    <= 1'b0;
                                cal_fail  <= at_rail;
                                data      <= final_code[0];
                                pending   <= {final_code[2], final_code[1]};
                            end else begin
                                data    <= next[0];
                                pending <= {next[2], next[1]};

                                if (last_step) begin
                                    plus    <= decided;
                                    code    <= '0;
                                    mask    <= 6'd32;
                                    cal_pol <= 1'b0;
                                end else begin
                                    code <= decided;
                                    mask <= mask >> 1;
                                end
                            end
                        end

                    default: ;
                endcase
            end
        end
endmodule
