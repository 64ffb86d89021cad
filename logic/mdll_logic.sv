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
    logic       div_reset_n;
    logic       lost;
    logic       reference_toggle;
    logic       enable;
    logic       setting_written;
    logic [5:0] band_preset;
    logic [3:0] trim_preset;
    logic       window_start;
    logic       window_long;
    logic       window_done;
    logic [9:0] window_value;
    logic       inject;
    logic       align_request;
    logic       align_fall;
    logic       compare;
    logic [3:0] state_code;
    logic [7:0] gain_change;

    // Resets, released on each clock
    reset_sync reference_reset (.clock(ref_clk), .async_reset_n(rst_n), .reset_n(reset_n));
    reset_sync div_reset (.clock(div), .async_reset_n(rst_n), .reset_n(div_reset_n));

    // The watchdog clears the loop at once and releases it on the reference clock
    reset_sync restart_reset (.clock(ref_clk), .async_reset_n(rst_n && !lost), .reset_n(restart_n));

    // Reference watchdog
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            reference_toggle <= 1'b0;
        else
            reference_toggle <= !reference_toggle;

    watchdog reference_watchdog (
        .div(div), .reset_n(div_reset_n), .armed(inj_en), .reference_toggle(reference_toggle), .lost(lost)
    );

    // Registers
    registers register_block (
        .clock(ref_clk), .reset_n(reset_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .status({1'b0, !restart_n, cal_fail, lock, state_code}), .band(band), .trim(trim),
        .gain_change(gain_change), .last_count(window_value), .reg_rdata(reg_rdata), .enable(enable), .nsel(nsel),
        .band_preset(band_preset), .trim_preset(trim_preset), .setting_written(setting_written)
    );

    // Sequencer and its count window
    count_window window (
        .clock(ref_clk), .reset_n(reset_n), .start(window_start), .long_window(window_long), .count(count),
        .cnt_en(cnt_en), .cnt_rst_n(cnt_rst_n), .done(window_done), .value(window_value)
    );

    sequencer control (
        .clock(ref_clk), .reset_n(reset_n), .restart_n(restart_n), .enable(enable),
        .setting_written(setting_written), .nsel(nsel), .band_preset(band_preset), .trim_preset(trim_preset),
        .vlow(vlow), .vhigh(vhigh), .window_done(window_done), .window_value(window_value),
        .window_start(window_start), .window_long(window_long), .band(band), .trim(trim), .inject(inject),
        .align_request(align_request), .compare(compare), .cal_up(cal_up), .cal_dn(cal_dn), .pre(pre),
        .bias_en(bias_en), .cal_fail(cal_fail), .state_code(state_code), .gain_change(gain_change)
    );

    // Align from the falling reference edge to the next rising one
    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n)
            align_fall <= 1'b0;
        else
            align_fall <= align_request;

    assign align = align_fall && align_request;

    // Injection and detector, cleared at once by the watchdog
    assign inj_en = inject && restart_n;
    assign pfd_en = compare && restart_n;

    // Lock flag
    lock_detect lock_detector (
        .clock(ref_clk), .reset_n(restart_n), .enable(pfd_en), .near(near), .far(far), .lock(lock)
    );

endmodule
