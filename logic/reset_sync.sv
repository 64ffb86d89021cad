// Reset synchroniser

module reset_sync (
    input  logic clock,
    input  logic async_reset_n,
    output logic reset_n
);

    logic stage;

    // Assert at once, release on the second clock edge
    always_ff @(posedge clock or negedge async_reset_n)
        if (!async_reset_n) begin
            stage   <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            stage   <= 1'b1;
            reset_n <= stage;
        end

endmodule
