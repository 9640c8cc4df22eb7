// Calibration engine for ngspice cosimulation

`timescale 1ps/1ps

module cal_engine_view (
    input  logic [11:0] din,
    output logic [21:0] dq
);
    logic       clk;
    logic       rst_n;
    logic       cal_hold;
    logic       eoc;
    logic [6:0] dout;
    logic       cal_en;
    logic       cal_pol;
    logic [5:0] trim16;
    logic [5:0] trim4;
    logic [5:0] trim1;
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
        .trim16   (trim16),
        .trim4    (trim4),
        .trim1    (trim1),
        .cal_done (cal_done),
        .cal_fail (cal_fail)
    );

    // Invert every output for the one-inverter drivers of the view
    // The delay is the clock-to-output time of a flip-flop.
    assign #150 dq = ~{cal_en, cal_pol, trim16, trim4, trim1, cal_done, cal_fail};
endmodule
