// Long records of the model: mismatch draws and a sweep over the trim range
`timescale 1ns / 1ps

module records_tb #(
    parameter real unit_ua        = 4.0,
    parameter real source_gain    = 4.0,
    parameter real sink_error     = 0.0,
    parameter real base_weight    = 0.91875,
    parameter real weight_t0      = 0.0025,
    parameter real weight_t1      = 0.005,
    parameter real weight_t2      = 0.01,
    parameter real weight_t3      = 0.02,
    parameter real weight_t4      = 0.04,
    parameter real weight_t5      = 0.08,
    parameter real half_weight    = 0.00125,
    parameter real node_pf        = 5.0,
    parameter real vcm_v          = 1.5,
    parameter real vh_v           = 12.8,
    parameter int  draws          = 500,
    parameter int  seed           = 1,
    parameter real unit_sigma     = 0.0,      // each DAC unit, relative
    parameter real sink_sigma     = 0.0,      // sink against source at trim 32
    parameter real branch_sigma_t0 = 0.0,     // each trim branch against its weight
    parameter real branch_sigma_t1 = 0.0,
    parameter real branch_sigma_t2 = 0.0,
    parameter real branch_sigma_t3 = 0.0,
    parameter real branch_sigma_t4 = 0.0,
    parameter real branch_sigma_t5 = 0.0,
    parameter real branch_sigma_half = 0.0,
    parameter real sweep_span     = 0.12,     // sink error swept from -span to +span
    parameter real sweep_step     = 0.0005
);

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       cal_rst_n = 1'b0;
    logic       cal_done;

    stim_model #(
        .unit_ua     (unit_ua),
        .source_gain (source_gain),
        .sink_error  (sink_error),
        .base_weight (base_weight),
        .weight_t0   (weight_t0),
        .weight_t1   (weight_t1),
        .weight_t2   (weight_t2),
        .weight_t3   (weight_t3),
        .weight_t4   (weight_t4),
        .weight_t5   (weight_t5),
        .half_weight (half_weight),
        .node_pf     (node_pf),
        .vcm_v       (vcm_v),
        .vh_v        (vh_v)
    ) u_model (
        .clk          (clk),
        .enable       (enable),
        .cal_rst_n    (cal_rst_n),
        .cathodic     (1'b0),
        .anodic       (1'b0),
        .code         (5'd0),
        .electrode_on (1'b0),
        .cal_done     (cal_done)
    );

    always #500 clk = ~clk;

    int state = seed;

    // Normal draw of a given sigma
    function automatic real normal(input real sigma);
        return sigma * $dist_normal(state, 0, 1000000) / 1e6;
    endfunction

    function automatic real branch_sigma(input int branch);
        case (branch)
            0:       return branch_sigma_t0;
            1:       return branch_sigma_t1;
            2:       return branch_sigma_t2;
            3:       return branch_sigma_t3;
            4:       return branch_sigma_t4;
            5:       return branch_sigma_t5;
            default: return branch_sigma_half;
        endcase
    endfunction

    // Calibrate from a reset, on a falling clock edge
    task automatic calibrate(output int trim);
        @(negedge clk) cal_rst_n = 1'b0;
        @(negedge clk) cal_rst_n = 1'b1;
        fork
            wait (cal_done);
            #100000 begin
                $display("records: no cal_done within 100 us");
                $finish;
            end
        join_any
        disable fork;
        trim = u_model.trim;
    endtask

    // Largest endpoint-fit INL over the codes, in steps of the endpoint line
    function automatic real endpoint_inl(input int output_sink, input int trim);
        real currents [0:31];
        real step, worst = 0.0, error;
        for (int code = 0; code < 32; code++)
            currents[code] = output_sink ? u_model.u_channel.sink_current(code[4:0], trim[5:0], 1'b1)
                                         : u_model.u_channel.source_current(code[4:0]);
        step = (currents[31] - currents[0]) / 31;
        for (int code = 0; code < 32; code++) begin
            error = (currents[code] - currents[0] - code * step) / step;
            if (error < 0) error = -error;
            if (error > worst) worst = error;
        end
        return worst;
    endfunction

    int  records, trim, ideal;
    real source, sink;

    initial begin
        #8000 enable = 1'b1;

        // Mismatch draws: calibrated trim, INL and the mismatch at every code
        records = $fopen("draws.dat", "w");
        $fwrite(records, "draw trim ideal inl_source inl_sink");
        for (int code = 1; code < 32; code++) $fwrite(records, " mismatch%0d", code);
        $fwrite(records, "\n");
        for (int draw = 1; draw <= draws; draw++) begin
            for (int unit = 1; unit <= 31; unit++)
                u_model.u_channel.unit_error[unit] = normal(unit_sigma);
            for (int branch = 0; branch <= 6; branch++)
                u_model.u_channel.branch_error[branch] = normal(branch_sigma(branch));
            u_model.u_channel.sink_offset = normal(sink_sigma);
            -> u_model.u_channel.refresh;

            calibrate(trim);
            ideal = u_model.u_channel.ideal_trim();
            $fwrite(records, "%0d %0d %0d %.5f %.5f", draw, trim, ideal,
                    endpoint_inl(0, trim), endpoint_inl(1, trim));
            for (int code = 1; code < 32; code++) begin
                source = u_model.u_channel.source_current(code[4:0]);
                sink = u_model.u_channel.sink_current(code[4:0], trim[5:0], 1'b1);
                $fwrite(records, " %.5f", 100 * (sink - source) / source);
            end
            $fwrite(records, "\n");
            if (draw % 100 == 0) $display("records: %0d draws", draw);
        end
        $fclose(records);

        // Sweep of the sink error over the trim range, no mismatch
        for (int unit = 1; unit <= 31; unit++) u_model.u_channel.unit_error[unit] = 0.0;
        for (int branch = 0; branch <= 6; branch++) u_model.u_channel.branch_error[branch] = 0.0;
        records = $fopen("sweep.dat", "w");
        $fwrite(records, "sink_error_pct trim ideal mismatch31_pct\n");
        for (real offset = -sweep_span; offset <= sweep_span + sweep_step / 2; offset += sweep_step) begin
            u_model.u_channel.sink_offset = offset;
            -> u_model.u_channel.refresh;
            calibrate(trim);
            source = u_model.u_channel.source_current(5'd31);
            sink = u_model.u_channel.sink_current(5'd31, trim[5:0], 1'b1);
            $fwrite(records, "%.4f %0d %0d %.5f\n", 100 * (sink_error + offset), trim, u_model.u_channel.ideal_trim(),
                    100 * (sink - source) / source);
        end
        $fclose(records);
        $display("records: sweep done");
        $finish;
    end

endmodule
