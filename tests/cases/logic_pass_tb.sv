// Logic runner case: every check passes
`timescale 1ns / 1ps

module logic_pass_tb;

    import bench_pkg::*;

    initial begin
        check("first", 1'b1);
        check("second", 1'b1);
        check_listed("listed", 1'b0);
        watch(20'h0_1234);
        summary("logic_pass_tb");
        $finish;
    end

endmodule
