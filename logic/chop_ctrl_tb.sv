// chop_ctrl self-checking bench

`timescale 1ns / 1ps

module chop_ctrl_tb;

    logic clk = 1'b0;
    logic chop = 1'b0;
    logic rst_n;
    logic ph;

    integer seed = 1;
    integer failures = 0;
    integer checks = 0;
    integer toggles = 0;
    integer pulses = 0;
    integer stops = 0;

    chop_ctrl dut (.clk(clk), .chop(chop), .rst_n(rst_n), .ph(ph));

    // Model ph as the parity of the run of rising edges at which chop, seen
    // two rising edges earlier, was high; the run restarts at every low.
    logic seen_last = 1'b0;
    logic seen_before = 1'b0;
    integer run = 0;
    logic model_ph;

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            seen_last = 1'b0;
            seen_before = 1'b0;
            run = 0;
        end else begin
            run = seen_before ? run + 1 : 0;
            seen_before = seen_last;
            seen_last = chop;
        end
    end

    assign model_ph = run % 2 == 1;

    // Count and report a mismatch
    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 25)
            $display("chop_ctrl_tb: FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic check(input string where);
        checks = checks + 1;
        if (ph !== model_ph)
            fail($sformatf("%s: ph %b, model %b", where, ph, model_ph));
    endtask

    // Check 1 ns after every input edge, and every 100 ns between them; the
    // stimulus keeps its edges 2 ns or more apart and on whole nanoseconds.
    always @(clk or chop or rst_n) begin
        #1 check("after an input edge");
    end

    initial begin
        #10.5;
        forever #100 check("between edges");
    end

    function automatic integer pick(input integer low, input integer high);
        pick = low + {$random(seed)} % (high - low + 1);
    endfunction

    // Measure each high and low time of ph while the duty window is open
    logic duty_window = 1'b0;
    realtime last_edge = 0;
    realtime duty_period = 0;
    integer duty_halves = 0;

    always @(ph) begin
        if (duty_window) begin
            if (last_edge > 0) begin
                duty_halves = duty_halves + 1;
                if ($realtime - last_edge != duty_period)
                    fail($sformatf("ph %s for %0.3f ns, clk period %0.3f ns",
                                   ph ? "low" : "high", $realtime - last_edge, duty_period));
            end
            last_edge = $realtime;
        end
    end

    // Wait one span, with a reset pulse and a chop toggle inside it when asked
    task automatic span(input integer length, input bit toggle, input bit pulse);
        integer start;
        start = $time;
        if (pulse) begin
            #(pick(2, length / 3 - 2));
            rst_n = 1'b0;
            #(pick(2, length / 3 - 2));
            rst_n = 1'b1;
            pulses = pulses + 1;
        end
        if (toggle) begin
            #(pick(2, length / 3 - 2));
            chop = !chop;
            toggles = toggles + 1;
        end
        #(start + length - $time);
    endtask

    // one clk period, rising edge first
    task automatic period(input integer high, input integer low,
                          input integer toggle_permille, input integer pulse_permille);
        clk = 1'b1;
        span(high, pick(0, 999) < toggle_permille, pick(0, 999) < pulse_permille);
        clk = 1'b0;
        span(low, pick(0, 999) < toggle_permille, pick(0, 999) < pulse_permille);
    endtask

    task automatic steady(input integer count, input integer high, input integer low);
        repeat (count) period(high, low, 0, 0);
    endtask

    // Stop clk at its present level, toggle chop meanwhile, and expect ph to hold
    task automatic stop_clock(input integer length, input integer count);
        logic held;
        held = ph;
        stops = stops + 1;
        repeat (count) begin
            #(length / (count + 1));
            chop = !chop;
        end
        #(length / (count + 1));
        if (ph !== held)
            fail($sformatf("ph moved from %b to %b with clk stopped at %b", held, ph, clk));
    endtask

    // Set chop in a low clk phase, then give the rising edges that follow
    task automatic set_chop(input logic level, input integer low);
        integer at;
        at = pick(2, low - 2);
        #at;
        chop = level;
        #(low - at);
    endtask

    // Raise chop and expect the first toggle at the third rising clk edge
    task automatic start_chopping(input integer high, input integer low);
        integer edge_count;
        set_chop(1'b1, low);
        for (edge_count = 1; edge_count <= 4; edge_count = edge_count + 1) begin
            clk = 1'b1;
            #1;
            if (ph !== (edge_count == 3))
                fail($sformatf("ph %b at rising edge %0d after chop rose", ph, edge_count));
            #(high - 1);
            clk = 1'b0;
            #low;
        end
    endtask

    // Drop chop and expect ph back at 0 exactly at the third rising clk edge
    task automatic stop_chopping(input integer high, input integer low);
        integer edge_count;
        logic previous;
        set_chop(1'b0, low);
        for (edge_count = 1; edge_count <= 6; edge_count = edge_count + 1) begin
            previous = ph;
            clk = 1'b1;
            #1;
            if (edge_count < 3 && ph !== !previous)
                fail($sformatf("ph %b at rising edge %0d after chop fell, %b before", ph, edge_count, previous));
            if (edge_count >= 3 && ph !== 1'b0)
                fail($sformatf("ph %b at rising edge %0d after chop fell", ph, edge_count));
            #(high - 1);
            clk = 1'b0;
            #low;
        end
    endtask

    integer i;
    integer high;
    integer low;

    initial begin
        $display("chop_ctrl_tb: reset, then directed mode changes");
        #2;
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        #500;

        // Raise and drop chop with runs of both parities
        for (i = 0; i < 24; i = i + 1) begin
            high = pick(100, 2000);
            low = pick(100, 2000);
            steady(1, high, low);
            start_chopping(high, low);
            steady(pick(0, 9), high, low);
            stop_chopping(high, low);
        end

        $display("chop_ctrl_tb: duty cycle at 400 kHz with a 28 %% clk");
        chop = 1'b1;
        steady(4, 700, 1800);
        duty_period = 2500;
        duty_window = 1'b1;
        steady(40, 700, 1800);
        duty_window = 1'b0;
        if (duty_halves < 36)
            fail($sformatf("only %0d ph half periods in the duty window", duty_halves));

        $display("chop_ctrl_tb: clk stopped high and low, chopping and not");
        for (i = 0; i < 8; i = i + 1) begin
            chop = i % 2;
            steady(pick(3, 6), 1250, 1250);
            clk = 1'b1;
            #600;
            stop_clock(pick(20000, 60000), pick(0, 3));
            clk = 1'b0;
            #600;
            stop_clock(pick(20000, 60000), pick(0, 3));
        end

        $display("chop_ctrl_tb: random chop, clk and resets");
        for (i = 0; i < 3000; i = i + 1) begin
            period(pick(100, 3000), pick(100, 3000), 150, 10);
            if (pick(0, 99) == 0)
                stop_clock(pick(5000, 30000), pick(0, 2));
        end

        $display("chop_ctrl_tb: %0d chop toggles, %0d reset pulses, %0d clk stops so far",
                 toggles, pulses, stops);

        $display("chop_ctrl_tb: reset held over running clk edges");
        chop = 1'b1;
        steady(5, 1250, 1250);
        #300;
        rst_n = 1'b0;
        steady(6, 1250, 1250);
        #300;
        rst_n = 1'b1;
        #300;
        steady(10, 1250, 1250);

        #10;
        $display("chop_ctrl_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
