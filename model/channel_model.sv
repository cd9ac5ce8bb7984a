// Analog channel, real-number model
`timescale 1ns / 1ps

module channel_model #(
    parameter real unit_ua        = 4.0,      // DAC unit current
    parameter real source_gain    = 4.0,      // source current over DAC current
    parameter real sink_error     = 0.0,      // sink against source at trim 32, half step on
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
    parameter real clamp_low_v    = 1.0,      // calibration clamp
    parameter real clamp_high_v   = 2.0,
    parameter real comp_offset_mv = 0.0,      // comparator trip point above vcm
    parameter real vh_v           = 12.8,     // supply, with vret at half of it
    parameter real electrode_mohm = 10.0,     // leak of each electrode
    parameter real electrode_nf   = 100.0,    // capacitance of each electrode
    parameter real tissue_kohm    = 5.0,      // tissue between the electrodes
    parameter real divider_mohm   = 16.0,     // WE-end gate dividers of the stacks, WE to vret
    parameter real comp_mohm      = 66.0,     // short's compensation divider, WE to its gate drive
    parameter real short_kohm     = 1.0,      // closed return short
    parameter real step_ns        = 10.0      // time step of the model
) (
    input  logic       bias_en,
    input  logic [4:0] dac_code,
    input  logic       source_on,
    input  logic       sink_on,
    input  logic       short_on,
    input  logic [5:0] trim,
    input  logic       half_on,
    input  logic       cal_on,
    input  logic       preset,
    input  logic       strobe,
    input  logic       electrode_on,
    output logic       comp
);

    localparam real vret_v    = vh_v / 2;
    localparam real step_s    = step_ns * 1e-9;
    localparam real node_f    = node_pf * 1e-12;
    localparam real tissue_r  = tissue_kohm * 1e3;
    localparam real electrode_tau = electrode_mohm * 1e6 * electrode_nf * 1e-9;

    // Electrode current (source positive), WE against vret, calibration node
    real i_we_ua;
    real we_v;
    real x_v;
    real i_dac_ua;
    real i_source_ua;
    real i_sink_ua;

    // Relative errors of each DAC unit, trim branch (6 is the half step) and of the
    // sink at trim 32. They are zero unless a testbench draws them, and it must then
    // trigger refresh.
    real unit_error [1:31];
    real branch_error [0:6];
    real sink_offset;
    event refresh;

    real  we_charge_v;     // on the WE electrode's capacitor
    real  ret_charge_v;    // on the return electrode's capacitor
    logic decision = 1'b0;

    // Binary bit that a DAC unit belongs to, as in the array (unit 1 is bit 0)
    function automatic int unit_bit(input int unit);
        int bit_index = 0;
        while ((2 << bit_index) <= unit) bit_index++;
        return bit_index;
    endfunction

    // DAC current at a code: the units of each set bit
    function automatic real dac_current(input logic [4:0] code);
        real units = 0.0;
        for (int unit = 1; unit <= 31; unit++)
            if (code[unit_bit(unit)]) units += 1.0 + unit_error[unit];
        return unit_ua * units;
    endfunction

    // Trim branch weights, share of 4x
    function automatic real branch_weight(input int branch);
        case (branch)
            0:       return weight_t0;
            1:       return weight_t1;
            2:       return weight_t2;
            3:       return weight_t3;
            4:       return weight_t4;
            5:       return weight_t5;
            default: return half_weight;
        endcase
    endfunction

    // Sink output as a share of 4x: base, trim branches and half step
    function automatic real trim_sum(input logic [5:0] code, input logic half);
        real sum = base_weight;
        for (int branch = 0; branch < 6; branch++)
            if (code[branch]) sum += branch_weight(branch) * (1.0 + branch_error[branch]);
        if (half) sum += branch_weight(6) * (1.0 + branch_error[6]);
        return sum;
    endfunction

    // Sink current over DAC current, equal to the source's with sink_error at trim 32
    // and the half step on
    function automatic real sink_gain(input logic [5:0] code, input logic half);
        return source_gain * (1.0 + sink_error + sink_offset) * trim_sum(code, half)
               / trim_sum(6'd32, 1'b1);
    endfunction

    // Source and sink currents at a code and trim, their stacks on
    function automatic real source_current(input logic [4:0] code);
        return source_gain * dac_current(code);
    endfunction

    function automatic real sink_current(input logic [4:0] code, input logic [5:0] code_trim,
                                         input logic half);
        return sink_gain(code_trim, half) * dac_current(code);
    endfunction

    // Trim nearest to balance at code 31, half step on
    function automatic int ideal_trim();
        real best = 1e9;
        int  chosen = 0;
        for (int candidate = 0; candidate < 64; candidate++) begin
            real error = sink_current(5'd31, candidate[5:0], 1'b1) - source_current(5'd31);
            if (error < 0) error = -error;
            if (error < best) begin
                best = error;
                chosen = candidate;
            end
        end
        return chosen;
    endfunction

    // Comparator: the latch decides as the strobe rises and holds while it is high
    always @(posedge strobe) decision = x_v - vcm_v > comp_offset_mv * 1e-3;
    assign comp = strobe & decision;

    // Currents of the DAC and of the stacks that are on
    always @(bias_en, dac_code, source_on, sink_on, trim, half_on, refresh) begin
        i_dac_ua    = bias_en ? dac_current(dac_code) : 0.0;
        i_source_ua = source_on ? source_gain * i_dac_ua : 0.0;
        i_sink_ua   = sink_on ? sink_gain(trim, half_on) * i_dac_ua : 0.0;
    end

    // Step the node and the electrode
    always begin : step
        real drive;
        real conductance;
        real settled;
        real drive_v;

        #(step_ns);

        // The short's gate drive sits at vr2 while the short is open, at vr1 while closed
        drive_v     = (short_on ? -vh_v : vh_v) / 6.0;
        drive       = (i_source_ua - i_sink_ua) * 1e-6 + drive_v / (comp_mohm * 1e6);
        conductance = 1.0 / (divider_mohm * 1e6) + 1.0 / (comp_mohm * 1e6)
                    + (short_on ? 1.0 / (short_kohm * 1e3) : 0.0);

        if (electrode_on) begin
            // Electrode on WE: its 100 nF swamps the node, so WE follows from the drive
            we_v    = (we_charge_v + ret_charge_v + drive * tissue_r) / (1.0 + tissue_r * conductance);
            i_we_ua = (drive - we_v * conductance) * 1e6;
        end else begin
            // Node on its own capacitance, pulled by the dividers and the short
            settled = drive / conductance;
            we_v    = settled + (we_v - settled) * $exp(-step_s * conductance / node_f);
            i_we_ua = 0.0;
            if (sink_on && preset) we_v = vcm_v - vret_v;
            if (sink_on && cal_on) begin
                if (we_v < clamp_low_v - vret_v)  we_v = clamp_low_v - vret_v;
                if (we_v > clamp_high_v - vret_v) we_v = clamp_high_v - vret_v;
            end
        end

        // The sink stack ties x to WE; an idle sink mirror holds x at ground
        x_v = sink_on ? vret_v + we_v : 0.0;

        // Each electrode capacitor charges with the electrode current and leaks
        settled      = i_we_ua * 1e-6 * electrode_mohm * 1e6;
        we_charge_v  = settled + (we_charge_v - settled) * $exp(-step_s / electrode_tau);
        ret_charge_v = settled + (ret_charge_v - settled) * $exp(-step_s / electrode_tau);
    end

endmodule
