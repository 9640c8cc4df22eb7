// Transition servo for the threshold bench

`timescale 1ps/1ps

module servo_view (
    input  logic [9:0]  din,
    output logic [16:0] dq
);
    // din = {clk, eoc, cal_done, dout[6:0]}, dq = {cal_hold, vid[15:0]}
    // vid is the differential input in 1/256 LSB, two's complement
    localparam int SCALE = 256;
    localparam int ZEROS = 3;
    localparam int PRETRIM = 9;
    localparam int SEARCHES = 15;

    logic       clk;
    logic       eoc;
    logic       cal_done;
    logic [6:0] dout;
    assign {clk, eoc, cal_done, dout} = din;

    logic              cal_hold = 1'b1;
    logic signed [15:0] vid = '0;
    assign #100 dq = {cal_hold, vid};

    // search table: transition code, nominal level in LSB, half window in 1/256 LSB, bisection steps
    task automatic target(input int index, output int code, output int centre,
                                   output int half, output int steps);
        case (index)
            // before trim: the zeros to 0.03 LSB, then the flips to 0.1 LSB in wide windows
            0:  begin code = 96;  centre = 32; half = 192;  steps = 6; end
            1:  begin code = 104; centre = 40; half = 192;  steps = 6; end
            2:  begin code = 106; centre = 42; half = 192;  steps = 6; end
            3:  begin code = 80;  centre = 16; half = 1536; steps = 7; end
            4:  begin code = 112; centre = 48; half = 1536; steps = 7; end
            5:  begin code = 100; centre = 36; half = 768;  steps = 6; end
            6:  begin code = 108; centre = 44; half = 768;  steps = 6; end
            7:  begin code = 105; centre = 41; half = 256;  steps = 5; end
            8:  begin code = 107; centre = 43; half = 256;  steps = 5; end
            // after trim: the flips to 0.03 LSB, in windows just wider than their limits
            9:  begin code = 80;  centre = 16; half = 320;  steps = 7; end
            10: begin code = 112; centre = 48; half = 320;  steps = 7; end
            11: begin code = 100; centre = 36; half = 192;  steps = 6; end
            12: begin code = 108; centre = 44; half = 192;  steps = 6; end
            13: begin code = 105; centre = 41; half = 192;  steps = 6; end
            default: begin code = 107; centre = 43; half = 192; steps = 6; end
        endcase
    endtask

    typedef enum logic [2:0] {SYNC, PRE, RELEASE, CALIBRATE, SETTLE, POST, DONE} state_t;
    state_t state = SYNC;

    logic eoc_last = 1'b1;
    int   countdown = -1;
    int   syncs = 0;
    int   search = 0;
    int   step = 0;
    int   low, high, middle;
    int   code, centre, half, steps;
    logic reading = 1'b0;
    logic low_moved, high_moved;
    // +zeros_only skips the flips before trim, which only feed printed figures
    logic zeros_only = 1'b0;
    initial zeros_only = $test$plusargs("zeros_only");

    // begin a search at its window
    task automatic open_search();
        target(search, code, centre, half, steps);
        low = centre * SCALE - half;
        high = centre * SCALE + half;
        step = 0;
        low_moved = 1'b0;
        high_moved = 1'b0;
    endtask

    // set the next input of the open search
    task automatic apply();
        middle = (low + high) >>> 1;
        vid <= middle[15:0];
        reading <= 1'b1;
    endtask

    always @(posedge clk) begin
        eoc_last <= eoc;

        // frames: eoc is high through SAMPLE, so SAMPLE starts four edges after it was seen
        if (eoc && !eoc_last)
            countdown <= 4;
        else if (countdown > 0)
            countdown <= countdown - 1;

        if (countdown == 1) begin
            // this edge starts SAMPLE: the frame that just ended sampled the last input
            case (state)
                SYNC: begin
                    syncs <= syncs + 1;
                    if (syncs == 1) begin
                        state <= PRE;
                        search = 0;
                        open_search();
                        apply();
                    end
                end
                PRE, POST: begin
                    if (reading) begin
                        if (dout >= code) begin
                            high = middle;
                            high_moved = 1'b1;
                        end else begin
                            low = middle;
                            low_moved = 1'b1;
                        end
                        step = step + 1;
                    end
                    if (step == steps) begin
                        $display("servo %s code=%0d low=%0d high=%0d clipped=%0d",
                                 state == PRE ? "pretrim" : "trimmed", code, low, high,
                                 !(low_moved && high_moved));
                        search = search + 1;
                        if (search == ZEROS && state == PRE && zeros_only)
                            search = PRETRIM;
                        if (search == PRETRIM && state == PRE) begin
                            state <= RELEASE;
                            reading <= 1'b0;
                        end else if (search == SEARCHES) begin
                            state <= DONE;
                            reading <= 1'b0;
                            $display("servo done");
                        end else begin
                            open_search();
                            apply();
                        end
                    end else begin
                        apply();
                    end
                end
                RELEASE: begin
                    cal_hold <= 1'b0;
                    state <= CALIBRATE;
                end
                SETTLE: begin
                    // the first frame after cal_done started before the servo knew it
                    state <= POST;
                    open_search();
                    apply();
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
