// Logic testbench top

module tb_top;

    // Driven from the model, once a reference period
    logic       ref_on = 1'b1;
    logic       ref_stuck = 1'b0;
    logic [5:0] observed = '0;
    logic [9:0] count = '0;
    logic [3:0] div_edges = '0;
    logic [55:0] div_rises = '0;
    logic [55:0] div_falls = '0;
    logic       rst_n = 1'b1;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;

    logic tick = 1'b0;
    logic sample = 1'b0;
    logic ref_clk = 1'b0;
    logic div = 1'b0;

    logic [7:0] reg_rdata;
    logic [5:0] band;
    logic [3:0] trim;
    logic [1:0] nsel;
    logic       inj_en, align, pfd_en, cal_up, cal_dn, cnt_en, pre, bias_en, cnt_rst_n, lock, cal_fail;
    logic [30:0] controls;

    mdll_logic dut (
        .ref_clk(ref_clk), .div(div), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .near(observed[0]), .far(observed[1]), .count(count), .vlow(observed[2]), .vhigh(observed[3]),
        .reg_rdata(reg_rdata), .band(band), .trim(trim), .nsel(nsel), .inj_en(inj_en), .align(align),
        .pfd_en(pfd_en), .cal_up(cal_up), .cal_dn(cal_dn), .cnt_en(cnt_en), .pre(pre), .bias_en(bias_en),
        .cnt_rst_n(cnt_rst_n), .lock(lock), .cal_fail(cal_fail)
    );

    // Reference slots of 4 ns; a lost reference holds its level
    always #2000 tick = !tick;
    always @(posedge tick) ref_clk = ref_on ? 1'b1 : ref_stuck;
    always @(negedge tick) ref_clk = ref_on ? 1'b0 : ref_stuck;

    // Sample the outputs 3 ns into each slot, after the falling edge has raised align
    always @(posedge tick) begin
        #3000 sample = 1'b1;
        #500 sample = 0;
    end

    // Pack the outputs into one read
    assign controls = {cal_fail, lock, bias_en, pre, cnt_rst_n, cnt_en, cal_dn, cal_up, pfd_en, align, inj_en, nsel,
                       trim, band, reg_rdata};

    // Replay each slot's div edges in the next slot, timed from 500 ps before its reference edge
    always @(negedge sample)
        for (int i = 0; i < 4; i++)
            if (div_edges > i) begin
                div <= #(div_rises[14 * i +: 14]) 1'b1;
                div <= #(div_falls[14 * i +: 14]) 1'b0;
            end

endmodule
