`timescale 1ns/1ps

// d_cosim view of osc_counter, one vector each way
//   din[3] ref_clk, din[2] rst_n, din[1] osc_clk, din[0] start
//   dout[16] done, dout[15:0] count
module selftest_counter #(
    parameter int SETTLE = 4,
    parameter int WINDOW = 16
) (
    input  logic [3:0]  din,
    output logic [16:0] dout
);

    logic [15:0] count;
    logic        done;

    osc_counter #(
        .SETTLE(SETTLE),
        .WINDOW(WINDOW)
    ) counter (
        .ref_clk(din[3]),
        .rst_n  (din[2]),
        .osc_clk(din[1]),
        .start  (din[0]),
        .count  (count),
        .done   (done)
    );

    assign dout = {done, count};

endmodule
