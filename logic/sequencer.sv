// Start-up sequencer

module sequencer (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       restart_n,
    input  logic       enable,
    input  logic       setting_write,
    input  logic [1:0] nsel_preset,
    input  logic [5:0] band_preset,
    input  logic [3:0] trim_preset,
    input  logic       vlow,
    input  logic       vhigh,
    input  logic       window_done,
    input  logic [9:0] window_value,
    output logic       restart,
    output logic       window_clear,
    output logic       window_start,
    output logic       window_long,
    output logic [1:0] nsel,
    output logic [5:0] band,
    output logic [3:0] trim,
    output logic       armed,
    output logic       inject,
    output logic       align_request,
    output logic       compare,
    output logic       cal_up,
    output logic       cal_dn,
    output logic       pre,
    output logic       bias_en,
    output logic       cal_fail,
    output logic [3:0] state_code,
    output logic [7:0] gain_change
);

    localparam int BIAS_PERIODS = 32;
    localparam int PRESET_PERIODS = 8;
    localparam int GAIN_PULSES = 16;
    localparam int ENTRY_COUNTS = 6;

    // g = 0.09 moves a 64-period count by 512 x 0.09 = 1152 / 25 for 16 pulses
    localparam int GAIN_NUMERATOR = 1152;
    localparam int GAIN_DENOMINATOR = 25;

    typedef enum logic [3:0] {
        IDLE, BIAS, PRESET, SEARCH, SEARCH_NEXT, GAIN_FIRST, GAIN_PULSE, GAIN_SECOND, TRIM_SEARCH, TRIM_END,
        ACQUIRE, ACQUIRE_CHECK, ALIGN, MDLL, FAIL
    } state_t;

    state_t state;

    logic [5:0]  wait_count;
    logic [4:0]  step;
    logic [5:0]  best_band;
    logic [10:0] best_distance;
    logic [9:0]  first_count;
    logic [9:0]  change;
    logic [9:0]  second_count;
    logic [3:0]  candidate;
    logic [3:0]  best_trim;
    logic [19:0] best_trim_error;
    logic [17:0] remaining;
    logic        pulse_down;
    logic        fine;
    logic        retried;

    // Targets for the selected N = 12 + 2 nsel
    logic [9:0] target_short;
    logic [9:0] target_long;
    assign target_short = 10'd192 + {3'd0, nsel, 5'd0};
    assign target_long = 10'd768 + {1'b0, nsel, 7'd0};

    // Short windows cannot wrap below 16 GHz, so they compare directly
    logic signed [10:0] short_error;
    logic [10:0]        short_distance;
    assign short_error = $signed({1'b0, window_value}) - $signed({1'b0, target_short});
    assign short_distance = short_error[10] ? 11'(-short_error) : 11'(short_error);

    // Long windows wrap at 64 x 18 = 1152, so they compare modulo 1024
    logic signed [9:0] long_error;
    logic [9:0]        long_distance;
    assign long_error = $signed(window_value - target_long);
    assign long_distance = long_error[9] ? 10'(-long_error) : 10'(long_error);

    logic signed [9:0] second_error;
    logic [9:0]        second_distance;
    assign second_error = $signed(second_count - target_long);
    assign second_distance = second_error[9] ? 10'(-second_error) : 10'(second_error);

    logic signed [9:0] window_change;
    assign window_change = $signed(window_value - first_count);

    // Trim that brings g nearest 0.09, with g proportional to 3 + trim
    logic [4:0]         preset_weight;
    logic [4:0]         candidate_weight;
    logic signed [20:0] trim_error_signed;
    logic [19:0]        trim_error;
    assign preset_weight = 5'd3 + {1'b0, trim_preset};
    assign candidate_weight = 5'd3 + {1'b0, candidate};
    assign trim_error_signed = $signed({1'b0, 20'(GAIN_DENOMINATOR * candidate_weight * change)})
                               - $signed({1'b0, 20'(GAIN_NUMERATOR * preset_weight)});
    assign trim_error = trim_error_signed[20] ? 20'(-trim_error_signed) : 20'(trim_error_signed);

    // Trim saturated when g at the end code is still beyond 0.09 +- 20 %
    logic [4:0]  best_weight;
    logic [22:0] scaled_gain;
    logic        trim_saturated;
    assign best_weight = 5'd3 + {1'b0, best_trim};
    assign scaled_gain = 23'(5 * GAIN_DENOMINATOR) * best_weight * change;
    assign trim_saturated = (best_trim == 4'd15 && scaled_gain < 23'(4 * GAIN_NUMERATOR) * preset_weight)
                            || (best_trim == 4'd0 && scaled_gain > 23'(6 * GAIN_NUMERATOR) * preset_weight);

    // Pulse sizes in units of 1 / (16 (3 + preset trim)) of a count
    logic [17:0] coarse_step;
    logic [17:0] fine_step;
    assign coarse_step = 18'(best_weight * change);
    assign fine_step = 18'(3 * change);

    assign state_code = state;
    assign gain_change = (change > 10'd255) ? 8'd255 : change[7:0];

    // Restart request: a lost reference, a setting written, or vctrl beyond a vmon trip in MDLL mode
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            restart <= 1'b0;
        else
            restart <= enable && (!restart_n || setting_write || (state == MDLL && (vlow || vhigh)));

    assign window_clear = restart || !enable;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state           <= BIAS;
            wait_count      <= '0;
            step            <= '0;
            best_band       <= 6'd32;
            best_distance   <= '1;
            first_count     <= '0;
            change          <= '0;
            second_count    <= '0;
            candidate       <= '0;
            best_trim       <= 4'd3;
            best_trim_error <= '1;
            remaining       <= '0;
            pulse_down      <= 1'b0;
            fine            <= 1'b0;
            retried         <= 1'b0;
            window_start    <= 1'b0;
            window_long     <= 1'b0;
            nsel            <= 2'd2;
            band            <= 6'd32;
            trim            <= 4'd3;
            armed           <= 1'b0;
            inject          <= 1'b0;
            align_request   <= 1'b0;
            compare         <= 1'b0;
            cal_up          <= 1'b0;
            cal_dn          <= 1'b0;
            pre             <= 1'b1;
            bias_en         <= 1'b0;
            cal_fail        <= 1'b0;
        end else begin
            window_start  <= 1'b0;
            align_request <= 1'b0;
            cal_up        <= 1'b0;
            cal_dn        <= 1'b0;

            if (!enable) begin
                // Stop with the loop open and the bias off
                state    <= IDLE;
                armed    <= 1'b0;
                inject   <= 1'b0;
                compare  <= 1'b0;
                pre      <= 1'b1;
                bias_en  <= 1'b0;
                cal_fail <= 1'b0;
            end else if (restart) begin
                // Drop lock and search again, after the preset has pulled vctrl back
                if (state == IDLE || state == BIAS)
                    state <= BIAS;
                else
                    state <= PRESET;
                wait_count <= '0;
                armed      <= 1'b0;
                inject     <= 1'b0;
                compare    <= 1'b0;
                pre        <= 1'b1;
                cal_fail   <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        state      <= BIAS;
                        wait_count <= '0;
                    end

                    // Start the bias with vctrl preset
                    BIAS: begin
                        bias_en    <= 1'b1;
                        pre        <= 1'b1;
                        wait_count <= wait_count + 6'd1;
                        if (wait_count == 6'(BIAS_PERIODS - 1)) begin
                            state      <= PRESET;
                            wait_count <= '0;
                        end
                    end

                    PRESET: begin
                        pre        <= 1'b1;
                        wait_count <= wait_count + 6'd1;
                        if (wait_count >= 6'(PRESET_PERIODS - 1)) begin
                            state         <= SEARCH;
                            nsel          <= nsel_preset;
                            band          <= band_preset;
                            trim          <= trim_preset;
                            step          <= 5'd16;
                            best_band     <= band_preset;
                            best_distance <= '1;
                            window_start  <= 1'b1;
                            window_long   <= 1'b0;
                        end
                    end

                    // Band search, a 16-period count for each code
                    SEARCH:
                        if (window_done) begin
                            if (short_distance < best_distance) begin
                                best_distance <= short_distance;
                                best_band     <= band;
                            end
                            state <= SEARCH_NEXT;
                        end

                    // Step to a higher code, which is slower, while the ring counts high
                    SEARCH_NEXT:
                        if (step == 5'd0) begin
                            band <= best_band;
                            if (best_distance > {5'd0, nsel, 1'b0} + 11'd12) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                state        <= GAIN_FIRST;
                                armed        <= 1'b1;
                                pre          <= 1'b0;
                                window_start <= 1'b1;
                                window_long  <= 1'b1;
                            end
                        end else begin
                            if (short_error > 0)
                                band <= (7'(band) + 7'(step) > 7'd63) ? 6'd63 : band + 6'(step);
                            else
                                band <= (band < 6'(step)) ? 6'd0 : band - 6'(step);
                            step         <= step >> 1;
                            state        <= SEARCH;
                            window_start <= 1'b1;
                        end

                    // Gain calibration, a count before and after 16 pulses up
                    GAIN_FIRST:
                        if (window_done) begin
                            first_count <= window_value;
                            wait_count  <= '0;
                            state       <= GAIN_PULSE;
                        end

                    GAIN_PULSE: begin
                        cal_up     <= 1'b1;
                        wait_count <= wait_count + 6'd1;
                        if (wait_count == 6'(GAIN_PULSES - 1)) begin
                            state        <= GAIN_SECOND;
                            window_start <= 1'b1;
                        end
                    end

                    GAIN_SECOND:
                        if (window_done) begin
                            second_count <= window_value;
                            if (window_change <= 0) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                change          <= 10'(window_change);
                                candidate       <= '0;
                                best_trim_error <= '1;
                                state           <= TRIM_SEARCH;
                            end
                        end

                    // Try every trim code, one a period
                    TRIM_SEARCH: begin
                        if (trim_error < best_trim_error) begin
                            best_trim_error <= trim_error;
                            best_trim       <= candidate;
                        end
                        candidate <= candidate + 4'd1;
                        if (candidate == 4'd15)
                            state <= TRIM_END;
                    end

                    // Size the pulses that cancel the frequency error of the second count
                    TRIM_END:
                        if (trim_saturated) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            trim       <= best_trim;
                            remaining  <= 18'(second_distance) * 18'(16 * preset_weight);
                            pulse_down <= second_error > 0;
                            fine       <= 1'b0;
                            retried    <= 1'b0;
                            state      <= ACQUIRE;
                        end

                    // Acquisition, coarse pulses at the calibrated trim, then fine ones at the lowest code
                    ACQUIRE:
                        if (!fine && remaining >= coarse_step) begin
                            trim       <= best_trim;
                            cal_up     <= !pulse_down;
                            cal_dn     <= pulse_down;
                            remaining  <= remaining - coarse_step;
                        end else if (2 * remaining >= fine_step) begin
                            fine      <= 1'b1;
                            trim      <= 4'd0;
                            cal_up    <= !pulse_down;
                            cal_dn    <= pulse_down;
                            remaining <= (remaining > fine_step) ? remaining - fine_step : '0;
                        end else begin
                            trim         <= best_trim;
                            state        <= ACQUIRE_CHECK;
                            window_start <= 1'b1;
                        end

                    // Check that the Nth edge will land within 0.1 of a ring period
                    ACQUIRE_CHECK:
                        if (window_done) begin
                            if (long_distance <= 10'(ENTRY_COUNTS)) begin
                                state         <= ALIGN;
                                align_request <= 1'b1;
                                inject        <= 1'b1;
                            end else if (!retried) begin
                                retried    <= 1'b1;
                                fine       <= 1'b0;
                                remaining  <= 18'(long_distance) * 18'(16 * preset_weight);
                                pulse_down <= long_error > 0;
                                state      <= ACQUIRE;
                            end else begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end
                        end

                    // Detector on one period after injection
                    ALIGN: begin
                        compare <= 1'b1;
                        state   <= MDLL;
                    end

                    MDLL: ;

                    // Injection and the watchdog stay off until a restart
                    FAIL: begin
                        armed   <= 1'b0;
                        inject  <= 1'b0;
                        compare <= 1'b0;
                        pre     <= 1'b1;
                    end

                    default: state <= FAIL;
                endcase
            end

            // A written setting turns injection and the detector off on the edge that takes it
            if (setting_write) begin
                inject  <= 1'b0;
                compare <= 1'b0;
            end
        end

endmodule
