// Logic runner case: a summary that disagrees with the checks it printed
`timescale 1ns / 1ps

module logic_garbled_tb;

    initial begin
        $display("FAIL: a failed check");
        $display("logic_garbled_tb: 0 failed, 0 unknown outputs");
        $finish;
    end

endmodule
