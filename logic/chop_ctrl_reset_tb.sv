// chop_ctrl reset from an unknown state

`timescale 1ns / 1ps

module chop_ctrl_reset_tb;

    logic clk = 1'bx;
    logic chop = 1'bx;
    logic rst_n = 1'bx;
    logic ph;

    integer unknowns = 0;
    integer checks = 0;

    chop_ctrl dut (.clk(clk), .chop(chop), .rst_n(rst_n), .ph(ph));

    task automatic check(input string when);
        checks = checks + 1;
        if (ph !== 1'b0 && ph !== 1'b1) begin
            unknowns = unknowns + 1;
            $display("chop_ctrl_reset_tb: ph %b %s", ph, when);
        end
    endtask

    // Toggle clk through unknown levels with chop unknown
    task automatic unknown_clock(input integer count);
        repeat (count) begin
            clk = 1'b1;
            #400;
            clk = 1'bx;
            #400;
            clk = 1'b0;
            chop = 1'bx;
            #400;
        end
    endtask

    task automatic rising_edges(input integer count, input string when);
        integer i;
        for (i = 1; i <= count; i = i + 1) begin
            clk = 1'b1;
            #5;
            check($sformatf("5 ns after rising edge %0d %s", i, when));
            #1245;
            clk = 1'b0;
            #1250;
        end
    endtask

    // Reset, release with chop at the given level, and check each edge after
    task automatic reset_and_run(input logic level, input string when);
        rst_n = 1'b0;
        #10;
        check($sformatf("10 ns into the reset %s", when));
        clk = 1'b0;
        #500;
        check($sformatf("with clk low in the reset %s", when));
        rising_edges(3, $sformatf("in the reset %s", when));
        chop = level;
        #600;
        rst_n = 1'b1;
        #600;
        check($sformatf("after the release %s", when));
        rising_edges(8, $sformatf("after the release %s", when));
    endtask

    initial begin
        $display("chop_ctrl_reset_tb: inputs unknown");
        #1000;
        unknown_clock(4);

        $display("chop_ctrl_reset_tb: reset with clk and chop unknown, chop then low");
        reset_and_run(1'b0, "with chop low");

        $display("chop_ctrl_reset_tb: inputs unknown again");
        rst_n = 1'bx;
        unknown_clock(4);

        $display("chop_ctrl_reset_tb: reset with clk stopped unknown, chop then high");
        clk = 1'bx;
        reset_and_run(1'b1, "with chop high");

        $display("chop_ctrl_reset_tb: reset with clk stopped high");
        clk = 1'b1;
        rst_n = 1'b0;
        #500;
        rst_n = 1'b1;
        #500;
        check("with clk stopped high after the release");
        clk = 1'b0;
        #1250;
        rising_edges(4, "after a release with clk high");

        $display("chop_ctrl_reset_tb: %0d checks", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
