// Logic runner case: three failed checks and two unknown outputs
`timescale 1ns / 1ps

module logic_fail_tb;

    import bench_pkg::*;

    initial begin
        check("passes", 1'b1);
        check("fails", 1'b0);
        check("fails when unknown", 1'bx);
        check("fails again", 1'b0);
        watch(20'b1x00_0000_0000_0000_000z);
        watch(20'b1x00_0000_0000_0000_0000);
        summary("logic_fail_tb");
        $finish;
    end

endmodule
