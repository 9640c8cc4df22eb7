// Known-answer testbench of the transition servo

`timescale 1ps/1ps

module servo_tb;
    localparam int PERIOD = 5000;

    logic        clk = 1'b0;
    logic        eoc;
    logic        cal_done = 1'b0;
    logic [6:0]  dout = '0;
    logic [16:0] dq;
    logic        cal_hold;
    logic signed [15:0] vid;

    servo_view servo (.din({clk, eoc, cal_done, dout}), .dq(dq));
    assign {cal_hold, vid} = dq;

    always #(PERIOD / 2) clk = ~clk;

    // transition levels in 1/256 LSB, before and after trim
    int pre_level[128];
    int post_level[128];

    // Read one transition from the command line, or keep the given default
    function automatic int given(input string name, input int fallback);
        int value;
        if ($value$plusargs({name, "=%d"}, value))
            return value;
        return fallback;
    endfunction

    // Set the transitions, the zeros after trim defaulting to those before
    initial begin
        for (int code = 0; code < 128; code++) begin
            pre_level[code] = (code - 64) * 256;
            post_level[code] = (code - 64) * 256;
        end
        pre_level[96] = given("zero16", pre_level[96]);
        pre_level[104] = given("zero4", pre_level[104]);
        pre_level[106] = given("zero1", pre_level[106]);
        pre_level[80] = given("minus16", pre_level[80]);
        pre_level[112] = given("plus16", pre_level[112]);
        pre_level[100] = given("minus4", pre_level[100]);
        pre_level[108] = given("plus4", pre_level[108]);
        pre_level[105] = given("minus1", pre_level[105]);
        pre_level[107] = given("plus1", pre_level[107]);
        post_level[96] = given("tzero16", pre_level[96]);
        post_level[104] = given("tzero4", pre_level[104]);
        post_level[106] = given("tzero1", pre_level[106]);
        post_level[80] = given("tminus16", post_level[80]);
        post_level[112] = given("tplus16", post_level[112]);
        post_level[100] = given("tminus4", post_level[100]);
        post_level[108] = given("tplus4", post_level[108]);
        post_level[105] = given("tminus1", post_level[105]);
        post_level[107] = given("tplus1", post_level[107]);
    end

    // converter model: five-cycle frames, input taken at the end of SAMPLE, result after C4
    // The engine raises cal_done 71 edges after cal_hold falls at the start of a SAMPLE.
    localparam int CAL_CYCLES = 71;
    int phase = 0;
    int held = 0;
    int calibrating = 0;
    int cycles = 0;
    assign eoc = (phase == 0);

    function automatic int convert(input int value, input logic trimmed);
        int code = 0;
        for (int k = 1; k < 128; k++)
            if (value >= (trimmed ? post_level[k] : pre_level[k]))
                code = k;
        return code;
    endfunction

    always @(posedge clk) begin
        cycles <= cycles + 1;
        phase <= (phase + 1) % 5;
        if (phase == 0)
            held <= vid;
        if (!cal_hold && !cal_done) begin
            calibrating <= calibrating + 1;
            if (calibrating == CAL_CYCLES - 1)
                cal_done <= 1'b1;
        end
    end

    always @(negedge clk)
        if (phase == 4)
            dout <= 7'(convert(held, cal_done));

    initial begin
        repeat (2000) @(posedge clk);
        $display("servo_tb: timeout");
        $finish;
    end

    always @(posedge clk)
        if (servo.state == servo.DONE) begin
            $display("servo_tb: done in %0d frames", (cycles + 4) / 5);
            repeat (2) @(posedge clk);
            $finish;
        end
endmodule
