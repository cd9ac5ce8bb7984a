// Logic wrapper for ngspice d_cosim
`timescale 1ns / 1ps

// d_cosim wants one input vector and one output vector
module stim_cosim (
    input  logic [10:0] din,
    output logic [19:0] dout
);

    stim_ctrl u_ctrl (
        .clk       (din[0]),
        .enable    (din[1]),
        .cal_rst_n (din[2]),
        .cathodic  (din[3]),
        .anodic    (din[4]),
        .code      (din[9:5]),
        .comp      (din[10]),
        .bias_en   (dout[0]),
        .dac_code  (dout[5:1]),
        .source_on (dout[6]),
        .sink_on   (dout[7]),
        .short_on  (dout[8]),
        .trim      (dout[14:9]),
        .half_on   (dout[15]),
        .cal_on    (dout[16]),
        .preset    (dout[17]),
        .strobe    (dout[18]),
        .cal_done  (dout[19])
    );

endmodule
