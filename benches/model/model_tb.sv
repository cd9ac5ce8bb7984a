// Model bench: calibration and a full-scale cycle on the model
`timescale 1ns / 1ps

module model_tb #(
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
    parameter real comp_offset_mv = 0.0,
    parameter real vh_v           = 12.8
);

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       cal_rst_n = 1'b0;
    logic       cathodic = 1'b0;
    logic       anodic = 1'b0;
    logic [4:0] code = 5'd0;
    logic       electrode_on = 1'b0;
    logic       cal_done;

    stim_model #(
        .unit_ua        (unit_ua),
        .source_gain    (source_gain),
        .sink_error     (sink_error),
        .base_weight    (base_weight),
        .weight_t0      (weight_t0),
        .weight_t1      (weight_t1),
        .weight_t2      (weight_t2),
        .weight_t3      (weight_t3),
        .weight_t4      (weight_t4),
        .weight_t5      (weight_t5),
        .half_weight    (half_weight),
        .node_pf        (node_pf),
        .vcm_v          (vcm_v),
        .comp_offset_mv (comp_offset_mv),
        .vh_v           (vh_v)
    ) u_model (
        .clk          (clk),
        .enable       (enable),
        .cal_rst_n    (cal_rst_n),
        .cathodic     (cathodic),
        .anodic       (anodic),
        .code         (code),
        .electrode_on (electrode_on),
        .cal_done     (cal_done)
    );

    // 1 MHz clock, rising at 0.5 us
    always #500 clk = ~clk;

    // Integrate the electrode current, split at the phase edges
    real  charge = 0.0;
    real  sink_rise = 0.0, sink_fall = 0.0, source_rise = 0.0, source_fall = 0.0;
    real  at_sink_rise, at_sink_fall, at_source_rise, at_source_fall;
    real  residual_mv;
    logic done_cycle = 1'b0;

    always #10 charge += u_model.u_channel.i_we_ua * 1e-6 * 10e-9;

    always @(posedge u_model.sink_on) if (cal_done && sink_rise == 0.0) begin
        sink_rise = $realtime;
        at_sink_rise = charge;
    end
    always @(negedge u_model.sink_on) if (cal_done && sink_rise > 0.0 && sink_fall == 0.0) begin
        sink_fall = $realtime;
        at_sink_fall = charge;
    end
    always @(posedge u_model.source_on) if (cal_done && sink_fall > 0.0 && source_rise == 0.0) begin
        source_rise = $realtime;
        at_source_rise = charge;
    end
    always @(negedge u_model.source_on) if (cal_done && source_rise > 0.0 && source_fall == 0.0) begin
        source_fall = $realtime;
        #5000;
        at_source_fall = charge;
        residual_mv = 1e3 * u_model.u_channel.we_v;
        done_cycle = 1'b1;
    end

    real release_time, cathodic_nc, anodic_nc, gap_nc, mean_nc, fullscale_ua;

    initial begin
        // Enable, release the calibration reset, code 31 from the start
        #4000 code = 5'd31;
        #4000 enable = 1'b1;
        #1000 cal_rst_n = 1'b1;
        release_time = $realtime;
        $display("model: calibrating");
        fork
            wait (cal_done);
            #100000 begin
                $display("model: no cal_done within 100 us of reset release");
                $finish;
            end
        join_any
        disable fork;
        $display("trim_code = %0d", u_model.trim);
        $display("ideal_trim = %0d", u_model.u_channel.ideal_trim());
        $display("cal_time_us = %.3f", ($realtime - release_time) * 1e-3);

        // Electrode on, then one cathodic-first cycle at code 31
        #(44000 - $realtime) electrode_on = 1'b1;
        #(50000 - $realtime) cathodic = 1'b1;
        #100000 cathodic = 1'b0;
        #20000 anodic = 1'b1;
        #100000 anodic = 1'b0;
        $display("model: cycle run");
        fork
            wait (done_cycle);
            #20000 begin
                $display("model: the cycle never ended");
                $finish;
            end
        join_any
        disable fork;

        // The gap's small current is shared between the phases
        gap_nc       = 1e9 * (at_source_rise - at_sink_fall);
        cathodic_nc  = -1e9 * (at_sink_fall - at_sink_rise) - gap_nc / 2;
        anodic_nc    = 1e9 * (at_source_fall - at_source_rise) + gap_nc / 2;
        mean_nc      = (cathodic_nc + anodic_nc) / 2;
        fullscale_ua = 1e6 * (cathodic_nc / (sink_fall - sink_rise)
                              + anodic_nc / (source_fall - source_rise)) / 2;
        $display("model_cathodic_nc = %.5f", cathodic_nc);
        $display("model_anodic_nc = %.5f", anodic_nc);
        $display("model_fullscale_ua = %.3f", fullscale_ua);
        $display("model_mismatch_pct = %.4f", 100 * (anodic_nc > cathodic_nc ?
                 anodic_nc - cathodic_nc : cathodic_nc - anodic_nc) / mean_nc);
        $display("model_residual_mv = %.3f", residual_mv < 0 ? -residual_mv : residual_mv);
        $finish;
    end

endmodule
