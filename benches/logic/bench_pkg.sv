// Shared checks of the logic testbenches
`timescale 1ns / 1ps

// Every output of a stim_ctrl instance, in port order
`define STIM_OUTPUTS(ctrl) {ctrl.bias_en, ctrl.dac_code, ctrl.source_on, ctrl.sink_on, ctrl.short_on, \
    ctrl.trim, ctrl.half_on, ctrl.cal_on, ctrl.preset, ctrl.strobe, ctrl.cal_done}

package bench_pkg;

    // Trim weights of the design, as shares of the 4x sink output
    localparam real BASE_WEIGHT = 0.91875;
    localparam real STEP_WEIGHT = 0.0025;
    localparam real HALF_WEIGHT = 0.00125;

    localparam int  TRIM_MID    = 32;
    localparam int  CAL_CLOCKS  = 31;

    int          failures = 0;
    int          listed_misses = 0;
    logic [19:0] unknown_mask = '0;

    // Sink error that a trim code balances with the half step on; a code between
    // two steps gives an error that the search must round
    function automatic real balanced_error(input real trim_code);
        return 1.0 / (BASE_WEIGHT + HALF_WEIGHT + STEP_WEIGHT * trim_code) - 1.0;
    endfunction

    // Trim code, not rounded, that balances a sink error with the half step on
    function automatic real balance(input real error);
        return (1.0 / (1.0 + error) - BASE_WEIGHT - HALF_WEIGHT) / STEP_WEIGHT;
    endfunction

    // Nearest trim code to a sink error, within the range
    function automatic int nearest_trim(input real error);
        int code;
        code = $rtoi($floor(balance(error) + 0.5));
        if (code < 0)  code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction

    task automatic check(input string label, input logic condition);
        if (condition === 1'b1) $display("pass: %s", label);
        else begin
            $display("FAIL: %s", label);
            failures++;
        end
    endtask

    // A case that is known to fail is printed as a miss and fails nothing
    task automatic check_listed(input string label, input logic condition);
        if (condition === 1'b1) $display("pass: %s", label);
        else begin
            $display("MISS: %s", label);
            listed_misses++;
        end
    endtask

    // Mark the outputs of stim_ctrl that are x or z, given in port order
    task automatic watch(input logic [19:0] outputs);
        for (int bit_index = 0; bit_index < 20; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown_mask[bit_index] = 1'b1;
    endtask

    function automatic string output_name(input int bit_index);
        if (bit_index == 19) return "bias_en";
        if (bit_index >= 14) return $sformatf("dac_code[%0d]", bit_index - 14);
        if (bit_index == 13) return "source_on";
        if (bit_index == 12) return "sink_on";
        if (bit_index == 11) return "short_on";
        if (bit_index >= 5)  return $sformatf("trim[%0d]", bit_index - 5);
        if (bit_index == 4)  return "half_on";
        if (bit_index == 3)  return "cal_on";
        if (bit_index == 2)  return "preset";
        if (bit_index == 1)  return "strobe";
        return "cal_done";
    endfunction

    // Print the unknown outputs and the summary line that the runner reads
    task automatic summary(input string bench);
        for (int bit_index = 19; bit_index >= 0; bit_index--)
            if (unknown_mask[bit_index]) $display("UNKNOWN: %s after reset", output_name(bit_index));
        if (listed_misses != 0) $display("%s: %0d listed misses", bench, listed_misses);
        $display("%s: %0d failed, %0d unknown outputs", bench, failures, $countones(unknown_mask));
    endtask

endpackage
