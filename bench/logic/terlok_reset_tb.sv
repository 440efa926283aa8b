// ============================================================================
// terlok_reset_tb.sv   controller outputs after reset, for Icarus
// ============================================================================
// Every register starts unknown, as Icarus leaves it. Each output is
// reported in reset and after the release, reg_rdata at every address.

`timescale 1ps / 1ps

module terlok_reset_tb;

    logic        clk_ref     = 1'b0;
    logic        div_clk     = 1'b0;
    logic        lock_window = 1'b0;
    logic        rst_n;
    logic [3:0]  reg_addr    = 4'h0;
    logic [15:0] reg_wdata   = 16'h0000;
    logic        reg_we      = 1'b0;
    logic [15:0] reg_rdata;
    logic [3:0]  band;
    logic [2:0]  nsel;
    logic        hold;
    logic        loop_en;
    logic        bias_en;
    logic        div_rst;
    logic        lock;
    logic        lol;
    logic        cal_done;
    logic        cal_fail;

    terlok_ctrl dut (
        .clk_ref, .rst_n, .div_clk, .lock_window,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .nsel, .hold, .loop_en, .bias_en, .div_rst,
        .lock, .lol, .cal_done, .cal_fail
    );

    // REF at 250 MHz, DIV a little off it, LKW toggling
    always #2000 clk_ref = !clk_ref;
    always #1950 div_clk = !div_clk;
    always #2950 lock_window = !lock_window;

    task automatic report(input string phase);
        logic rdata_unknown;
        rdata_unknown = 1'b0;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            if ($isunknown(reg_rdata))
                rdata_unknown = 1'b1;
        end
        reg_addr = 4'h0;
        $display("output reg_rdata %0s %0s", phase, rdata_unknown ? "unknown" : "known");
        $display("output band %0s %0s",     phase, $isunknown(band)     ? "unknown" : "known");
        $display("output nsel %0s %0s",     phase, $isunknown(nsel)     ? "unknown" : "known");
        $display("output hold %0s %0s",     phase, $isunknown(hold)     ? "unknown" : "known");
        $display("output loop_en %0s %0s",  phase, $isunknown(loop_en)  ? "unknown" : "known");
        $display("output bias_en %0s %0s",  phase, $isunknown(bias_en)  ? "unknown" : "known");
        $display("output div_rst %0s %0s",  phase, $isunknown(div_rst)  ? "unknown" : "known");
        $display("output lock %0s %0s",     phase, $isunknown(lock)     ? "unknown" : "known");
        $display("output lol %0s %0s",      phase, $isunknown(lol)      ? "unknown" : "known");
        $display("output cal_done %0s %0s", phase, $isunknown(cal_done) ? "unknown" : "known");
        $display("output cal_fail %0s %0s", phase, $isunknown(cal_fail) ? "unknown" : "known");
    endtask

    initial begin
        rst_n = 1'bx;
        #1000;
        rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        #500;
        report("reset");

        rst_n = 1'b1;
        repeat (6) @(posedge clk_ref);
        #500;
        report("released");

        $display("reset_end");
        $finish;
    end

endmodule
