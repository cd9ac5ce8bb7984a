// Phase sequencer with the electrode short
`timescale 1ns / 1ps

module phase_seq #(
    parameter int SHORT_DELAY = 10,
    parameter int LONE_LIMIT  = 40
) (
    input  logic clk,
    input  logic rst_n,
    input  logic ready,
    input  logic cathodic,
    input  logic anodic,
    output logic source_on,
    output logic sink_on,
    output logic short_on
);

    typedef enum logic [2:0] {
        IDLE,
        FIRST,
        GAP,
        SECOND,
        TAIL,
        SHORTED
    } state_t;

    state_t     state, state_next;
    logic [5:0] count, count_next;
    logic       cathodic_q, anodic_q;
    logic       request, request_q;

    // Both pins high is idle, and nothing runs before calibration ends
    assign request   = ready & (cathodic ^ anodic);
    assign request_q = cathodic_q | anodic_q;

    // Register the pins, then drive the stacks one clock later
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cathodic_q <= 1'b0;
            anodic_q   <= 1'b0;
            sink_on    <= 1'b0;
            source_on  <= 1'b0;
        end else begin
            cathodic_q <= ready & cathodic & ~anodic;
            anodic_q   <= ready & anodic & ~cathodic;
            sink_on    <= cathodic_q;
            source_on  <= anodic_q;
        end

    // Pair the phases
    always_comb begin
        state_next = state;
        count_next = count + 6'd1;

        case (state)
            IDLE, SHORTED:
                if (request_q) state_next = FIRST;

            FIRST:
                if (!request_q) begin
                    state_next = GAP;
                    count_next = '0;
                end

            // A lone phase ends its cycle once the gap runs out
            GAP:
                if (request_q)                     state_next = SECOND;
                else if (count == LONE_LIMIT - 1)  state_next = SHORTED;

            SECOND:
                if (!request_q) begin
                    state_next = TAIL;
                    count_next = '0;
                end

            TAIL:
                if (request_q)                     state_next = FIRST;
                else if (count == SHORT_DELAY - 1) state_next = SHORTED;

            default: state_next = IDLE;
        endcase

        if (state_next == IDLE || state_next == FIRST || state_next == SECOND)
            count_next = '0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end

    // Open the short one clock before the next drive starts
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) short_on <= 1'b0;
        else        short_on <= state_next == SHORTED && !request;

endmodule
