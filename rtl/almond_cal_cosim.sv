// Calibration logic with one input and one output vector for d_cosim

module almond_cal_cosim (
    input  logic [2:0] in,
    output logic [6:0] out
);

    almond_cal cal (
        .clk    (in[0]),
        .rst_n  (in[1]),
        .cmp    (in[2]),
        .cmp_clk(out[5]),
        .trim   (out[4:0]),
        .done   (out[6])
    );

endmodule
