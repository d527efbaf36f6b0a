`timescale 1ns/1fs

module beatank_osc_model (
    input  logic [7:0] code,
    input  logic       osc_on,
    output logic       osc_clk
);

    // tuning law, 1/sqrt of a capacitance linear in code
    real top_mhz    = 570.0;
    real bottom_mhz = 183.0;
    real scale      = 1.0;

    // faults and overrides, set by the testbench
    realtime start_delay = 0.0;
    int      dead_from   = 256;
    real     forced_mhz[256];

    function automatic real law_mhz(input int tuning_code);
        real ratio_squared;
        ratio_squared = (top_mhz / bottom_mhz) ** 2;
        return scale * top_mhz / $sqrt(1.0 + (ratio_squared - 1.0) * tuning_code / 255.0);
    endfunction

    function automatic real tank_mhz(input int tuning_code);
        if (tuning_code >= dead_from) begin
            return 0.0;
        end
        if (forced_mhz[tuning_code] > 0.0) begin
            return forced_mhz[tuning_code];
        end
        return law_mhz(tuning_code);
    endfunction

    // osc_clk edges counted over a window of the given length
    function automatic real window_count(input int tuning_code, input realtime window_ns);
        return tank_mhz(tuning_code) / 4.0 * window_ns * 1.0e-3;
    endfunction

    // tank frequency that gives exactly this count over the window
    function automatic real mhz_for_count(input real count, input realtime window_ns);
        return 4.0 * count / (window_ns * 1.0e-3);
    endfunction

    task automatic clear_faults();
        scale       = 1.0;
        start_delay = 0.0;
        dead_from   = 256;
        for (int c = 0; c < 256; c++) begin
            forced_mhz[c] = 0.0;
        end
    endtask

    initial begin
        clear_faults();
    end

    // osc_clk at a quarter of the tank frequency. Femtosecond steps keep the
    // rounding of each half period far below one count over a window.
    logic    started = 1'b0;
    logic    running = 1'b0;
    realtime half    = 10.0;
    real     frequency;

    initial begin
        forever begin
            @(posedge osc_on);
            #(start_delay);
            started = osc_on;
        end
    end

    always @(negedge osc_on) begin
        started = 1'b0;
    end

    always @(code or osc_on or started) begin
        frequency = tank_mhz(code);
        running   = osc_on === 1'b1 && started && frequency > 0.0;
        half      = running ? 2000.0 / frequency : 10.0;
    end

    // A realignment drops osc_clk at once and gives the next rising edge
    // exactly the delay asked for, so a testbench can set the phase of a
    // window against osc_clk.
    bit      realign_pending = 1'b0;
    realtime realign_delay;

    initial begin
        osc_clk = 1'b0;
        forever begin : edge_step
            if (realign_pending) begin
                realign_pending = 1'b0;
                osc_clk = 1'b0;
                #(realign_delay) osc_clk = running;
            end else begin
                #(half) osc_clk = running & ~osc_clk;
            end
            if (!running) begin
                @(posedge running);
            end
        end
    end

    task automatic realign(input realtime delay);
        realign_delay   = delay;
        realign_pending = 1'b1;
        disable edge_step;
    endtask

    function automatic realtime period();
        return 2.0 * half;
    endfunction

endmodule
