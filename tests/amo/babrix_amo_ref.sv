// cycle model of babrix_amo, written from its description rather than from its registers
module babrix_amo_ref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       amo_en,
    input  logic       level_a,
    input  logic       level_b,
    input  logic [2:0] delay,
    output logic       sel_a,
    output logic       sel_b
);

    // edges spent by the reset synchroniser after release
    localparam int SYNC_EDGES = 2;

    // {amo_en, level_b, level_a} as taken at each sampling edge, the first at index 0
    logic [2:0] taken [$];
    int         edges;

    // inputs of sampling edge number n (from 1); none before the first edge counts as 0
    function automatic logic [2:0] inputs_at(int n);
        return (n >= 1 && n <= taken.size()) ? taken[n - 1] : 3'b000;
    endfunction

    always @(posedge clk or negedge rst_n) begin : cycle
        int         sample;
        logic [2:0] current;
        logic [2:0] aligned;

        if (!rst_n) begin
            edges = 0;
            taken.delete();
            sel_a <= 1'b0;
            sel_b <= 1'b0;
        end else begin
            edges = edges + 1;
            sample = edges - SYNC_EDGES;
            if (sample >= 1) begin
                // enable taken one edge back, levels a further delay edges back
                current = inputs_at(sample - 1);
                aligned = inputs_at(sample - 1 - int'(delay));
                sel_a <= current[2] & aligned[0];
                sel_b <= current[2] & aligned[1];
                taken.push_back({amo_en, level_b, level_a});
            end
        end
    end

endmodule
