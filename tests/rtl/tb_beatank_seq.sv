`timescale 1ns/1ps

module tb_beatank_seq;

    logic ref_clk = 1'b0;

    always #50 ref_clk = ~ref_clk;

    // production parameters, and the short ones of the transistor bench
    seq_harness #(
        .WRAPPED(1'b0)
    ) production (
        .ref_clk(ref_clk)
    );

    seq_harness #(
        .WRAPPED         (1'b1),
        .STARTUP         (4),
        .SETTLE          (9),
        .WINDOW          (16),
        .COUNT_MIN_ANY   (60),
        .COUNT_TOP_MIN   (207),
        .COUNT_BOTTOM_MAX(79)
    ) short_window (
        .ref_clk(ref_clk)
    );

    // mid-sweep exit from test mode, by TEST falling or EN rising
    task automatic leave_test_mode(input bit by_enable);
        int slot_cycles;
        production.start_sweep(240);
        wait (production.frame_total >= 3 && production.bit_index > 5);
        #3;
        if (by_enable) begin
            production.en = 1'b1;
        end else begin
            production.test = 1'b0;
        end
        #1;
        if (production.code !== production.code_pin || production.pass !== 1'b0 || production.sdo !== 1'b0) begin
            production.fail($sformatf("1 ns after the exit code is %0d (pin %0d), pass %b, sdo %b",
                                      production.code, production.code_pin, production.pass, production.sdo));
        end

        slot_cycles = production.settle + production.window;
        repeat (slot_cycles) @(negedge ref_clk);
        production.code_pin = 8'd17;
        #1;
        if (production.code !== 8'd17) begin
            production.fail($sformatf("code %0d does not follow code_pin at 17", production.code));
        end
        repeat (slot_cycles) @(negedge ref_clk);

        production.check_monitors();
        if (production.frame_total != 3) begin
            production.fail($sformatf("%0d frames decoded, expected 3 before the exit", production.frame_total));
        end
        production.check_pass(1'b0);
        production.en = 1'b0;
    endtask

    int  step_count;
    real least_step;
    real step_fraction;
    real upper_count;
    real lower_count;

    initial begin
        // power-up with TEST high and bias_ok low from time zero
        production.case_name = "power-up with TEST high";
        production.test      = 1'b1;
        production.code_pin  = 8'd250;
        #5000;
        production.check_monitors();
        production.bias_ok = 1'b1;
        production.wait_sweep(250);
        production.check_frames(250);
        production.check_monitors();
        production.check_pass(1'b1);

        // good parts
        production.begin_case("good part from code 0");
        production.sweep(0, 1'b1, 1'b1);

        production.begin_case("good part from code 128");
        production.sweep(128, 1'b1, 1'b1);

        production.begin_case("good part from code 255");
        production.sweep(255, 1'b1, 1'b1);

        production.begin_case("oscillator starting after STARTUP");
        production.osc.start_delay = (2 * production.startup + 100) * 100.0;
        production.sweep(0, 1'b1, 1'b1);

        // dead oscillator and stuck code bit
        production.begin_case("oscillator dead from code 252");
        production.osc.dead_from = 252;
        production.sweep(248, 1'b1, 1'b0);

        // only COUNT_MIN_ANY can see a dead last code
        production.begin_case("oscillator dead at code 255");
        production.osc.dead_from = 255;
        production.sweep(248, 1'b1, 1'b0);

        production.begin_case("code bit 0 stuck on");
        production.stuck_high = 8'h01;
        production.sweep(248, 1'b1, 1'b0);

        production.begin_case("code bit 0 stuck off");
        production.stuck_low = 8'h01;
        production.sweep(248, 1'b1, 1'b0);

        // smallest step, one count short of the limit and exactly at it
        production.begin_case("step of 1 count at code 252");
        step_count = production.law_count(251);
        production.force_count(251, step_count);
        production.force_count(252, step_count - 1);
        production.sweep(248, 1'b1, 1'b0);

        production.begin_case("step of 2 counts at code 252");
        step_count = production.law_count(251);
        production.force_count(251, step_count);
        production.force_count(252, step_count - 2);
        production.sweep(248, 1'b1, 1'b1);

        // The model's least step, 3.05 counts at WINDOW = 512 (ff_cold, code
        // 254 to 255), with the window phases that count code 254 low and
        // code 255 high, which reads the smallest fall.
        production.begin_case("least step with the worst window phase");
        least_step = 3.05 * production.window / 512.0;
        step_fraction = least_step - $floor(least_step);
        upper_count = $floor(production.osc.window_count(254, production.window_ns()))
                    + (1.0 + step_fraction) / 2.0;
        lower_count = upper_count - least_step;
        production.force_count(254, upper_count);
        production.force_count(255, lower_count);
        fork
            production.phase_window(254, 0.5 + (upper_count - $floor(upper_count)) / 2.0);
            production.phase_window(255, (lower_count - $floor(lower_count)) / 2.0);
        join_none
        production.sweep(248, 1'b1, 1'b1);
        disable fork;
        if (production.frame_count[6] != $floor(upper_count)
            || production.frame_count[7] != $floor(lower_count) + 1) begin
            production.fail($sformatf("codes 254 and 255 counted %0d and %0d, expected %0d and %0d",
                                      production.frame_count[6], production.frame_count[7],
                                      $rtoi($floor(upper_count)), $rtoi($floor(lower_count)) + 1));
        end

        // band edges, just outside and just inside
        production.begin_case("code 0 one count under COUNT_TOP_MIN");
        production.pin_count(0, production.count_top_min - 1);
        production.sweep(0, 1'b1, 1'b0);

        production.begin_case("code 0 at COUNT_TOP_MIN");
        production.pin_count(0, production.count_top_min);
        production.sweep(0, 1'b1, 1'b1);

        production.begin_case("code 255 one count over COUNT_BOTTOM_MAX");
        production.pin_count(255, production.count_bottom_max + 1);
        production.sweep(248, 1'b1, 1'b0);

        production.begin_case("code 255 at COUNT_BOTTOM_MAX");
        production.pin_count(255, production.count_bottom_max);
        production.sweep(248, 1'b1, 1'b1);

        // leaving test mode mid-sweep
        production.begin_case("TEST falling mid-sweep");
        leave_test_mode(1'b0);

        production.begin_case("EN rising mid-sweep");
        leave_test_mode(1'b1);

        // The 16-cycle window resolves less than the 2-count step near
        // code 255, so these sweeps judge the frames and the held first
        // count, and PASS only from code 255.
        short_window.begin_case("short window from code 0");
        short_window.sweep(0, 1'b0, 1'b0);

        short_window.begin_case("short window from code 128");
        short_window.sweep(128, 1'b0, 1'b0);

        short_window.begin_case("short window from code 255");
        short_window.sweep(255, 1'b1, 1'b1);

        $display("failures = %0d", production.failures + short_window.failures);
        $display("misses = %0d", production.misses + short_window.misses);
        $finish;
    end

    // the whole run is about 134 ms of simulated time
    initial begin
        #500ms;
        $display("error: the testbench did not reach its end");
        $fatal(1);
    end

endmodule
