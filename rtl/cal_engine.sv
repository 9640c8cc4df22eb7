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

module cal_engine #(
    // Reset codes, the trimmed codes that conv finds at tt
    parameter logic [5:0] RESET16 = 6'd30,
    parameter logic [5:0] RESET4  = 6'd21,
    parameter logic [5:0] RESET1  = 6'd23
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_hold,
    input  logic       eoc,
    input  logic [6:0] dout,
    output logic       cal_en,
    output logic       cal_pol,
    output logic [5:0] trim16,
    output logic [5:0] trim4,
    output logic [5:0] trim1,
    output logic       cal_done,
    output logic       cal_fail
);
    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SYNC   = 2'd1,
        SEARCH = 2'd2,
        DONE   = 2'd3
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
    logic [3:0] trial;
    logic [5:0] mask;

    logic [2:0][5:0] code;
    logic [2:0][5:0] plus;
    logic [2:0]      g;
    logic [2:0][5:0] decided;
    logic [2:0][5:0] next;
    logic [2:0][5:0] final_code;
    logic [2:0]      rail;
    logic            at_rail;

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
    // low looks like a falling cal_hold and starts a calibration. It runs beside
    // the reset synchroniser, not after it, to save two cycles of calibration.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hold_sync <= 2'b11;
            hold_last <= 1'b1;
        end else begin
            hold_sync <= {hold_sync[0], cal_hold};
            hold_last <= hold_sync[1];
        end

    assign hold  = hold_sync[1];
    assign start = hold_last & ~hold;

    // Gate the clock of the search and of the trim registers
    assign busy = (state == SYNC) || (state == SEARCH);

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
        assign next[k]       = mask[0] ? 6'd32 : (decided[k] | (mask >> 1));
        assign final_code[k] = mean_code(plus[k], decided[k]);
        assign rail[k]       = (plus[k] == 6'd0) || (plus[k] == 6'd63)
                            || (decided[k] == 6'd0) || (decided[k] == 6'd63);
    end

    assign at_rail = |rail;

    // Accept an eoc only after a low sample, so a long high eoc in reset is skipped
    assign eoc_edge = eoc & ~eoc_last;

    // Search sequence
    // Every eoc edge is the rising edge that starts C1 of a frame. dout then holds the
    // frame that just ended, and new codes settle before C2 of the frame now running.
    // cal_en and cal_pol change at the same edge, one frame ahead of the SAMPLE that takes them.
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            state    <= IDLE;
            eoc_last <= 1'b1;
            trial    <= '0;
            mask     <= 6'd32;
            code     <= '0;
            plus     <= '0;
            cal_en   <= 1'b0;
            cal_pol  <= 1'b0;
            trim16   <= RESET16;
            trim4    <= RESET4;
            trim1    <= RESET1;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            eoc_last <= eoc;

            if (hold) begin
                state  <= IDLE;
                cal_en <= 1'b0;
            end else if (start) begin
                state    <= SYNC;
                cal_en   <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else if (eoc_edge) begin
                case (state)
                    // Ask for calibration frames from the next SAMPLE on
                    SYNC: begin
                        state   <= SEARCH;
                        trial   <= 4'd1;
                        mask    <= 6'd32;
                        code    <= '0;
                        cal_en  <= 1'b1;
                        cal_pol <= 1'b1;
                    end

                    // Load the codes of this frame's trial, or read the trial before it
                    SEARCH: begin
                        trial <= trial + 4'd1;

                        if (trial == 4'd1) begin
                            {trim16, trim4, trim1} <= {3{6'd32}};
                        end else if (trial == 4'd13) begin
                            state    <= DONE;
                            cal_done <= 1'b1;
                            cal_fail <= at_rail;
                            {trim16, trim4, trim1} <= {final_code[0], final_code[1], final_code[2]};
                        end else begin
                            {trim16, trim4, trim1} <= {next[0], next[1], next[2]};

                            if (mask[0]) begin
                                plus <= decided;
                                code <= '0;
                                mask <= 6'd32;
                            end else begin
                                code <= decided;
                                mask <= mask >> 1;
                            end
                        end

                        // Polarity and mode of the frame after this one
                        if (trial == 4'd6)
                            cal_pol <= 1'b0;
                        if (trial == 4'd12)
                            cal_en <= 1'b0;
                    end

                    default: ;
                endcase
            end
        end
endmodule
