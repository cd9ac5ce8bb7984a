// Channel logic around the model
`timescale 1ns / 1ps

module tb_logic;

    import bench_pkg::*;

    localparam int  SHORT_DELAY = 10;
    localparam int  LONE_LIMIT  = 40;
    localparam int  MAIN_TRIM   = 45;
    localparam real FULL_SCALE  = 496.0;

    // Inputs start unknown and are driven only once power is up
    logic       clk = 1'b0;
    logic       enable, cal_rst_n, cathodic, anodic, electrode_on;
    logic [4:0] code;
    logic       cal_done;

    always #500 clk = ~clk;

    // Main channel, for the sequences
    stim_model #(.sink_error(balanced_error(MAIN_TRIM))) dut (
        .clk(clk), .enable(enable), .cal_rst_n(cal_rst_n), .cathodic(cathodic),
        .anodic(anodic), .code(code), .electrode_on(electrode_on), .cal_done(cal_done)
    );

    // Second channel, powered up with enable high, released by cal_rst_n alone
    logic order_enable, order_rst_n, order_done;

    stim_model #(.sink_error(balanced_error(MAIN_TRIM))) order (
        .clk(clk), .enable(order_enable), .cal_rst_n(order_rst_n), .cathodic(1'b0),
        .anodic(1'b0), .code(5'd31), .electrode_on(1'b0), .cal_done(order_done)
    );

    // Watch every output of both channels after each clock edge
    logic watching = 1'b0;
    always @(clk or posedge watching) if (watching) begin
        #1;
        watch(`STIM_OUTPUTS(dut.u_ctrl));
        watch(`STIM_OUTPUTS(order.u_ctrl));
    end

    // Calibration runs at full scale whatever the code pins say
    int full_scale_misses = 0;
    always @(posedge clk) begin
        #1;
        if ((dut.u_ctrl.cal_on || dut.u_ctrl.preset) && dut.u_ctrl.dac_code !== 5'd31)
            full_scale_misses++;
    end

    // Time every strobe of the main channel
    time strobe_rise = 0;
    int  strobes = 0;
    int  strobes_timed = 0;
    always @(posedge dut.u_ctrl.strobe) strobe_rise = $time;
    always @(negedge dut.u_ctrl.strobe) begin
        strobes++;
        if ($time - strobe_rise == 1500 && !clk) strobes_timed++;
    end

    int cal_starts = 0;
    always @(posedge dut.u_ctrl.cal_on) cal_starts++;

    // The short must stay open between the phases of a cycle
    logic in_gap = 1'b0;
    int   gap_shorts = 0;
    always @(clk) begin
        #1;
        if (in_gap && dut.u_ctrl.short_on !== 1'b0) gap_shorts++;
    end

    // Pins change on falling edges, as in the analog benches
    task automatic wait_clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic phase(input logic is_cathodic, input int length);
        @(negedge clk);
        cathodic = is_cathodic;
        anodic   = !is_cathodic;
        wait_clocks(length);
        cathodic = 1'b0;
        anodic   = 1'b0;
    endtask

    logic short_on, sink_on, source_on, cal_on;
    assign short_on  = dut.u_ctrl.short_on;
    assign sink_on   = dut.u_ctrl.sink_on;
    assign source_on = dut.u_ctrl.source_on;
    assign cal_on    = dut.u_ctrl.cal_on;

    // Rising edges from now until cal_done or the short is high, or -1 past the limit
    task automatic clocks_until(input int limit, input logic until_short, output int clocks);
        clocks = -1;
        for (int count = 1; count <= limit; count++) begin
            @(posedge clk);
            #1;
            if ((until_short ? short_on : cal_done) === 1'b1) begin
                clocks = count;
                return;
            end
        end
    endtask

    // Nothing of a calibration may move while it is held
    task automatic check_held(input string label, input int count);
        int moves = 0;
        repeat (count) begin
            @(posedge clk);
            #1;
            if (dut.u_ctrl.cal_on || dut.u_ctrl.preset || dut.u_ctrl.strobe || dut.u_ctrl.source_on ||
                dut.u_ctrl.sink_on || dut.u_ctrl.short_on || dut.u_ctrl.cal_done ||
                dut.u_ctrl.trim != TRIM_MID)
                moves++;
        end
        check($sformatf("%s (%0d clocks moved)", label, moves), moves == 0);
    endtask

    // Calibrate the main channel from the release of its later control
    task automatic calibrate(input string label);
        int clocks;
        int strobes_before = strobes;
        int timed_before = strobes_timed;
        clocks_until(60, 1'b0, clocks);
        check($sformatf("%s: done %0d clocks after the later release (%0d)", label, CAL_CLOCKS, clocks),
              clocks == CAL_CLOCKS);
        check($sformatf("%s: trim %0d (%0d)", label, MAIN_TRIM, dut.u_ctrl.trim),
              dut.u_ctrl.trim == MAIN_TRIM);
        check($sformatf("%s: half step on after the search", label), dut.u_ctrl.half_on);
        @(negedge clk);
        #1;
        check($sformatf("%s: six strobes of 1.5 clocks, each falling on a falling edge (%0d of %0d)",
                        label, strobes_timed - timed_before, strobes - strobes_before),
              strobes - strobes_before == 6 && strobes_timed - timed_before == 6);
    endtask

    // Electrode current in the middle of a phase, against its code
    task automatic check_drive(input string label, input logic is_cathodic, input int amplitude);
        real   expected = FULL_SCALE * amplitude / 31.0;
        real   current = dut.u_channel.i_we_ua;
        string verb = "sources";
        if (is_cathodic) verb = "sinks";
        check($sformatf("%s: %s %.1f uA (%.1f)", label, verb, expected, current),
              (is_cathodic ? -current : current) > 0.99 * expected &&
              (is_cathodic ? -current : current) < 1.01 * expected);
    endtask

    // Sequences of the main channel
    task automatic main_sequence;
        int clocks;
        time short_fall;

        // Release the reset first and hold enable low
        wait_clocks(3);
        cal_rst_n = 1'b1;
        check_held("held with enable low after reset release", 20);
        check("no bias with enable low", dut.u_ctrl.bias_en === 1'b0);
        @(negedge clk);
        enable = 1'b1;
        calibrate("enable last");
        check_held_short_open();

        // Full cycle at code 31 with a 20-clock gap
        electrode_on = 1'b1;
        fork
            phase(1'b1, 100);
            begin
                wait_clocks(50);
                check_drive("first phase", 1'b1, 31);
            end
        join
        in_gap = 1'b1;
        wait_clocks(20);
        fork
            phase(1'b0, 100);
            begin
                logic early;
                @(negedge clk);
                @(posedge clk);
                #1;
                early = source_on;
                @(posedge clk);
                #1;
                check("stacks driven on the second rising edge after the pin, not the first",
                      !early && source_on);
                in_gap = 1'b0;
                wait_clocks(50);
                check_drive("second phase", 1'b0, 31);
            end
        join
        @(negedge source_on);
        clocks_until(60, 1'b1, clocks);
        check($sformatf("short closes %0d clocks after the second phase (%0d)", SHORT_DELAY, clocks),
              clocks == SHORT_DELAY);

        // A long gap, just short of the lone-phase limit, at code 4
        wait_clocks(20);
        code = 5'd4;
        fork
            phase(1'b0, 30);
            begin
                @(negedge short_on);
                short_fall = $time;
                @(posedge source_on);
                check($sformatf("short opens one clock before the drive (%0d ns)", $time - short_fall),
                      $time - short_fall == 1000);
                wait_clocks(10);
                check("code 4 reaches the DAC", dut.u_ctrl.dac_code == 5'd4);
                check_drive("code-4 phase", 1'b0, 4);
            end
        join
        in_gap = 1'b1;
        wait_clocks(LONE_LIMIT - 5);
        in_gap = 1'b0;
        phase(1'b1, 30);
        @(negedge sink_on);
        clocks_until(60, 1'b1, clocks);
        check($sformatf("long-gap cycle ends in the short (%0d)", clocks), clocks == SHORT_DELAY);
        check($sformatf("short open in every gap (%0d samples closed)", gap_shorts), gap_shorts == 0);
        code = 5'd31;

        // Enable toggled after calibration keeps the trim and starts nothing
        wait_clocks(20);
        enable = 1'b0;
        wait_clocks(10);
        check("cal_done kept with enable low", cal_done);
        enable = 1'b1;
        wait_clocks(40);
        check("trim kept through an enable toggle", dut.u_ctrl.trim == MAIN_TRIM && cal_done);
        check("no calibration after an enable toggle", cal_starts == 1);

        // A lone phase closes the short after 40 clocks, and the next phase starts a cycle
        phase(1'b1, 30);
        @(negedge sink_on);
        clocks_until(80, 1'b1, clocks);
        check($sformatf("lone phase closes the short after %0d clocks (%0d)", LONE_LIMIT, clocks),
              clocks == LONE_LIMIT);
        wait_clocks(30);
        phase(1'b1, 30);
        in_gap = 1'b1;
        wait_clocks(20);
        in_gap = 1'b0;
        phase(1'b0, 30);
        @(negedge source_on);
        clocks_until(60, 1'b1, clocks);
        check($sformatf("the new cycle ends in the short (%0d)", clocks), clocks == SHORT_DELAY);
        check($sformatf("short open in the gap after a lone phase (%0d samples closed)", gap_shorts),
              gap_shorts == 0);

        // Both pins high drive nothing
        wait_clocks(5);
        cathodic = 1'b1;
        anodic   = 1'b1;
        wait_clocks(10);
        check($sformatf("both pins high drive nothing (%.3f uA, %.3f uA)", dut.u_channel.i_source_ua,
                        dut.u_channel.i_sink_ua),
              !source_on && !sink_on && dut.u_channel.i_source_ua == 0.0 && dut.u_channel.i_sink_ua == 0.0);
        cathodic = 1'b0;
        anodic   = 1'b0;

        // cal_rst_n asserted mid-phase stops the drive at once
        wait_clocks(20);
        code = 5'd4;
        fork
            phase(1'b1, 30);
            begin
                wait_clocks(20);
                cal_rst_n = 1'b0;
                #1;
                check("reset mid-phase opens the stacks at once", !sink_on && !source_on);
                check("reset mid-phase clears cal_done and the trim",
                      !cal_done && dut.u_ctrl.trim == TRIM_MID);
                electrode_on = 1'b0;
                wait_clocks(2);
                check("reset mid-phase leaves the short open", !short_on);
                cal_rst_n = 1'b1;
                calibrate("reset mid-phase");
            end
        join
        check("stacks open and short open after the recalibration", !sink_on && !source_on && !short_on);

        // cal_rst_n asserted mid-search restarts the search
        wait_clocks(5);
        cal_rst_n = 1'b0;
        wait_clocks(2);
        cal_rst_n = 1'b1;
        wait_clocks(18);
        cal_rst_n = 1'b0;
        #1;
        check("reset mid-search stops the search", !cal_on && !dut.u_ctrl.preset &&
              !dut.u_ctrl.strobe && dut.u_ctrl.trim == TRIM_MID);
        wait_clocks(2);
        cal_rst_n = 1'b1;
        calibrate("reset mid-search");

        // Enable low mid-search holds the calibration until enable returns
        wait_clocks(5);
        cal_rst_n = 1'b0;
        wait_clocks(2);
        cal_rst_n = 1'b1;
        wait_clocks(18);
        enable = 1'b0;
        wait_clocks(3);
        check_held("held by enable low mid-search", 10);
        enable = 1'b1;
        calibrate("enable low mid-search");
        check($sformatf("calibration at code 31 with the pins at 4 (%0d clocks off)", full_scale_misses),
              full_scale_misses == 0);
        code = 5'd31;
    endtask

    // After calibration the short stays open until a cycle has run
    task automatic check_held_short_open;
        int closed = 0;
        repeat (20) begin
            @(posedge clk);
            #1;
            if (short_on !== 1'b0) closed++;
        end
        check($sformatf("short open after calibration (%0d clocks closed)", closed), closed == 0);
    endtask

    // Enable first, from power-up: calibration held until cal_rst_n is released
    task automatic order_sequence;
        int  clocks = -1;
        int  moves = 0;
        wait_clocks(23);
        repeat (10) begin
            @(posedge clk);
            #1;
            if (order.u_ctrl.cal_on || order.u_ctrl.source_on || order.u_ctrl.sink_on ||
                order.u_ctrl.short_on || order.u_ctrl.preset || order_done)
                moves++;
        end
        check($sformatf("enable first: held until reset release (%0d clocks moved)", moves), moves == 0);
        @(negedge clk);
        order_rst_n = 1'b1;
        for (int count = 1; count <= 60 && clocks < 0; count++) begin
            @(posedge clk);
            #1;
            if (order_done) clocks = count;
        end
        check($sformatf("enable first: done %0d clocks after the later release (%0d)", CAL_CLOCKS,
                        clocks), clocks == CAL_CLOCKS);
        check($sformatf("enable first: trim %0d (%0d)", MAIN_TRIM, order.u_ctrl.trim),
              order.u_ctrl.trim == MAIN_TRIM);
    endtask

    initial begin
        // Power up: assert the resets, then watch every output
        #10;
        enable = 1'b0;
        cal_rst_n = 1'b0;
        cathodic = 1'b0;
        anodic = 1'b0;
        code = 5'd31;
        electrode_on = 1'b0;
        order_enable = 1'b1;
        order_rst_n = 1'b0;
        #1;
        watching = 1'b1;

        fork
            main_sequence();
            order_sequence();
        join

        summary("tb_logic");
        $finish;
    end

endmodule
