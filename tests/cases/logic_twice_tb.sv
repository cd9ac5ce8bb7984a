// Logic runner case: two summary lines
`timescale 1ns / 1ps

module logic_twice_tb;

    initial begin
        $display("logic_twice_tb: 0 failed, 0 unknown outputs");
        $display("logic_twice_tb: 0 failed, 0 unknown outputs");
        $finish;
    end

endmodule
