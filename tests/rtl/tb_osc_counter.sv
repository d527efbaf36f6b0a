`timescale 1ns/1ps

module tb_osc_counter;

    localparam int SETTLE = 4;
    localparam int WINDOW = 16;
    localparam int LONG_WINDOW = 1000;
    localparam realtime REF_PERIOD = 100.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        osc_clk = 1'b0;
    logic        start = 1'b0;
    logic [15:0] count;
    logic        done;
    logic [15:0] long_count;
    logic        long_done;

    realtime osc_half = 12.5;
    logic    osc_run = 1'b0;

    int passed = 0;
    int failed = 0;

    osc_counter #(
        .SETTLE(SETTLE),
        .WINDOW(WINDOW)
    ) dut (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .osc_clk(osc_clk),
        .start  (start),
        .count  (count),
        .done   (done)
    );

    // long window for the saturation check
    osc_counter #(
        .SETTLE(SETTLE),
        .WINDOW(LONG_WINDOW)
    ) dut_long (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .osc_clk(osc_clk),
        .start  (start),
        .count  (long_count),
        .done   (long_done)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // osc_clk with an offset against ref_clk, stopped by osc_run
    initial begin
        #3.7;
        forever begin
            if (osc_run) begin
                #(osc_half) osc_clk = ~osc_clk;
            end else begin
                osc_clk = 1'b0;
                @(posedge osc_run);
            end
        end
    end

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s (count %0d, done %b)", name, count, done);
        end
    endtask

    task automatic do_reset();
        start = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #7 rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
    endtask

    task automatic set_osc(input real mhz);
        if (mhz > 0.0) begin
            osc_half = 500.0 / mhz;
            osc_run = 1'b1;
        end else begin
            osc_run = 1'b0;
        end
    endtask

    // start one window and wait for done, with a bounded wait
    task automatic measure(output bit finished);
        int cycles;
        @(negedge ref_clk);
        start = 1'b1;
        cycles = 0;
        while (!done && cycles < SETTLE + WINDOW + 100) begin
            @(posedge ref_clk);
            cycles++;
        end
        #1;
        finished = done;
    endtask

    // $isunknown gave wrong results in conditions under Icarus, so the
    // reduction XOR is used instead.
    function automatic bit has_unknown(input logic [33:0] value);
        return (^value) === 1'bx;
    endfunction

    // no output may be X while out of reset
    int unknown_samples = 0;

    always @(negedge ref_clk) begin
        if (rst_n && dut.ref_rst_n && has_unknown({count, done, long_count, long_done})) begin
            unknown_samples++;
        end
    end

    initial begin
        bit finished;
        logic [15:0] held;

        // reset with osc_clk stopped, outputs known
        set_osc(0.0);
        repeat (2) @(posedge ref_clk);
        #13 rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        #1;
        check(!has_unknown({count, done, long_count, long_done}), "outputs known after reset");
        check(count == 0 && done == 0, "outputs cleared after reset");

        // no start, no window
        set_osc(40.0);
        repeat (SETTLE + WINDOW + 10) @(posedge ref_clk);
        #1;
        check(done == 0 && count == 0, "idle without start");

        // 40 MHz against 10 MHz over 16 cycles
        measure(finished);
        check(finished, "done after a 40 MHz window");
        check(count >= 63 && count <= 65, "40 MHz reads 64 +/- 1");
        $display("count at 40 MHz = %0d", count);
        held = count;
        repeat (20) @(posedge ref_clk);
        #1;
        check(done == 1 && count == held, "count and done held");

        // dead oscillator after a non-zero window, stopped before the reset
        // so that only the asynchronous clear can empty the counter
        set_osc(0.0);
        repeat (3) @(posedge ref_clk);
        do_reset();
        measure(finished);
        check(finished, "done with osc_clk stopped");
        check(count == 0, "stopped osc_clk reads 0, not the last count");

        // band edges, 150 MHz and 650 MHz after the divide by 4
        do_reset();
        set_osc(37.5);
        measure(finished);
        check(finished && count >= 59 && count <= 61, "37.5 MHz reads 60 +/- 1");
        $display("count at 37.5 MHz = %0d", count);

        do_reset();
        set_osc(162.5);
        measure(finished);
        check(finished && count >= 259 && count <= 261, "162.5 MHz reads 260 +/- 1");
        $display("count at 162.5 MHz = %0d", count);

        // osc_clk stopping inside the window must not hang the read
        do_reset();
        set_osc(40.0);
        fork
            measure(finished);
            begin
                repeat (SETTLE + WINDOW / 2) @(posedge ref_clk);
                set_osc(0.0);
            end
        join
        check(finished && count > 0 && count < 64, "osc_clk stopping in the window");

        // rearmed by start falling and rising, without a reset
        do_reset();
        set_osc(40.0);
        measure(finished);
        check(finished && count >= 63 && count <= 65, "first run reads 64 +/- 1");
        @(negedge ref_clk);
        start = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1;
        check(done == 0, "done falls with start");
        set_osc(37.5);
        measure(finished);
        check(finished && count >= 59 && count <= 61, "rearmed run reads 60 +/- 1");

        // a rearmed run with osc_clk stopped reads 0, not the last count
        @(negedge ref_clk);
        start = 1'b0;
        set_osc(0.0);
        repeat (2) @(posedge ref_clk);
        measure(finished);
        check(finished && count == 0, "rearmed run with osc_clk stopped reads 0");

        // saturation, 1 GHz over 1000 cycles is 100000 edges
        do_reset();
        set_osc(1000.0);
        @(negedge ref_clk);
        start = 1'b1;
        wait (long_done === 1'b1);
        #1;
        check(long_count == 16'hffff, "count saturates at 65535");
        set_osc(0.0);

        check(unknown_samples == 0, "no X on any output out of reset");

        if (failed != 0) begin
            $fatal(1, "osc_counter checks failed");
        end
        $finish;
    end

    final begin
        $display("%0d passed, %0d failed", passed, failed);
    end

endmodule
