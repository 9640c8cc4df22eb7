// Transition servo for the threshold bench

`timescale 1ps/1ps

module servo_view (
    input  logic [9:0]  din,
    output logic [16:0] dq
);
    // din = {clk, eoc, cal_done, dout[6:0]}, dq = {cal_hold, vid[15:0]}
    // vid is the differential input in 1/256 LSB, two's complement
    localparam int SCALE = 256;
    localparam int PRETRIM = 6;
    localparam int SEARCHES = 15;

    logic       clk;
    logic       eoc;
    logic       cal_done;
    logic [6:0] dout;
    assign {clk, eoc, cal_done, dout} = din;

    logic               cal_hold = 1'b1;
    logic signed [15:0] vid = '0;

    // Leave dq undelayed, because Verilator takes no # delays without --timing.
    // The bench's d_cosim delay is the clock-to-output time.
    assign dq = {cal_hold, vid};

    typedef struct packed {
        logic [6:0]         code;
        logic signed [15:0] low;
        logic signed [15:0] high;
        logic [3:0]         steps;
    } window_t;

    // Return the window of one search, in 1/256 LSB, and its bisection steps
    // Before trim a flip may lie anywhere in its cycle's residue range, so the windows span it
    // and the steps give 0.1 LSB. After trim the windows reach 3 LSB to either side of the
    // nominal flip, and the zeros 1.5 LSB, both to 0.05 LSB.
    function automatic window_t window(input logic [3:0] index);
        int code, low, high, steps;
        window_t result;
        case (index)
            4'd0:  begin code = 80;  low = 32 * SCALE - 7168; high = 32 * SCALE - 1024; steps = 8; end
            4'd1:  begin code = 112; low = 32 * SCALE + 1024; high = 32 * SCALE + 7168; steps = 8; end
            4'd2:  begin code = 100; low = 40 * SCALE - 1920; high = 40 * SCALE - 128;  steps = 7; end
            4'd3:  begin code = 108; low = 40 * SCALE + 128;  high = 40 * SCALE + 1920; steps = 7; end
            4'd4:  begin code = 105; low = 42 * SCALE - 480;  high = 42 * SCALE - 32;   steps = 5; end
            4'd5:  begin code = 107; low = 42 * SCALE + 32;   high = 42 * SCALE + 480;  steps = 5; end
            4'd6:  begin code = 96;  low = 32 * SCALE - 384;  high = 32 * SCALE + 384;  steps = 6; end
            4'd7:  begin code = 104; low = 40 * SCALE - 384;  high = 40 * SCALE + 384;  steps = 6; end
            4'd8:  begin code = 106; low = 42 * SCALE - 384;  high = 42 * SCALE + 384;  steps = 6; end
            4'd9:  begin code = 80;  low = 16 * SCALE - 768;  high = 16 * SCALE + 768;  steps = 7; end
            4'd10: begin code = 112; low = 48 * SCALE - 768;  high = 48 * SCALE + 768;  steps = 7; end
            4'd11: begin code = 100; low = 36 * SCALE - 768;  high = 36 * SCALE + 768;  steps = 7; end
            4'd12: begin code = 108; low = 44 * SCALE - 768;  high = 44 * SCALE + 768;  steps = 7; end
            4'd13: begin code = 105; low = 41 * SCALE - 768;  high = 41 * SCALE + 768;  steps = 7; end
            default: begin code = 107; low = 43 * SCALE - 768; high = 43 * SCALE + 768; steps = 7; end
        endcase
        result.code = 7'(code);
        result.low = 16'(low);
        result.high = 16'(high);
        result.steps = 4'(steps);
        return result;
    endfunction

    typedef enum logic [2:0] {SYNC, PRE, RELEASE, CALIBRATE, SETTLE, POST, DONE} state_t;
    state_t state = SYNC;

    logic               eoc_last = 1'b1;
    logic [2:0]         countdown = '0;
    logic               synced = 1'b0;
    logic [3:0]         search = '0;
    logic [3:0]         step = '0;
    logic signed [15:0] low = '0;
    logic signed [15:0] high = '0;
    logic               low_moved = 1'b0;
    logic               high_moved = 1'b0;

    // Narrow the open search by the result of the input just converted
    window_t            current;
    logic               above;
    logic signed [15:0] next_low;
    logic signed [15:0] next_high;
    logic               next_low_moved;
    logic               next_high_moved;
    logic               last_step;
    assign current = window(search);
    assign above = dout >= current.code;
    assign next_low = above ? low : vid;
    assign next_high = above ? vid : high;
    assign next_low_moved = low_moved || !above;
    assign next_high_moved = high_moved || above;
    assign last_step = step == current.steps - 4'd1;

    function automatic logic signed [15:0] middle(input logic signed [15:0] bottom,
                                                  input logic signed [15:0] top);
        logic signed [16:0] sum;
        sum = 17'(bottom) + 17'(top);
        return sum[16:1];
    endfunction

    // Name the end of the window that a transition never left
    function automatic string outside(input logic moved_low, input logic moved_high);
        if (!moved_high)
            return "high";
        if (!moved_low)
            return "low";
        return "none";
    endfunction

    // Open a search at the middle of its window
    task automatic open_search(input logic [3:0] index);
        window_t opened;
        opened = window(index);
        search <= index;
        step <= '0;
        low <= opened.low;
        high <= opened.high;
        vid <= middle(opened.low, opened.high);
        low_moved <= 1'b0;
        high_moved <= 1'b0;
    endtask

    always @(posedge clk) begin
        eoc_last <= eoc;

        // Find the frames: eoc is high through SAMPLE, so SAMPLE starts four edges after it was seen
        if (eoc && !eoc_last)
            countdown <= 3'd4;
        else if (countdown != '0)
            countdown <= countdown - 3'd1;

        // Act at the edge that starts SAMPLE, when the frame that just ended has converted vid
        if (countdown == 3'd1) begin
            case (state)
                SYNC: begin
                    synced <= 1'b1;
                    if (synced) begin
                        state <= PRE;
                        open_search(4'd0);
                    end
                end
                PRE, POST: begin
                    if (!last_step) begin
                        step <= step + 4'd1;
                        low <= next_low;
                        high <= next_high;
                        vid <= middle(next_low, next_high);
                        low_moved <= next_low_moved;
                        high_moved <= next_high_moved;
                    end else begin
                        $display("servo %s code=%0d low=%0d high=%0d outside=%s",
                                 state == PRE ? "pretrim" : "trimmed", current.code, next_low, next_high,
                                 outside(next_low_moved, next_high_moved));
                        if (state == PRE && search == 4'(PRETRIM - 1))
                            state <= RELEASE;
                        else if (search == 4'(SEARCHES - 1)) begin
                            state <= DONE;
                            $display("servo done");
                        end else
                            open_search(search + 4'd1);
                    end
                end
                RELEASE: begin
                    cal_hold <= 1'b0;
                    state <= CALIBRATE;
                end
                SETTLE: begin
                    // The first frame after cal_done started before the servo saw it
                    state <= POST;
                    open_search(4'(PRETRIM));
                end
                default: ;
            endcase
        end

        if (state == CALIBRATE && cal_done) begin
            $display("servo calibrated");
            state <= SETTLE;
        end
    end
endmodule
