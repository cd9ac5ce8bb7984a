// Logic runner case: does not compile
`timescale 1ns / 1ps

module logic_broken_tb;

    initial begin
        $display("logic_broken_tb: 0 failed, 0 unknown outputs")
        $finish;
    end

endmodule
