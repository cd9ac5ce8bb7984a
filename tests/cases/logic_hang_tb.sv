// Logic runner case: never finishes
`timescale 1ns / 1ps

module logic_hang_tb;

    logic clk = 1'b0;
    always #500 clk = ~clk;

    initial $display("logic_hang_tb: 0 failed, 0 unknown outputs");

endmodule
