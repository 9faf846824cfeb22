// Reset test of the controller: outputs with any x or z bit from reset to well after its release
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int RESET_CYCLES = 10;
    localparam int CYCLES_AFTER = 1200;
    localparam int OUTPUTS = 12;

    logic ref_clk;
    logic rst_n;
    logic fb_clk;
    logic wide;
    logic [3:0] bus_addr;
    logic [7:0] bus_wdata;
    logic bus_we;
    logic [7:0] bus_rdata;
    logic bias_en, vco_en, cp_en, pre, fast, div_hold, locked, cal_fail;
    logic [3:0] band, icp;
    logic [1:0] msel;

    logic [OUTPUTS-1:0] unknown;
    int samples;

    controller dut (.*);

    // reference at 250 MHz, divider output a little slower
    initial ref_clk = 1'b0;
    always #2 ref_clk = ~ref_clk;

    initial fb_clk = 1'b0;
    always #2.1 fb_clk = ~fb_clk;

    // the lock window toggles now and then
    initial wide = 1'b0;
    always #37 wide = ~wide;

    task automatic sample_outputs();
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(bus_rdata), $isunknown(bias_en), $isunknown(vco_en), $isunknown(cp_en),
               $isunknown(pre), $isunknown(fast), $isunknown(div_hold), $isunknown(band), $isunknown(icp),
               $isunknown(msel), $isunknown(locked), $isunknown(cal_fail)};
        unknown = unknown | now;
        samples++;
    endtask

    // Each output is sampled at every falling edge, from the first cycle of reset on, with
    // the read address stepping through every register.
    initial begin
        unknown = '0;
        samples = 0;
        rst_n = 1'b0;
        bus_addr = 4'd0;
        bus_wdata = 8'd0;
        bus_we = 1'b0;

        repeat (RESET_CYCLES) begin
            @(negedge ref_clk);
            sample_outputs();
            bus_addr = bus_addr + 4'd1;
        end

        rst_n = 1'b1;
        repeat (CYCLES_AFTER) begin
            @(negedge ref_clk);
            sample_outputs();
            bus_addr = bus_addr + 4'd1;
        end

        if (unknown[11]) $display("unknown: bus_rdata");
        if (unknown[10]) $display("unknown: bias_en");
        if (unknown[9]) $display("unknown: vco_en");
        if (unknown[8]) $display("unknown: cp_en");
        if (unknown[7]) $display("unknown: pre");
        if (unknown[6]) $display("unknown: fast");
        if (unknown[5]) $display("unknown: div_hold");
        if (unknown[4]) $display("unknown: band");
        if (unknown[3]) $display("unknown: icp");
        if (unknown[2]) $display("unknown: msel");
        if (unknown[1]) $display("unknown: locked");
        if (unknown[0]) $display("unknown: cal_fail");
        $display("samples: %0d of %0d outputs", samples, OUTPUTS);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
