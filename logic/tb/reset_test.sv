// Reset test

`timescale 1ps / 1ps

module reset_test;

    logic       ref_clk = 1'b0;
    logic       div = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] reg_addr = 4'h4;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic       near = 1'b0;
    logic       far = 1'b0;
    logic [9:0] count = 10'd0;
    logic       vlow = 1'b0;
    logic       vhigh = 1'b0;

    logic [7:0] reg_rdata;
    logic [5:0] band;
    logic [3:0] trim;
    logic [1:0] nsel;
    logic       inj_en, align, pfd_en, cal_up, cal_dn, cnt_en, pre, bias_en, cnt_rst_n, lock, cal_fail;

    mdll_logic dut (.*);

    // Reference at 250 MHz, div a little slower
    always #2000 ref_clk = !ref_clk;
    always #2100 div = !div;

    logic [38:0] outputs;
    logic [38:0] ever_unknown = '0;
    assign outputs = {reg_rdata, band, trim, nsel, inj_en, align, pfd_en, cal_up, cal_dn, cnt_en, pre, bias_en,
                      cnt_rst_n, lock, cal_fail};

    // Record every output bit that is X or Z
    task automatic check(input string moment);
        logic [38:0] unknown;
        for (int i = 0; i < 39; i++)
            unknown[i] = (outputs[i] === 1'bx) || (outputs[i] === 1'bz);
        if (unknown != '0)
            $display("reset_test: unknown outputs %b %s", unknown, moment);
        ever_unknown |= unknown;
    endtask

    int unknown_outputs;
    int reset_state_errors = 0;

    initial begin
        // Assert reset before the first clock edge
        #500 rst_n = 1'b0;
        #10 check("at reset assertion");

        // Hold reset for 8 reference periods
        repeat (8) begin
            @(posedge ref_clk) #100 check("in reset");
        end
        if (inj_en !== 1'b0 || pfd_en !== 1'b0 || cal_up !== 1'b0 || cal_dn !== 1'b0 || pre !== 1'b1
            || band !== 6'd32 || trim !== 4'd3 || nsel !== 2'd2) begin
            $display("reset_test: reset state wrong (inj_en %b pfd_en %b cal_up %b cal_dn %b pre %b band %0d trim %0d nsel %0d)",
                     inj_en, pfd_en, cal_up, cal_dn, pre, band, trim, nsel);
            reset_state_errors++;
        end

        // The watchdog must be disarmed and quiet, and no restart pending
        if (dut.armed !== 1'b0 || dut.lost !== 1'b0 || dut.restart !== 1'b0 || cnt_en !== 1'b0) begin
            $display("reset_test: watchdog or restart wrong in reset (armed %b lost %b restart %b cnt_en %b)",
                     dut.armed, dut.lost, dut.restart, cnt_en);
            reset_state_errors++;
        end
        $display("reset_test: reset held for 8 periods");

        // Release and run 200 periods
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (200) begin
            @(posedge ref_clk) #100 check("after release");
        end
        $display("reset_test: 200 periods after release checked");

        unknown_outputs = $countones(ever_unknown);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_state_errors = %0d", reset_state_errors);
        $finish;
    end

endmodule
