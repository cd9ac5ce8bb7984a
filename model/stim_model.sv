// Stimulator chip model: the channel logic around the analog model
`timescale 1ns / 1ps

module stim_model #(
    parameter real unit_ua        = 4.0,      // DAC unit current
    parameter real source_gain    = 4.0,      // source current over DAC current
    // Relative error of the sink against the source with the trim at mid-code 32 and
    // the half step on. The sink current over the DAC current is
    //   source_gain * (1 + sink_error) * S(trim, half) / S(32, 1),
    // where S = base_weight + the weights of the trim bits that are set + half_weight
    // if the half step is on. With the design's weights S(32, 1) is 1, so the sink
    // gain is source_gain * (1 + sink_error) * S(trim, half), and a calibration with
    // sink_error = 0 ends at trim 32.
    parameter real sink_error     = 0.0,
    parameter real base_weight    = 0.91875,  // sink base output, share of 4x
    parameter real weight_t0      = 0.0025,   // trim branches, share of 4x
    parameter real weight_t1      = 0.005,
    parameter real weight_t2      = 0.01,
    parameter real weight_t3      = 0.02,
    parameter real weight_t4      = 0.04,
    parameter real weight_t5      = 0.08,
    parameter real half_weight    = 0.00125,  // half-step branch, share of 4x
    parameter real node_pf        = 5.0,      // calibration node and WE, electrode off
    parameter real vcm_v          = 1.5,      // preset level and comparator reference
    parameter real comp_offset_mv = 0.0,      // comparator trip point above vcm
    parameter real vh_v           = 12.8,     // supply, with vret at half of it
    parameter real tissue_kohm    = 5.0       // tissue between the electrodes
) (
    input  logic       clk,
    input  logic       enable,
    input  logic       cal_rst_n,
    input  logic       cathodic,
    input  logic       anodic,
    input  logic [4:0] code,
    input  logic       electrode_on,
    output logic       cal_done
);

    logic       bias_en;
    logic [4:0] dac_code;
    logic       source_on;
    logic       sink_on;
    logic       short_on;
    logic [5:0] trim;
    logic       half_on;
    logic       cal_on;
    logic       preset;
    logic       strobe;
    logic       comp;

    stim_ctrl u_ctrl (
        .clk       (clk),
        .enable    (enable),
        .cal_rst_n (cal_rst_n),
        .cathodic  (cathodic),
        .anodic    (anodic),
        .code      (code),
        .comp      (comp),
        .bias_en   (bias_en),
        .dac_code  (dac_code),
        .source_on (source_on),
        .sink_on   (sink_on),
        .short_on  (short_on),
        .trim      (trim),
        .half_on   (half_on),
        .cal_on    (cal_on),
        .preset    (preset),
        .strobe    (strobe),
        .cal_done  (cal_done)
    );

    channel_model #(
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
        .vh_v           (vh_v),
        .tissue_kohm    (tissue_kohm)
    ) u_channel (
        .bias_en      (bias_en),
        .dac_code     (dac_code),
        .source_on    (source_on),
        .sink_on      (sink_on),
        .short_on     (short_on),
        .trim         (trim),
        .half_on      (half_on),
        .cal_on       (cal_on),
        .preset       (preset),
        .strobe       (strobe),
        .electrode_on (electrode_on),
        .comp         (comp)
    );

endmodule
