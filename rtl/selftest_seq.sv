`timescale 1ns/1ps

// d_cosim view of beatank_seq, one vector each way
//   din  = {ref_clk, test, en, bias_ok, osc_clk, code_pin[7:0]}
//   dout = {pass, sdo, code[7:0], first_valid, first_count[15:0]}
module selftest_seq #(
    parameter int STARTUP          = 128,
    parameter int SETTLE           = 32,
    parameter int WINDOW           = 1024,
    parameter int COUNT_MIN_ANY    = 3840,
    parameter int COUNT_TOP_MIN    = 13220,
    parameter int COUNT_BOTTOM_MAX = 5118
) (
    input  logic [12:0] din,
    output logic [26:0] dout
);

    logic        ref_clk;
    logic [7:0]  code;
    logic        pass;
    logic        sdo;
    logic        first_valid;
    logic [15:0] first_count;

    assign ref_clk = din[12];

    beatank_seq #(
        .STARTUP         (STARTUP),
        .SETTLE          (SETTLE),
        .WINDOW          (WINDOW),
        .COUNT_MIN_ANY   (COUNT_MIN_ANY),
        .COUNT_TOP_MIN   (COUNT_TOP_MIN),
        .COUNT_BOTTOM_MAX(COUNT_BOTTOM_MAX)
    ) seq (
        .ref_clk (ref_clk),
        .test    (din[11]),
        .en      (din[10]),
        .bias_ok (din[9]),
        .osc_clk (din[8]),
        .code_pin(din[7:0]),
        .code    (code),
        .pass    (pass),
        .sdo     (sdo)
    );

    // first count of the sweep, held for the transistor bench
    always_ff @(posedge ref_clk or negedge seq.rst_n) begin
        if (!seq.rst_n) begin
            first_valid <= 1'b0;
            first_count <= '0;
        end else if (seq.count_read && seq.first) begin
            first_valid <= 1'b1;
            first_count <= seq.count;
        end
    end

    assign dout = {pass, sdo, code, first_valid, first_count};

endmodule
