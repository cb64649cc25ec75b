`timescale 1ns / 1ps

// Reset test of pll_ctrl in Icarus: every input at a defined level, both clocks running, rst_n asserted and
// then released; each sample prints every output bit for each register address.
module logic_reset;

    logic       clk_ctl = 1'b0;
    logic       cnt_clk = 1'b0;
    logic       vc_hi = 1'b0;
    logic       vc_lo = 1'b1;
    logic       rst_n = 1'b1;
    logic       cfg_we = 1'b0;
    logic [1:0] cfg_addr = 2'd0;
    logic [7:0] cfg_wdata = 8'h5a;

    logic [4:0] band;
    logic [6:0] seg;
    logic       fallback;
    logic       slew;
    logic       startup;
    logic [3:0] icp;
    logic       preset;
    logic       pfd_en;
    logic       restart;
    logic       lock;
    logic       out_of_range;
    logic       cal_fail;
    logic [7:0] cfg_rdata;

    pll_ctrl dut (.*);

    // clk_ctl at 93.75 MHz, cnt_clk a little slower and out of phase
    always #5.333 clk_ctl = !clk_ctl;
    initial #2.1 forever #5.9 cnt_clk = !cnt_clk;

    task automatic sample(input string label);
        for (int address = 0; address < 4; address++) begin
            cfg_addr = 2'(address);
            #1;
            $display("reset_sample %s %0d %b", label, address,
                     {band, seg, fallback, slew, startup, icp, preset, pfd_en, restart, lock, out_of_range, cal_fail,
                      cfg_rdata});
        end
    endtask

    initial begin
        #50 rst_n = 1'b0;
        #200 sample("held");
        rst_n = 1'b1;
        #200 sample("released");
        $finish;
    end

endmodule
