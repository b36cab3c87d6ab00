`timescale 1ps / 1ps

// top level for d_cosim
// d_cosim advances Icarus in whole time units, 1 s without a timescale, so in a nanosecond run the
// logic never sees its clock. One vector each way fixes the order of the bits on the d_cosim
// instance, for Icarus and Verilator alike.
module babrix_amo_cosim (
    input  logic [7:0] inputs,
    output logic [1:0] selects
);

    logic       clk, rst_n, amo_en, level_a, level_b;
    logic [2:0] delay;
    logic       sel_a, sel_b;

    assign {clk, rst_n, amo_en, level_a, level_b, delay} = inputs;
    assign selects = {sel_a, sel_b};

    babrix_amo amo (
        .clk     (clk),
        .rst_n   (rst_n),
        .amo_en  (amo_en),
        .level_a (level_a),
        .level_b (level_b),
        .delay   (delay),
        .sel_a   (sel_a),
        .sel_b   (sel_b)
    );

endmodule
