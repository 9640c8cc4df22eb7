// Transition servo for the threshold bench

`timescale 1ps/1ps

module servo_view (
    input  logic [10:0] din,
    output logic [16:0] dq
);
    // din = {skip_pretrim, clk, eoc, cal_done, dout[6:0]}, dq = {cal_hold, vid[15:0]}
    // vid is the differential input in 1/256 LSB, two's complement
    localparam int SCALE = 256;
    localparam int PRETRIM = 6;
    localparam int SEARCHES = 15;

    logic       skip_pretrim;
    logic       clk;
    logic       eoc;
    logic       cal_done;
    logic [6:0] dout;
    assign {skip_pretrim, clk, eoc, cal_done, dout} = din;

    logic               cal_hold = 1'b1;
    logic signed [15:0] vid = '0;

    // Leave dq undelayed, because Verilator takes no # delays without --timing.
    // The bench's d_cosim delay is the clock-to-output time.
    assign dq = {cal_hold, vid};

    typedef struct packed {
        logic [6:0]         code;
        logic signed [15:0] low;
        logic signed [15:0] high;
        logic [2:0]         steps;
    } window_t;

    // Return the window of one search, in 1/256 LSB, and its bisection steps
    function automatic window_t window(input logic [3:0] index);
        int code, centre, half, steps;
        window_t result;
        case (index)
            // before trim: the flips to 0.1 LSB in wide windows
            4'd0:  begin code = 80;  centre = 16; half = 1536; steps = 7; end
            4'd1:  begin code = 112; centre = 48; half = 1536; steps = 7; end
            4'd2:  begin code = 100; centre = 36; half = 768;  steps = 6; end
            4'd3:  begin code = 108; centre = 44; half = 768;  steps = 6; end
            4'd4:  begin code = 105; centre = 41; half = 256;  steps = 5; end
            4'd5:  begin code = 107; centre = 43; half = 256;  steps = 5; end
            // after trim: the zeros to 0.03 LSB, then the flips in windows just wider than their limits
            4'd6:  begin code = 96;  centre = 32; half = 192;  steps = 6; end
            4'd7:  begin code = 104; centre = 40; half = 192;  steps = 6; end
            4'd8:  begin code = 106; centre = 42; half = 192;  steps = 6; end
            4'd9:  begin code = 80;  centre = 16; half = 320;  steps = 7; end
            4'd10: begin code = 112; centre = 48; half = 320;  steps = 7; end
            4'd11: begin code = 100; centre = 36; half = 192;  steps = 6; end
            4'd12: begin code = 108; centre = 44; half = 192;  steps = 6; end
            4'd13: begin code = 105; centre = 41; half = 192;  steps = 6; end
            default: begin code = 107; centre = 43; half = 192; steps = 6; end
        endcase
        result.code = 7'(code);
        result.low = 16'(centre * SCALE - half);
        result.high = 16'(centre * SCALE + half);
        result.steps = 3'(steps);
        return result;
    endfunction

    typedef enum logic [2:0] {SYNC, PRE, RELEASE, CALIBRATE, SETTLE, POST, DONE} state_t;
    state_t state = SYNC;

    logic               eoc_last = 1'b1;
    logic [2:0]         countdown = '0;
    logic               synced = 1'b0;
    logic [3:0]         search = '0;
    logic [2:0]         step = '0;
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
    assign last_step = step == current.steps - 3'd1;

    function automatic logic signed [15:0] middle(input logic signed [15:0] bottom,
                                                  input logic signed [15:0] top);
        logic signed [16:0] sum;
        sum = 17'(bottom) + 17'(top);
        return sum[16:1];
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
                    if (synced && skip_pretrim)
                        state <= RELEASE;
                    else if (synced) begin
                        state <= PRE;
                        open_search(4'd0);
                    end
                end
                PRE, POST: begin
                    if (!last_step) begin
                        step <= step + 3'd1;
                        low <= next_low;
                        high <= next_high;
                        vid <= middle(next_low, next_high);
                        low_moved <= next_low_moved;
                        high_moved <= next_high_moved;
                    end else begin
                        $display("servo %s code=%0d low=%0d high=%0d clipped=%0d",
                                 state == PRE ? "pretrim" : "trimmed", current.code, next_low, next_high,
                                 !(next_low_moved && next_high_moved));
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
