`timescale 1ns/1ps

module beatank_seq #(
    parameter int STARTUP          = 128,
    parameter int SETTLE           = 32,
    // the least code step is about 6 counts, 2 of which the count error can take
    parameter int WINDOW           = 1024,
    // 150 MHz, then 512 and 200 MHz moved inward by the test-mode offset and
    // the count error
    parameter int COUNT_MIN_ANY    = 3840,
    parameter int COUNT_TOP_MIN    = 13220,
    parameter int COUNT_BOTTOM_MAX = 5118
) (
    input  logic       ref_clk,
    input  logic       test,
    input  logic       en,
    input  logic       bias_ok,
    input  logic [7:0] code_pin,
    input  logic       osc_clk,
    output logic [7:0] code,
    output logic       pass,
    output logic       sdo
);

    localparam int FRAME_BITS = 25;
    localparam int STEP_MIN   = 2;
    localparam int LAST_SLOT  = SETTLE > FRAME_BITS ? SETTLE : FRAME_BITS;
    localparam int TIMER_MAX  = STARTUP > LAST_SLOT ? STARTUP : LAST_SLOT;
    localparam int TIMER_WIDTH = $clog2(TIMER_MAX + 1);

    // elaboration checks
    if (SETTLE + WINDOW < FRAME_BITS) begin : frame_fits
        $error("SETTLE + WINDOW is shorter than the 25-bit readback frame");
    end

    if (STARTUP < 1 || SETTLE < 1 || WINDOW < 1) begin : timers_positive
        $error("STARTUP, SETTLE and WINDOW must be at least 1");
    end

    if (COUNT_MIN_ANY > 65535 || COUNT_TOP_MIN > 65535 || COUNT_BOTTOM_MAX > 65535) begin : limits_fit
        $error("count limits must fit the 16-bit count");
    end

    // reset, asynchronous assertion and synchronised release
    logic       reset_request_n;
    logic [1:0] reset_sync;
    logic       rst_n;

    assign reset_request_n = bias_ok & test & ~en;

    always_ff @(posedge ref_clk or negedge reset_request_n) begin
        if (!reset_request_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign rst_n = reset_sync[1];

    // The flag sets on the first osc_clk edge and holds, instead of toggling
    // on every edge, because a toggle whose period divides the ref_clk period
    // would be sampled at the same level every cycle and never be seen.
    logic       osc_started;
    logic [1:0] started_sync;

    always_ff @(posedge osc_clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_started <= 1'b0;
        end else begin
            osc_started <= 1'b1;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            started_sync <= 2'b00;
        end else begin
            started_sync <= {started_sync[0], osc_started};
        end
    end

    // window counter, one run per code
    logic        measure;
    logic [15:0] count;
    logic        count_done;

    osc_counter #(
        .SETTLE(SETTLE),
        .WINDOW(WINDOW)
    ) counter (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .osc_clk(osc_clk),
        .start  (measure),
        .count  (count),
        .done   (count_done)
    );

    // checks on the count just read
    logic [7:0]  code_sweep;
    logic        first;
    logic [15:0] previous_count;
    logic        count_low;
    logic        step_short;
    logic        top_low;
    logic        bottom_high;
    logic        count_bad;

    always_comb begin
        count_low   = count < 16'(COUNT_MIN_ANY);
        step_short  = !first && ({1'b0, count} + 17'(STEP_MIN) > {1'b0, previous_count});
        top_low     = code_sweep == 8'd0 && count < 16'(COUNT_TOP_MIN);
        bottom_high = code_sweep == 8'd255 && count > 16'(COUNT_BOTTOM_MAX);
        count_bad   = count_low || step_short || top_low || bottom_high;
    end

    // sequencer
    typedef enum logic [2:0] {
        LOAD,
        STARTING,
        MEASURING,
        REARMING,
        LAST_FRAME,
        FINISHED
    } state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   code_owned;
    logic                   failed;
    logic [FRAME_BITS-1:0]  frame;
    logic                   count_read;

    assign count_read = state == MEASURING && count_done;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= LOAD;
            timer          <= '0;
            code_sweep     <= '0;
            code_owned     <= 1'b0;
            measure        <= 1'b0;
            first          <= 1'b1;
            previous_count <= '0;
            failed         <= 1'b0;
            frame          <= '0;
            pass           <= 1'b0;
        end else begin
            frame <= {frame[FRAME_BITS-2:0], 1'b0};

            case (state)
                LOAD: begin
                    code_sweep <= code_pin;
                    code_owned <= 1'b1;
                    timer      <= TIMER_WIDTH'(STARTUP - 1);
                    state      <= STARTING;
                end

                STARTING: begin
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else if (started_sync[1]) begin
                        measure <= 1'b1;
                        state   <= MEASURING;
                    end
                end

                MEASURING: begin
                    if (count_read) begin
                        measure        <= 1'b0;
                        first          <= 1'b0;
                        previous_count <= count;
                        frame          <= {1'b1, code_sweep, count};
                        if (count_bad) begin
                            failed <= 1'b1;
                        end

                        if (code_sweep == 8'd255) begin
                            timer <= TIMER_WIDTH'(LAST_SLOT - 1);
                            state <= LAST_FRAME;
                        end else begin
                            code_sweep <= code_sweep + 1'b1;
                            state      <= REARMING;
                        end
                    end
                end

                REARMING: begin
                    if (!count_done) begin
                        measure <= 1'b1;
                        state   <= MEASURING;
                    end
                end

                LAST_FRAME: begin
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        pass  <= !failed;
                        state <= FINISHED;
                    end
                end

                FINISHED: begin
                end

                default: begin
                    state <= LOAD;
                end
            endcase
        end
    end

    // code pins pass straight through until the sweep owns the code
    assign code = code_owned ? code_sweep : code_pin;
    assign sdo  = frame[FRAME_BITS-1];

endmodule
