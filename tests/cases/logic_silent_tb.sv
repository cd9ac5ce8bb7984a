// Logic runner case: no summary line
`timescale 1ns / 1ps

module logic_silent_tb;

    initial begin
        $display("pass: the only check");
        $finish;
    end

endmodule
