// Count window

module count_window (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       start,
    input  logic       long_window,
    input  logic [9:0] count,
    output logic       cnt_en,
    output logic       cnt_rst_n,
    output logic       done,
    output logic [9:0] value
);

    localparam int SHORT_PERIODS = 16;
    localparam int LONG_PERIODS = 64;

    typedef enum logic [1:0] {IDLE, CLEAR, COUNT, SETTLE} phase_t;

    phase_t     phase;
    logic [6:0] remaining;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            phase     <= IDLE;
            remaining <= '0;
            cnt_en    <= 1'b0;
            cnt_rst_n <= 1'b0;
            done      <= 1'b0;
            value     <= '0;
        end else if (clear) begin
            // Drop a window that a restart or a disable overtook
            phase     <= IDLE;
            remaining <= '0;
            cnt_en    <= 1'b0;
            cnt_rst_n <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                // Clear the counter for one period
                IDLE:
                    if (start) begin
                        phase     <= CLEAR;
                        cnt_rst_n <= 1'b0;
                        remaining <= long_window ? 7'(LONG_PERIODS) : 7'(SHORT_PERIODS);
                    end

                // Count for the whole window
                CLEAR: begin
                    phase     <= COUNT;
                    cnt_rst_n <= 1'b1;
                    cnt_en    <= 1'b1;
                end

                COUNT: begin
                    remaining <= remaining - 7'd1;
                    if (remaining == 7'd1) begin
                        phase  <= SETTLE;
                        cnt_en <= 1'b0;
                    end
                end

                // Read the count one period after the window closes, so the ripple has settled
                SETTLE: begin
                    phase <= IDLE;
                    value <= count;
                    done  <= 1'b1;
                end
            endcase
        end

endmodule
