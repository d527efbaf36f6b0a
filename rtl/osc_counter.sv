`timescale 1ns/1ps

module osc_counter #(
    parameter int SETTLE = 4,
    parameter int WINDOW = 16
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        osc_clk,
    input  logic        start,
    output logic [15:0] count,
    output logic        done
);

    localparam int TIMER_WIDTH = $clog2((SETTLE > WINDOW ? SETTLE : WINDOW) + 1);
    localparam int DRAIN_LIMIT = 64;

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        DRAINING,
        FINISHED
    } state_t;

    // reset, asynchronous assertion and synchronised release
    logic [1:0] reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign ref_rst_n = reset_sync[1];

    // ref_clk domain
    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [6:0]             drain_cycles;
    logic [1:0]             quiet_cycles;
    logic                   window;
    logic                   clear;
    logic [1:0]             echo_sync;
    logic [15:0]            osc_count;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            drain_cycles <= '0;
            quiet_cycles <= '0;
            window       <= 1'b0;
            clear        <= 1'b1;
            count        <= '0;
            done         <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= SETTLING;
                        timer <= TIMER_WIDTH'(SETTLE - 1);
                        clear <= 1'b1;
                    end
                end

                SETTLING: begin
                    if (timer == 0) begin
                        state  <= COUNTING;
                        timer  <= TIMER_WIDTH'(WINDOW - 1);
                        window <= 1'b1;
                        clear  <= 1'b0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                COUNTING: begin
                    if (timer == 0) begin
                        state        <= DRAINING;
                        window       <= 1'b0;
                        drain_cycles <= '0;
                        quiet_cycles <= '0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // The count is read once the flag seen by the osc_clk domain
                // has come back low and stayed low for two more cycles. A
                // clock that stops inside the window leaves the echo high, so
                // the wait is bounded. A stopped counter holds its value, so
                // the late read is still safe.
                DRAINING: begin
                    drain_cycles <= drain_cycles + 1'b1;
                    if (echo_sync[1]) begin
                        quiet_cycles <= '0;
                    end else begin
                        quiet_cycles <= quiet_cycles + 1'b1;
                    end

                    if ((!echo_sync[1] && quiet_cycles == 2'd2) || drain_cycles == DRAIN_LIMIT - 1) begin
                        state <= FINISHED;
                        count <= osc_count;
                        done  <= 1'b1;
                    end
                end

                // start is a level: dropping it after done rearms the counter
                FINISHED: begin
                    if (!start) begin
                        state <= IDLE;
                        done  <= 1'b0;
                    end
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

    // window flag into the osc_clk domain, cleared with the counter
    logic [1:0] window_sync;

    always_ff @(posedge osc_clk or posedge clear) begin
        if (clear) begin
            window_sync <= 2'b00;
        end else begin
            window_sync <= {window_sync[0], window};
        end
    end

    // The asynchronous clear releases while the synchronised flag is still
    // low, and a disabled counter only reloads its own value, so a release
    // close to an osc_clk edge cannot corrupt it.
    always_ff @(posedge osc_clk or posedge clear) begin
        if (clear) begin
            osc_count <= '0;
        end else if (window_sync[1] && osc_count != 16'hffff) begin
            osc_count <= osc_count + 1'b1;
        end
    end

    // flag echo back into the ref_clk domain
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            echo_sync <= 2'b00;
        end else begin
            echo_sync <= {echo_sync[0], window_sync[1]};
        end
    end

endmodule
