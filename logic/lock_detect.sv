// Lock detector

module lock_detect (
    input  logic clock,
    input  logic reset_n,
    input  logic enable,
    input  logic clear,
    input  logic near,
    input  logic far,
    output logic lock
);

    localparam int NEAR_PERIODS = 64;
    localparam int FAR_PERIODS = 4;

    logic [6:0] near_run;
    logic [2:0] far_run;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            near_run <= '0;
            far_run  <= '0;
            lock     <= 1'b0;
        end else if (!enable || clear) begin
            near_run <= '0;
            far_run  <= '0;
            lock     <= 1'b0;
        end else begin
            // Count consecutive near periods
            if (near) begin
                if (near_run != 7'(NEAR_PERIODS))
                    near_run <= near_run + 7'd1;
            end else begin
                near_run <= '0;
            end

            // Count consecutive far periods
            if (far) begin
                if (far_run != 3'(FAR_PERIODS))
                    far_run <= far_run + 3'd1;
            end else begin
                far_run <= '0;
            end

            // Raise and drop the flag
            if (far && far_run >= 3'(FAR_PERIODS - 1))
                lock <= 1'b0;
            else if (near && near_run >= 7'(NEAR_PERIODS - 1))
                lock <= 1'b1;
        end

endmodule
