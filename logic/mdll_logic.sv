// MDLL control logic

module mdll_logic (
    input  logic       ref_clk,
    input  logic       div,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       near,
    input  logic       far,
    input  logic [9:0] count,
    input  logic       vlow,
    input  logic       vhigh,
    output logic [7:0] reg_rdata,
    output logic [5:0] band,
    output logic [3:0] trim,
    output logic [1:0] nsel,
    output logic       inj_en,
    output logic       align,
    output logic       pfd_en,
    output logic       cal_up,
    output logic       cal_dn,
    output logic       cnt_en,
    output logic       pre,
    output logic       bias_en,
    output logic       cnt_rst_n,
    output logic       lock,
    output logic       cal_fail
);

    logic       reset_n;
    logic       restart_n;
    logic       div_n;
    logic       div_reset_n;
    logic       lost;
    logic       armed;
    logic [2:0] reference_edges;
    logic [2:0] reference_gray;
    logic       enable;
    logic       setting_write;
    logic [1:0] nsel_preset;
    logic [5:0] band_preset;
    logic [3:0] trim_preset;
    logic       near_sync;
    logic       far_sync;
    logic       vlow_sync;
    logic       vhigh_sync;
    logic       restart;
    logic       window_clear;
    logic       window_start;
    logic       window_long;
    logic       window_done;
    logic [9:0] window_value;
    logic       inject;
    logic       align_request;
    logic       align_fall;
    logic       compare;
    logic       pulse_up;
    logic       pulse_down;
    logic [3:0] state_code;
    logic [7:0] gain_change;

    // Resets, released on each clock
    assign div_n = !div;
    reset_sync reference_reset (.clock(ref_clk), .async_reset_n(rst_n), .reset_n(reset_n));
    reset_sync div_reset (.clock(div_n), .async_reset_n(rst_n), .reset_n(div_reset_n));

    // The watchdog clears the loop at once and releases it on the reference clock
    reset_sync restart_reset (.clock(ref_clk), .async_reset_n(rst_n && !lost), .reset_n(restart_n));

    // Count reference edges in Gray code, so a sample taken during a change is off by one edge at most
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            reference_edges <= '0;
            reference_gray  <= '0;
        end else begin
            reference_edges <= reference_edges + 3'd1;
            reference_gray  <= (reference_edges + 3'd1) ^ ((reference_edges + 3'd1) >> 1);
        end

    // Reference watchdog on the falling edge of div, half a reference period from the count's change while injecting
    watchdog reference_watchdog (
        .clock(div_n), .reset_n(div_reset_n), .armed(armed), .reference_gray(reference_gray), .lost(lost)
    );

    // Detector and monitor flags, synchronised before any decision
    synchronizer near_flops (.clock(ref_clk), .reset_n(reset_n), .d(near), .q(near_sync));
    synchronizer far_flops (.clock(ref_clk), .reset_n(reset_n), .d(far), .q(far_sync));
    synchronizer vlow_flops (.clock(ref_clk), .reset_n(reset_n), .d(vlow), .q(vlow_sync));
    synchronizer vhigh_flops (.clock(ref_clk), .reset_n(reset_n), .d(vhigh), .q(vhigh_sync));

    // Registers
    registers register_block (
        .clock(ref_clk), .reset_n(reset_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .status({1'b0, !restart_n, cal_fail, lock, state_code}), .band(band), .trim(trim),
        .gain_change(gain_change), .last_count(window_value), .reg_rdata(reg_rdata), .enable(enable),
        .nsel_preset(nsel_preset), .band_preset(band_preset), .trim_preset(trim_preset),
        .setting_write(setting_write)
    );

    // Sequencer and its count window, which the watchdog also clears
    count_window window (
        .clock(ref_clk), .reset_n(restart_n), .clear(window_clear), .start(window_start), .long_window(window_long),
        .count(count), .cnt_en(cnt_en), .cnt_rst_n(cnt_rst_n), .done(window_done), .value(window_value)
    );

    sequencer control (
        .clock(ref_clk), .reset_n(reset_n), .restart_n(restart_n), .enable(enable), .setting_write(setting_write),
        .nsel_preset(nsel_preset), .band_preset(band_preset), .trim_preset(trim_preset), .vlow(vlow_sync),
        .vhigh(vhigh_sync), .window_done(window_done), .window_value(window_value), .restart(restart),
        .window_clear(window_clear), .window_start(window_start), .window_long(window_long), .nsel(nsel),
        .band(band), .trim(trim), .armed(armed), .inject(inject), .align_request(align_request),
        .compare(compare), .cal_up(pulse_up), .cal_dn(pulse_down), .pre(pre), .bias_en(bias_en),
        .cal_fail(cal_fail), .state_code(state_code), .gain_change(gain_change)
    );

    // Align from the falling reference edge to the next rising one
    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n)
            align_fall <= 1'b0;
        else
            align_fall <= align_request;

    assign align = align_fall && align_request;

    // Injection, detector and forced pulses, cleared at once by the watchdog
    assign inj_en = inject && restart_n;
    assign pfd_en = compare && restart_n;
    assign cal_up = pulse_up && restart_n;
    assign cal_dn = pulse_down && restart_n;

    // Lock flag
    lock_detect lock_detector (
        .clock(ref_clk), .reset_n(restart_n), .enable(pfd_en), .clear(setting_write || restart), .near(near_sync),
        .far(far_sync), .lock(lock)
    );

endmodule
