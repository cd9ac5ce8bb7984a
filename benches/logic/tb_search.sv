// Trim search across the range
`timescale 1ns / 1ps

module tb_search;

    import bench_pkg::*;

    // Trim codes of the cases: every code balanced exactly, then 0.3 step above
    // a code, 0.3 step below one, and one beyond each end of the range
    localparam int CASES = 80;

    function automatic real case_code(input int index);
        if (index < 64) return index;
        if (index < 71) return 0.3 + 9.0 * (index - 64);
        if (index < 78) return 62.7 - 9.0 * (index - 71);
        if (index == 78) return -2.0;
        return 65.0;
    endfunction

    logic clk = 1'b0;
    logic enable, cal_rst_n, cathodic, anodic, electrode_on;
    logic watching = 1'b0;
    logic sample_sink = 1'b0;
    logic sample_source = 1'b0;
    real  errors [CASES];
    int   trims [CASES];
    time  done_times [CASES];
    real  sink_ua [CASES];
    real  source_ua [CASES];

    always #500 clk = ~clk;

    // One channel a case, calibrated together and then run through one cathodic
    // and one anodic phase
    for (genvar index = 0; index < CASES; index++) begin : cases
        localparam real ERROR = balanced_error(case_code(index));
        logic done;

        stim_model #(.sink_error(ERROR)) channel (
            .clk(clk), .enable(enable), .cal_rst_n(cal_rst_n), .cathodic(cathodic),
            .anodic(anodic), .code(5'd31), .electrode_on(electrode_on), .cal_done(done)
        );

        initial errors[index] = ERROR;

        always @(posedge done) begin
            trims[index]      = channel.u_ctrl.trim;
            done_times[index] = $time;
        end

        always @(posedge sample_sink)   sink_ua[index]   = channel.u_channel.i_sink_ua;
        always @(posedge sample_source) source_ua[index] = channel.u_channel.i_source_ua;

        always @(clk or posedge watching) if (watching) begin
            #1;
            watch(`STIM_OUTPUTS(channel.u_ctrl));
        end
    end

    // Pins change on falling edges, as in the analog benches
    task automatic wait_clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // The cases 0.3 step above a code are listed misses: the stacks' WE-end
    // dividers feed about 0.3 uA from vret into the calibration node, which moves
    // every decision by about a quarter step, so they end one step high.
    function automatic logic listed(input int index);
        return index >= 64 && index <= 70;
    endfunction

    time release_time;
    int  misses [2] = '{0, 0};
    int  residual_misses [2] = '{0, 0};
    real worst_residual [2] = '{0.0, 0.0};
    int  late = 0;

    initial begin
        // Power up: assert the resets, then watch every output
        #10;
        enable = 1'b0;
        cal_rst_n = 1'b0;
        cathodic = 1'b0;
        anodic = 1'b0;
        electrode_on = 1'b0;
        #1;
        watching = 1'b1;

        // Calibrate, enable first
        wait_clocks(3);
        enable = 1'b1;
        @(negedge clk);
        cal_rst_n = 1'b1;
        release_time = $time;
        wait_clocks(CAL_CLOCKS + 2);

        // One short cycle into the electrode, sampled inside each phase
        electrode_on = 1'b1;
        @(negedge clk);
        cathodic = 1'b1;
        wait_clocks(6);
        sample_sink = 1'b1;
        wait_clocks(2);
        cathodic = 1'b0;
        wait_clocks(2);
        anodic = 1'b1;
        wait_clocks(6);
        sample_source = 1'b1;
        wait_clocks(2);
        anodic = 1'b0;
        #1;

        for (int index = 0; index < CASES; index++) begin
            real error;
            int  expected;
            real residual;
            int  group;

            error = errors[index];
            expected = nearest_trim(error);
            residual = sink_ua[index] / source_ua[index] - 1.0;
            if (residual < 0) residual = -residual;
            group = listed(index);

            if (trims[index] != expected) begin
                misses[group]++;
                $display("search: sink error %.4f %% ends at trim %0d, nearest %0d", 100.0 * error,
                         trims[index], expected);
            end
            if (done_times[index] - release_time != (CAL_CLOCKS - 0.5) * 1000) late++;

            // Within the range, the half step leaves at most half a step
            if (balance(error) >= -0.5 && balance(error) <= 63.5) begin
                if (residual > worst_residual[group]) worst_residual[group] = residual;
                if (residual > 0.5 * STEP_WEIGHT * (1.0 + error) + 1e-9) begin
                    residual_misses[group]++;
                    $display("search: sink error %.4f %% leaves %.4f %% at trim %0d", 100.0 * error,
                             100.0 * residual, trims[index]);
                end
            end
        end

        check($sformatf("search ends at the nearest trim for %0d sink errors, both ends included (%0d missed)",
                        CASES - 7, misses[0]), misses[0] == 0);
        check($sformatf("sink within half a step of the source after the search (worst %.4f %%, %0d missed)",
                        100.0 * worst_residual[0], residual_misses[0]), residual_misses[0] == 0);
        check($sformatf("every search done %0d clocks after the later release (%0d late)", CAL_CLOCKS, late),
              late == 0);
        check_listed($sformatf("search 0.3 step above a code ends at the nearest trim (%0d of 7 missed)",
                               misses[1]), misses[1] == 0);
        check_listed($sformatf("search 0.3 step above a code within half a step (worst %.4f %%, %0d of 7 missed)",
                               100.0 * worst_residual[1], residual_misses[1]), residual_misses[1] == 0);

        summary("tb_search");
        $finish;
    end

endmodule
