// Directed sequences of the channel logic
`timescale 1ns / 1ps

module tb_sequences;

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       cal_rst_n = 1'b0;
    logic       cathodic = 1'b0;
    logic       anodic = 1'b0;
    logic [4:0] code = 5'd31;
    logic       comp;
    logic       bias_en, source_on, sink_on, short_on, half_on;
    logic       cal_on, preset, strobe, cal_done;
    logic [4:0] dac_code;
    logic [5:0] trim;
    int         failures = 0;
    int         target = 45;
    int         cal_starts = 0;

    stim_ctrl dut (.*);

    always #500 clk = ~clk;

    // The source lies between trim codes target - 1 and target, so the node
    // rises while the trim is below target and the search ends on target - 1.
    // As in the comparator, the decision is taken at the strobe's rise and comp
    // is valid only while the strobe is high.
    logic decision = 1'b0;
    always @(posedge strobe) decision = trim < target;
    assign comp = strobe && decision;

    // Measure every strobe: rise and fall times, and clock level at the fall
    time strobe_rise = 0;
    int  strobes = 0;
    int  strobes_timed = 0;
    always @(posedge strobe) strobe_rise = $time;
    always @(negedge strobe)
        if (strobe_rise != 0) begin
            strobes++;
            if ($time - strobe_rise == 1500 && !clk) strobes_timed++;
        end

    always @(posedge cal_on) cal_starts++;

    task automatic check(input string label, input logic condition);
        if (condition) $display("pass: %s", label);
        else begin
            $display("FAIL: %s", label);
            failures++;
        end
    endtask

    // Drive pins on falling edges, as the bench does
    task automatic idle_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic phase(input logic is_cathodic, input int length);
        @(negedge clk);
        cathodic = is_cathodic;
        anodic   = !is_cathodic;
        idle_cycles(length);
        cathodic = 1'b0;
        anodic   = 1'b0;
    endtask

    // Clocks from now until short_on rises, or -1
    task automatic clocks_to_short(input int limit, output int clocks);
        clocks = -1;
        for (int count = 1; count <= limit; count++) begin
            @(posedge clk);
            #1;
            if (short_on) begin
                clocks = count;
                return;
            end
        end
    endtask

    int clocks;
    int done_clock;

    initial begin
        // Calibrate: reset released first, enable a little later
        idle_cycles(3);
        cal_rst_n = 1'b1;
        idle_cycles(2);
        enable = 1'b1;
        done_clock = 0;
        while (!cal_done && done_clock < 60) begin
            @(posedge clk);
            #1;
            done_clock++;
        end
        check("calibration ends", cal_done);
        check("calibration takes at most 31 clocks after enable", done_clock <= 31);
        check($sformatf("search ends one below the target (%0d)", trim), trim == target - 1);
        check("half step on after the search", half_on);
        check("short stays open after calibration", !short_on);
        @(negedge clk);
        #1;
        check($sformatf("six strobes, each held to the falling edge after its decision (%0d of %0d)",
                        strobes_timed, strobes), strobes == 6 && strobes_timed == 6);

        // A full cycle: the short waits 10 clocks after the second phase
        phase(1'b1, 100);
        idle_cycles(20);
        check("short open in the gap", !short_on);
        phase(1'b0, 100);
        @(negedge sink_on or negedge source_on);
        clocks_to_short(60, clocks);
        check($sformatf("short closes 10 clocks after the second phase (%0d)", clocks), clocks == 10);

        // Enable toggled after calibration keeps the trim and starts nothing
        idle_cycles(20);
        enable = 1'b0;
        idle_cycles(10);
        enable = 1'b1;
        idle_cycles(40);
        check("trim kept through an enable toggle", trim == target - 1 && cal_done);
        check("no calibration after an enable toggle", cal_starts == 1);

        // A lone phase closes the short after 40 clocks and restarts the pairing
        idle_cycles(5);
        phase(1'b1, 100);
        @(negedge sink_on);
        clocks_to_short(80, clocks);
        check($sformatf("lone phase closes the short after 40 clocks (%0d)", clocks), clocks == 40);
        idle_cycles(30);
        phase(1'b1, 100);
        idle_cycles(20);
        check("phase after a lone phase starts a new cycle", !short_on);
        phase(1'b0, 100);
        @(negedge source_on);
        clocks_to_short(60, clocks);
        check($sformatf("the new cycle ends in the short (%0d)", clocks), clocks == 10);

        // Both pins high is idle
        idle_cycles(5);
        @(negedge clk);
        cathodic = 1'b1;
        anodic   = 1'b1;
        idle_cycles(10);
        check("both pins high drive nothing", !source_on && !sink_on);
        cathodic = 1'b0;
        anodic   = 1'b0;

        // Reset clears the trim and runs the search again
        idle_cycles(5);
        cal_rst_n = 1'b0;
        idle_cycles(2);
        check("reset clears cal_done", !cal_done);
        target = 20;
        cal_rst_n = 1'b1;
        idle_cycles(40);
        check("reset calibrates again", cal_done && trim == target - 1 && cal_starts == 2);

        if (failures != 0) $display("tb_sequences: %0d failed", failures);
        else               $display("tb_sequences: all passed");
        $finish;
    end

endmodule
