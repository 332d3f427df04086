// =============================================================================
// reset_test.sv  unknown outputs of clewlock_ctrl after reset
// =============================================================================

`timescale 1ps / 1ps

module reset_test;

    logic       ref_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n;
    logic       standby = 1'b0;
    logic       slip = 1'b1;
    logic       dn = 1'b0;
    logic       window_edge = 1'b0;
    logic       reg_we = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [3:0] band;
    logic [2:0] m_code;
    logic       run, v2i_en, hold, preset, pfd_clear, restart;
    logic [7:0] slice_en;
    logic       bias_en, locked, ref_lost, cal_fail;
    logic [7:0] reg_rdata;
    logic [32:0] outputs;
    int          unknowns = 0;
    int          checks = 0;

    clewlock_ctrl dut (.*);

    assign outputs = {reg_rdata, cal_fail, ref_lost, locked, v2i_en, bias_en, slice_en,
                      restart, pfd_clear, preset, hold, run, m_code, band};

    // Clocks
    // The divided clock is unrelated to the reference, as at power-up.
    always #2000 ref_clk = ~ref_clk;
    always #1370 div_clk = ~div_clk;

    task automatic check(input string when);
        int bits = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                bits++;
        if (bits != 0)
            $display("unknown outputs %s: %b", when, outputs);
        unknowns += bits;
        checks++;
    endtask

    // Sequence
    // Reset is asserted before any clock edge, so nothing but the reset can
    // make the outputs known.
    initial begin
        rst_n = 1'b0;
        #1;
        check("in reset before any clock edge");
        #20000;
        check("in reset");
        rst_n = 1'b1;
        repeat (200) begin
            @(posedge ref_clk);
            #500;
            check("after reset");
        end
        // Reset again from a running state
        rst_n = 1'b0;
        #1;
        check("at a second reset");
        #10000;
        rst_n = 1'b1;
        repeat (50) begin
            @(negedge ref_clk);
            check("after the second reset");
        end
        $display("checks = %0d", checks);
        $display("logic.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
