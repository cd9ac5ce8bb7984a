// Reset synchroniser
`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic async_n,
    output logic sync_n
);

    logic meta;

    // Assert at once, release on the second clock edge
    always_ff @(posedge clk or negedge async_n)
        if (!async_n) {sync_n, meta} <= 2'b00;
        else          {sync_n, meta} <= {meta, 1'b1};

endmodule
