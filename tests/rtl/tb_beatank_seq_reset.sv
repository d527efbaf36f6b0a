`timescale 1ns/1ps

module tb_beatank_seq_reset;

    logic       ref_clk  = 1'b0;
    logic       test     = 1'b1;
    logic       en       = 1'b0;
    logic       bias_ok  = 1'b0;
    logic [7:0] code_pin = 8'd0;
    logic       osc_idle = 1'b0;
    logic       osc_running = 1'b0;

    logic [7:0] code_idle;
    logic [7:0] code_running;
    logic       pass_idle;
    logic       pass_running;
    logic       sdo_idle;
    logic       sdo_running;

    always #50 ref_clk = ~ref_clk;

    // 150 MHz after the prescaler, the lowest count the sequencer accepts
    always #3.333 osc_running = ~osc_running;

    beatank_seq idle (
        .ref_clk (ref_clk),
        .test    (test),
        .en      (en),
        .bias_ok (bias_ok),
        .code_pin(code_pin),
        .osc_clk (osc_idle),
        .code    (code_idle),
        .pass    (pass_idle),
        .sdo     (sdo_idle)
    );

    beatank_seq running (
        .ref_clk (ref_clk),
        .test    (test),
        .en      (en),
        .bias_ok (bias_ok),
        .code_pin(code_pin),
        .osc_clk (osc_running),
        .code    (code_running),
        .pass    (pass_running),
        .sdo     (sdo_running)
    );

    function automatic int unknown_bits(input logic [9:0] outputs);
        int total = 0;
        for (int i = 0; i < 10; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                total++;
            end
        end
        return total;
    endfunction

    function automatic int sample();
        return unknown_bits({code_idle, pass_idle, sdo_idle})
             + unknown_bits({code_running, pass_running, sdo_running});
    endfunction

    int unknowns = 0;
    int in_reset;
    int released;

    initial begin
        // held by bias_ok from time zero, TEST already high
        #2000;
        in_reset = sample();

        #3000;
        bias_ok = 1'b1;

        // past the release and into the start-up wait
        repeat (20) @(posedge ref_clk);
        #1;
        released = sample();

        unknowns = in_reset + released;
        if (in_reset != 0) begin
            $display("%0d output bits unknown with bias_ok low", in_reset);
        end
        if (released != 0) begin
            $display("%0d output bits unknown after the release", released);
        end
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
