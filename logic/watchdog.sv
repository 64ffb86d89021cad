// Reference watchdog

module watchdog (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       armed,
    input  logic [2:0] reference_gray,
    output logic       lost
);

    localparam int SILENT_PERIODS = 2;

    logic [2:0] sampled;
    logic [2:0] previous;
    logic       armed_sync;
    logic [1:0] silent;

    // Bring the Gray count and the arming into the div domain
    synchronizer #(.WIDTH(3)) count_sync (.clock(clock), .reset_n(reset_n), .d(reference_gray), .q(sampled));
    synchronizer armed_sync_flops (.clock(clock), .reset_n(reset_n), .d(armed), .q(armed_sync));

    // Count divided periods in which the reference count stands still
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            previous <= '0;
            silent   <= '0;
            lost     <= 1'b0;
        end else begin
            previous <= sampled;
            if (sampled != previous) begin
                silent <= '0;
                lost   <= 1'b0;
            end else if (!armed_sync) begin
                silent <= '0;
            end else if (!lost) begin
                silent <= silent + 2'd1;
                if (silent == 2'(SILENT_PERIODS - 1))
                    lost <= 1'b1;
            end
        end

endmodule
