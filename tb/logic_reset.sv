// REDMUL control logic reset test

`timescale 1ns / 1ps

module logic_reset;

    logic       ref_clk = 1'b0;
    logic       en;
    logic       cfg_we = 1'b0;
    logic [1:0] cfg_addr = 2'd3;
    logic [7:0] cfg_wdata = 8'd0;
    logic [7:0] cfg_rdata;
    logic       slow_q, lag_q, far_q, win;
    logic       lock, lol, cp_en;
    logic [1:0] preset, band;
    logic [2:0] nsel;
    logic [4:0] icp;

    redmul_ctrl dut (.*);

    always #10 ref_clk = ~ref_clk;

    // Every output bit, and the bits ever unknown
    wire  [23:0] outputs = {lock, lol, preset, cp_en, band, nsel, icp, cfg_rdata};
    logic [23:0] unknown = '0;
    logic        watching = 1'b0;
    int          samples = 0;

    always @(posedge ref_clk or negedge ref_clk) begin
        if (watching) begin
            samples++;
            for (int i = 0; i < 24; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        end
    end

    function automatic int count_unknown();
        int n = 0;
        for (int i = 0; i < 24; i++) n += unknown[i];
        return n;
    endfunction

    initial begin
        $display("logic_reset: powered up with en high, every flop unknown");
        en = 1'b1;
        {slow_q, lag_q, far_q, win} = 4'bxxxx;
        repeat (5) @(posedge ref_clk);

        // Reset with unknown flag inputs, then release with known ones
        $display("logic_reset: en low, flag inputs unknown");
        #3 en = 1'b0;
        #1 watching = 1'b1;
        repeat (4) @(posedge ref_clk);
        {slow_q, lag_q, far_q, win} = 4'b0000;
        #3 en = 1'b1;
        $display("logic_reset: en high, through BIAS and calibration");
        repeat (1200) begin
            @(posedge ref_clk);
            #2 win = ~win;
        end

        // Reset again while running
        $display("logic_reset: en low while running");
        #3 en = 1'b0;
        repeat (3) @(posedge ref_clk);
        $display("logic_reset: %0d samples", samples);
        $display("unknown_outputs = %0d", count_unknown());
        $display("logic_reset done samples=%0d", samples);
        $finish;
    end

endmodule
