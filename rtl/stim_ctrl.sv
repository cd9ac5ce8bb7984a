// Stimulator channel control
`timescale 1ns / 1ps

module stim_ctrl (
    input  logic       clk,
    input  logic       enable,
    input  logic       cal_rst_n,
    input  logic       cathodic,
    input  logic       anodic,
    input  logic [4:0] code,
    input  logic       comp,
    output logic       bias_en,
    output logic [4:0] dac_code,
    output logic       source_on,
    output logic       sink_on,
    output logic       short_on,
    output logic [5:0] trim,
    output logic       half_on,
    output logic       cal_on,
    output logic       preset,
    output logic       strobe,
    output logic       cal_done
);

    logic       rst_n;
    logic       enabled;
    logic       calibrating;
    logic       cal_source, cal_sink, cal_short;
    logic       seq_source, seq_sink, seq_short;
    logic [4:0] code_q;

    // Synchronise the asynchronous controls
    reset_sync u_rst_sync (.clk(clk), .async_n(cal_rst_n), .sync_n(rst_n));
    reset_sync u_en_sync  (.clk(clk), .async_n(enable),    .sync_n(enabled));

    cal_fsm u_cal (
        .clk        (clk),
        .rst_n      (rst_n),
        .enabled    (enabled),
        .comp       (comp),
        .calibrating(calibrating),
        .source_on  (cal_source),
        .sink_on    (cal_sink),
        .short_on   (cal_short),
        .cal_on     (cal_on),
        .preset     (preset),
        .strobe     (strobe),
        .trim       (trim),
        .half_on    (half_on),
        .cal_done   (cal_done)
    );

    phase_seq u_seq (
        .clk       (clk),
        .rst_n     (rst_n),
        .ready     (cal_done),
        .cathodic  (cathodic),
        .anodic    (anodic),
        .source_on (seq_source),
        .sink_on   (seq_sink),
        .short_on  (seq_short)
    );

    // Register the amplitude with the phase pins
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) code_q <= '0;
        else        code_q <= code;

    // Calibration runs at full scale whatever the code pins say
    assign dac_code = calibrating ? 5'd31 : code_q;

    // Feed the bias from the pin itself
    // The enable synchroniser is cleared only by enable low, so with enable high at
    // power-up its output is unknown for two clocks. The bias needs no clock.
    assign bias_en = enable;

    // Drive the stacks only while enabled
    assign source_on = enabled & (cal_source | seq_source);
    assign sink_on   = enabled & (cal_sink | seq_sink);
    assign short_on  = cal_short | seq_short;

endmodule
