// level selects of the supply switching mode, one clock domain at the baseband's sample clock
module babrix_amo (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       amo_en,
    input  logic       level_a,
    input  logic       level_b,
    input  logic [2:0] delay,
    output logic       sel_a,
    output logic       sel_b
);

    // reset synchroniser: asserted at once, released on the second clock edge
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    logic rst_local_n;
    assign rst_local_n = rst_sync[1];

    // pipe[0] holds the sampled levels, pipe[k] the levels k clocks older
    logic [7:0] pipe_a, pipe_b;
    logic       enable;
    always_ff @(posedge clk or negedge rst_local_n)
        if (!rst_local_n) begin
            pipe_a <= '0;
            pipe_b <= '0;
            enable <= 1'b0;
        end else begin
            pipe_a <= {pipe_a[6:0], level_a};
            pipe_b <= {pipe_b[6:0], level_b};
            enable <= amo_en;
        end

    // selects straight from flip-flops, the high rail while disabled
    always_ff @(posedge clk or negedge rst_local_n)
        if (!rst_local_n) begin
            sel_a <= 1'b0;
            sel_b <= 1'b0;
        end else begin
            sel_a <= enable & pipe_a[delay];
            sel_b <= enable & pipe_b[delay];
        end

endmodule
