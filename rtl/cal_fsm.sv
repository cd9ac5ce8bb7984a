// Calibration sequencer and SAR trim register
`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enabled,
    input  logic       comp,
    output logic       calibrating,
    output logic       source_on,
    output logic       sink_on,
    output logic       short_on,
    output logic       cal_on,
    output logic       preset,
    output logic       strobe,
    output logic [5:0] trim,
    output logic       half_on,
    output logic       cal_done
);

    localparam logic [5:0] TRIM_MID = 6'b100000;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        BIT_SET,
        INTEGRATE,
        DECIDE,
        DONE
    } state_t;

    state_t     state, state_next;
    logic [1:0] count, count_next;
    logic [2:0] bit_index, bit_next;
    logic [5:0] trim_next;

    // Next state
    always_comb begin
        state_next = state;
        count_next = count + 2'd1;
        bit_next   = bit_index;
        trim_next  = trim;

        case (state)
            IDLE: begin
                count_next = '0;
                if (enabled) state_next = SETTLE;
            end

            SETTLE:
                if (count == 2'd3) begin
                    state_next = BIT_SET;
                    bit_next   = 3'd5;
                    trim_next  = TRIM_MID;
                end

            BIT_SET: begin
                state_next = INTEGRATE;
                count_next = '0;
            end

            INTEGRATE:
                if (count == 2'd1) state_next = DECIDE;

            // A higher trim adds sink current, so a rising node keeps the bit
            DECIDE: begin
                trim_next[bit_index] = comp;
                if (bit_index == 3'd0) begin
                    state_next = DONE;
                end else begin
                    state_next = BIT_SET;
                    bit_next   = bit_index - 3'd1;
                    trim_next[bit_index - 3'd1] = 1'b1;
                end
            end

            DONE: count_next = '0;

            default: state_next = IDLE;
        endcase

        // Enable low restarts an unfinished search but never touches a finished one
        if (!enabled && state != DONE) begin
            state_next = IDLE;
            trim_next  = TRIM_MID;
        end
    end

    // State and trim
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= '0;
            trim      <= TRIM_MID;
        end else begin
            state     <= state_next;
            count     <= count_next;
            bit_index <= bit_next;
            trim      <= trim_next;
        end

    logic searching_next, clamping_next;
    logic strobe_on, strobe_hold;

    assign searching_next = state_next == BIT_SET || state_next == INTEGRATE ||
                            state_next == DECIDE;
    assign clamping_next  = searching_next || (state_next == SETTLE && count_next >= 2'd2);

    // Registered outputs, decoded from the next state so that none glitches
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            calibrating <= 1'b0;
            source_on   <= 1'b0;
            sink_on     <= 1'b0;
            short_on    <= 1'b0;
            cal_on      <= 1'b0;
            preset      <= 1'b0;
            strobe_on   <= 1'b0;
            half_on     <= 1'b1;
            cal_done    <= 1'b0;
        end else begin
            calibrating <= searching_next || state_next == SETTLE;

            // Short WE to the return first, then sink, clamp and preset, then the source
            short_on  <= state_next == SETTLE && count_next < 2'd2;
            sink_on   <= clamping_next;
            cal_on    <= clamping_next;
            source_on <= searching_next || (state_next == SETTLE && count_next == 2'd3);
            preset    <= state_next == BIT_SET || (state_next == SETTLE && count_next >= 2'd2);
            strobe_on <= state_next == DECIDE;

            // The half step is off during every decision and on once the search ends
            half_on  <= !searching_next;
            cal_done <= state_next == DONE;
        end

    // Hold the strobe half a clock past the decision
    // DECIDE samples comp on the edge that clears strobe_on, and comp is valid only
    // while the strobe is high, so the strobe falls on the next falling edge instead.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) strobe_hold <= 1'b0;
        else        strobe_hold <= strobe_on;

    assign strobe = strobe_on | strobe_hold;

endmodule
