// Logic runner case: stops with a fatal error after its summary
`timescale 1ns / 1ps

module logic_fatal_tb;

    initial begin
        $display("logic_fatal_tb: 0 failed, 0 unknown outputs");
        $fatal(1, "stopped");
    end

endmodule
