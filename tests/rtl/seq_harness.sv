`timescale 1ns/1ps

// The parameters reach only the d_cosim wrapper (WRAPPED set). Otherwise
// beatank_seq runs with its own defaults, which are read back at time zero,
// so the cases follow a change of default.
module seq_harness #(
    parameter bit WRAPPED          = 1'b0,
    parameter int STARTUP          = 128,
    parameter int SETTLE           = 32,
    parameter int WINDOW           = 1024,
    parameter int COUNT_MIN_ANY    = 3840,
    parameter int COUNT_TOP_MIN    = 13220,
    parameter int COUNT_BOTTOM_MAX = 5118
) (
    input logic ref_clk
);

    localparam int FRAME_BITS = 25;
    localparam realtime REF_PERIOD = 100.0;

    // stimulus
    logic       test     = 1'b0;
    logic       en       = 1'b0;
    logic       bias_ok  = 1'b0;
    logic [7:0] code_pin = 8'd0;
    logic [7:0] stuck_high = 8'h00;
    logic [7:0] stuck_low  = 8'h00;

    logic       osc_clk;
    logic [7:0] code;
    logic       pass;
    logic       sdo;
    logic       first_valid;
    logic [15:0] first_count;
    logic [7:0] model_code;
    logic       osc_on;
    logic       window_open;

    assign osc_on     = test & ~en & bias_ok;
    assign model_code = (code | stuck_high) & ~stuck_low;

    beatank_osc_model osc (
        .code   (model_code),
        .osc_on (osc_on),
        .osc_clk(osc_clk)
    );

    // parameters as the sequencer sees them
    int startup;
    int settle;
    int window;
    int count_min_any;
    int count_top_min;
    int count_bottom_max;
    bit parameters_known = 1'b0;

    if (WRAPPED) begin : dut
        logic [26:0] dout;

        selftest_seq #(
            .STARTUP         (STARTUP),
            .SETTLE          (SETTLE),
            .WINDOW          (WINDOW),
            .COUNT_MIN_ANY   (COUNT_MIN_ANY),
            .COUNT_TOP_MIN   (COUNT_TOP_MIN),
            .COUNT_BOTTOM_MAX(COUNT_BOTTOM_MAX)
        ) wrapper (
            .din ({ref_clk, test, en, bias_ok, osc_clk, code_pin}),
            .dout(dout)
        );

        assign {pass, sdo, code, first_valid, first_count} = dout;
        assign window_open = wrapper.seq.counter.window;

        initial begin
            startup          = wrapper.seq.STARTUP;
            settle           = wrapper.seq.SETTLE;
            window           = wrapper.seq.WINDOW;
            count_min_any    = wrapper.seq.COUNT_MIN_ANY;
            count_top_min    = wrapper.seq.COUNT_TOP_MIN;
            count_bottom_max = wrapper.seq.COUNT_BOTTOM_MAX;
            parameters_known = 1'b1;
        end
    end else begin : dut
        beatank_seq seq (
            .ref_clk (ref_clk),
            .test    (test),
            .en      (en),
            .bias_ok (bias_ok),
            .code_pin(code_pin),
            .osc_clk (osc_clk),
            .code    (code),
            .pass    (pass),
            .sdo     (sdo)
        );

        assign first_valid = 1'b0;
        assign first_count = '0;
        assign window_open = seq.counter.window;

        initial begin
            startup          = seq.STARTUP;
            settle           = seq.SETTLE;
            window           = seq.WINDOW;
            count_min_any    = seq.COUNT_MIN_ANY;
            count_top_min    = seq.COUNT_TOP_MIN;
            count_bottom_max = seq.COUNT_BOTTOM_MAX;
            parameters_known = 1'b1;
        end
    end

    function automatic int last_slot();
        return settle > FRAME_BITS ? settle : FRAME_BITS;
    endfunction

    function automatic realtime window_ns();
        return window * REF_PERIOD;
    endfunction

    // results
    string case_name = "";
    int    failures  = 0;
    int    misses    = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: %s", case_name, what);
    endtask

    task automatic known_miss(input string what);
        misses++;
        $display("MISS %s: %s", case_name, what);
    endtask

    // frame decoder, sampling sdo between rising edges
    longint cycle = 0;
    int     frame_total = 0;
    int     frame_code[256];
    int     frame_count[256];
    longint frame_start[256];
    int     bit_index = -1;
    logic [FRAME_BITS-1:0] shift;
    longint start_cycle;

    // monitors
    int     unknown_samples = 0;
    int     reset_violations = 0;
    int     extra_frames = 0;
    longint pass_cycle = -1;
    logic   reset_request;

    assign reset_request = test & ~en & bias_ok;

    always @(negedge ref_clk) begin
        cycle++;

        if (!reset_request) begin
            bit_index = -1;
        end else if (bit_index < 0) begin
            if (sdo === 1'b1) begin
                shift       = '0;
                shift[0]    = 1'b1;
                bit_index   = 1;
                start_cycle = cycle;
            end
        end else begin
            shift     = {shift[FRAME_BITS-2:0], sdo};
            bit_index = bit_index + 1;
            if (bit_index == FRAME_BITS) begin
                if (frame_total < 256) begin
                    frame_code[frame_total]  = shift[23:16];
                    frame_count[frame_total] = shift[15:0];
                    frame_start[frame_total] = start_cycle;
                    frame_total++;
                end else begin
                    extra_frames++;
                end
                bit_index = -1;
            end
        end

        if ((^{code, pass, sdo}) === 1'bx) begin
            unknown_samples++;
        end
        if (!reset_request && (sdo !== 1'b0 || pass !== 1'b0 || code !== code_pin)) begin
            reset_violations++;
        end
        if (pass === 1'b1 && pass_cycle < 0) begin
            pass_cycle = cycle;
        end
    end

    task automatic clear_records();
        frame_total      = 0;
        extra_frames     = 0;
        unknown_samples  = 0;
        reset_violations = 0;
        pass_cycle       = -1;
    endtask

    // case set-up: a powered part held in reset by TEST low, no faults
    task automatic begin_case(input string name);
        wait (parameters_known);
        case_name  = name;
        stuck_high = 8'h00;
        stuck_low  = 8'h00;
        osc.clear_faults();
        @(negedge ref_clk);
        test    = 1'b0;
        en      = 1'b0;
        bias_ok = 1'b1;
        repeat (4) @(negedge ref_clk);
        clear_records();
    endtask

    function automatic int tuned_code(input int sent_code);
        return (sent_code | stuck_high) & ~stuck_low;
    endfunction

    // scale the tuning law so that a code counts exactly this much
    task automatic pin_count(input int tuning_code, input int count);
        osc.scale = 1.0;
        osc.scale = count / osc.window_count(tuning_code, window_ns());
        osc.forced_mhz[tuning_code] = osc.mhz_for_count(count, window_ns());
    endtask

    task automatic force_count(input int tuning_code, input real count);
        osc.forced_mhz[tuning_code] = osc.mhz_for_count(count, window_ns());
    endtask

    function automatic int law_count(input int tuning_code);
        return $rtoi(osc.window_count(tuning_code, window_ns()) + 0.5);
    endfunction

    // A window counts floor(x) + 1 edges of a code whose true count is x
    // when the first osc_clk edge comes within frac(x) of a period after the
    // window opens, and floor(x) edges otherwise.
    task automatic phase_window(input int sent_code, input real fraction);
        do begin
            @(posedge window_open);
        end while (code != sent_code);
        osc.realign(fraction * osc.period());
    endtask

    function automatic bit whole(input real value);
        real distance;
        distance = value - $rtoi(value + 0.5);
        return distance < 1.0e-6 && distance > -1.0e-6;
    endfunction

    task automatic start_sweep(input int start_code);
        code_pin = 8'(start_code);
        @(negedge ref_clk);
        test = 1'b1;
    endtask

    task automatic wait_sweep(input int start_code);
        longint limit;
        longint waited;
        limit = (256 - start_code) * (settle + window + 64) + startup + last_slot() + 200
              + $rtoi(osc.start_delay / REF_PERIOD);
        waited = 0;
        while (frame_total < 256 - start_code && waited < limit) begin
            @(negedge ref_clk);
            waited++;
        end
        if (frame_total < 256 - start_code) begin
            fail($sformatf("sweep stopped after %0d of %0d frames", frame_total, 256 - start_code));
        end
        repeat (last_slot() + 2 * FRAME_BITS) @(negedge ref_clk);
    endtask

    // every frame against the code sent and the model's count
    task automatic check_frames(input int start_code);
        real expected;
        int  tuning_code;
        bit  exact;
        int  failures_before;
        int  i;
        failures_before = failures;
        for (i = 0; i < frame_total && failures - failures_before < 8; i++) begin
            tuning_code = tuned_code(start_code + i);
            expected = osc.window_count(tuning_code, window_ns());
            exact = tuning_code >= osc.dead_from || (osc.forced_mhz[tuning_code] > 0.0 && whole(expected));
            if (frame_code[i] != start_code + i) begin
                fail($sformatf("frame %0d carries code %0d, expected %0d", i, frame_code[i], start_code + i));
            end else if (exact && frame_count[i] != $rtoi(expected + 0.5)) begin
                fail($sformatf("code %0d counted %0d, expected exactly %0d",
                               frame_code[i], frame_count[i], $rtoi(expected + 0.5)));
            end else if (!exact && (frame_count[i] < expected - 1.0 || frame_count[i] > expected + 1.0)) begin
                fail($sformatf("code %0d counted %0d, expected %.2f +/- 1",
                               frame_code[i], frame_count[i], expected));
            end
        end
        if (i < frame_total) begin
            fail($sformatf("%0d frames left unchecked after 8 mismatches", frame_total - i));
        end
        if (extra_frames != 0) begin
            fail($sformatf("%0d frames after the sweep, sdo not idle", extra_frames));
        end
    endtask

    task automatic check_monitors();
        if (unknown_samples != 0) begin
            fail($sformatf("outputs unknown in %0d cycles", unknown_samples));
        end
        if (reset_violations != 0) begin
            fail($sformatf("%0d cycles in reset with sdo or pass high, or code not code_pin", reset_violations));
        end
    endtask

    // PASS must rise exactly one last slot after the last frame starts
    task automatic check_pass(input bit expected);
        if (pass !== expected) begin
            fail($sformatf("pass is %b, expected %b", pass, expected));
        end else if (expected && frame_total > 0
                     && pass_cycle - frame_start[frame_total - 1] != last_slot()) begin
            fail($sformatf("pass rose %0d cycles after the last frame began, expected %0d",
                           pass_cycle - frame_start[frame_total - 1], last_slot()));
        end
        if (!expected && pass_cycle >= 0) begin
            fail("pass rose at some point");
        end
    endtask

    task automatic check_first_count();
        if (!WRAPPED) begin
            return;
        end
        if (first_valid !== 1'b1) begin
            fail("first_valid low after the sweep");
        end else if (frame_total > 0 && first_count !== 16'(frame_count[0])) begin
            fail($sformatf("first_count holds %0d, the first frame %0d", first_count, frame_count[0]));
        end
    endtask

    // a whole sweep from a start code; pass_judged clear leaves PASS unjudged
    task automatic sweep(input int start_code, input bit pass_judged, input bit pass_expected);
        if (WRAPPED && first_valid !== 1'b0) begin
            fail("first_valid high in reset");
        end
        start_sweep(start_code);
        wait_sweep(start_code);
        check_frames(start_code);
        check_monitors();
        check_first_count();
        if (pass_judged) begin
            check_pass(pass_expected);
        end
    endtask

endmodule
