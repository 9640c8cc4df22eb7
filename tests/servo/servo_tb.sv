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

    // read one transition from the command line, or keep the ideal one
    function automatic int given(input string name, input int code);
        int value;
        if ($value$plusargs({name, "=%d"}, value))
            return value;
        return (code - 64) * 256;
    endfunction

    initial begin
        for (int code = 0; code < 128; code++) begin
            pre_level[code] = (code - 64) * 256;
            post_level[code] = (code - 64) * 256;
        end
        pre_level[96] = given("zero16", 96);
        pre_level[104] = given("zero4", 104);
        pre_level[106] = given("zero1", 106);
        pre_level[80] = given("minus16", 80);
        pre_level[112] = given("plus16", 112);
        pre_level[100] = given("minus4", 100);
        pre_level[108] = given("plus4", 108);
        pre_level[105] = given("minus1", 105);
        pre_level[107] = given("plus1", 107);
        post_level[96] = pre_level[96];
        post_level[104] = pre_level[104];
        post_level[106] = pre_level[106];
        post_level[80] = given("tminus16", 80);
        post_level[112] = given("tplus16", 112);
        post_level[100] = given("tminus4", 100);
        post_level[108] = given("tplus4", 108);
        post_level[105] = given("tminus1", 105);
        post_level[107] = given("tplus1", 107);
    end

    // converter model: five-cycle frames, input taken at the end of SAMPLE, result after C4
    int phase = 0;
    int held = 0;
    int calibrating = 0;
    assign eoc = (phase == 0);

    function automatic int convert(input int value, input logic trimmed);
        int code = 0;
        for (int k = 1; k < 128; k++)
            if (value >= (trimmed ? post_level[k] : pre_level[k]))
                code = k;
        return code;
    endfunction

    always @(posedge clk) begin
        phase <= (phase + 1) % 5;
        if (phase == 0)
            held <= vid;
        if (!cal_hold && !cal_done) begin
            calibrating <= calibrating + 1;
            if (calibrating == 130)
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
            repeat (2) @(posedge clk);
            $finish;
        end
endmodule
