// Calibration engine for ngspice cosimulation

`timescale 1ps/1ps

module cal_engine_view (
    input  logic [11:0] din,
    output logic [15:0] dq
);
    logic       clk;
    logic       rst_n;
    logic       cal_hold;
    logic       eoc;
    logic [6:0] dout;
    logic       cal_en;
    logic       cal_pol;
    logic [5:0] data;
    logic [1:0] addr;
    logic       we;
    logic       cal_done;
    logic       cal_fail;

    // Unpack the input vector, din[0] is spare
    assign {clk, rst_n, cal_hold, eoc, dout} = din[11:1];

    cal_engine engine (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal_hold (cal_hold),
        .eoc      (eoc),
        .dout     (dout),
        .cal_en   (cal_en),
        .cal_pol  (cal_pol),
        .data     (data),
        .addr     (addr),
        .we       (we),
        .cal_done (cal_done),
        .cal_fail (cal_fail)
    );

    // Delay the outputs by the clock-to-output time of a flip-flop
    assign #150 dq = {cal_en, cal_pol, data, addr, we, cal_done, cal_fail, 3'b000};
endmodule
