// Reference watchdog

module watchdog (
    input  logic div,
    input  logic reset_n,
    input  logic armed,
    input  logic reference_toggle,
    output logic lost
);

    localparam int SILENT_PERIODS = 2;

    logic       seen_previous;
    logic       seen;
    logic       armed_sync;
    logic [1:0] silent;

    // Bring the reference toggle and the arming into the div domain
    synchronizer toggle_sync (.clock(div), .reset_n(reset_n), .d(reference_toggle), .q(seen));
    synchronizer armed_sync_flops (.clock(div), .reset_n(reset_n), .d(armed), .q(armed_sync));

    // Count divided periods without a reference edge
    always_ff @(posedge div or negedge reset_n)
        if (!reset_n) begin
            seen_previous <= 1'b0;
            silent        <= '0;
            lost          <= 1'b0;
        end else begin
            seen_previous <= seen;
            if (seen != seen_previous) begin
                silent <= '0;
                lost   <= 1'b0;
            end else if (armed_sync && !lost) begin
                silent <= silent + 2'd1;
                if (silent == 2'(SILENT_PERIODS - 1))
                    lost <= 1'b1;
            end
        end

endmodule
