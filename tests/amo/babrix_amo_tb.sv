`timescale 1ns / 10ps

module babrix_amo_tb;

    localparam real PERIOD_NS = 25.0;
    localparam int  SEGMENT_CYCLES = 300;
    localparam int  TOGGLE_ODDS = 16;
    localparam int  RESET_ODDS = 100;
    localparam int  REPORTED = 20;

    // every input but rst_n is driven from time 0
    logic       clk = 1'b0;
    logic       rst_n;
    logic       amo_en = 1'b0;
    logic       level_a = 1'b0;
    logic       level_b = 1'b0;
    logic [2:0] delay = 3'd0;
    logic       sel_a, sel_b;
    logic       expected_a, expected_b;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int seed = 1;

    babrix_amo dut (
        .clk, .rst_n, .amo_en, .level_a, .level_b, .delay, .sel_a, .sel_b
    );

    babrix_amo_ref model (
        .clk, .rst_n, .amo_en, .level_a, .level_b, .delay, .sel_a(expected_a), .sel_b(expected_b)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic check();
        checks++;
        unknown_outputs += $isunknown(sel_a) + $isunknown(sel_b);
        if (sel_a !== expected_a || sel_b !== expected_b) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %0.1f ns: delay %0d, amo_en %b, rst_n %b, sel_a expected %b got %b, sel_b expected %b got %b",
                         $realtime, delay, amo_en, rst_n, expected_a, sel_a, expected_b, sel_b);
        end
    endtask

    task automatic drive();
        level_a = draw(2);
        level_b = draw(2);
        if (draw(TOGGLE_ODDS) == 0)
            amo_en = !amo_en;
    endtask

    // resets move at whole tenths of a ns after a falling edge and stay 0.5 ns clear of both edges,
    // so that no check and no sampling edge coincides with them
    function automatic realtime before_rise();
        return (5 + draw(116)) / 10.0;
    endfunction

    function automatic realtime after_rise();
        return (131 + draw(115)) / 10.0;
    endfunction

    function automatic realtime between_edges();
        return draw(2) ? before_rise() : after_rise();
    endfunction

    // called at a falling edge, returns before the next one
    task automatic pulse_reset();
        int      held = draw(4);
        realtime assert_at = held ? between_edges() : before_rise();
        realtime release_at = held ? between_edges() : after_rise();

        #(assert_at) rst_n = 1'b0;
        #0.1 check();

        if (held == 0) begin
            #(release_at - assert_at - 0.1) rst_n = 1'b1;
        end else begin
            repeat (held) begin
                @(negedge clk);
                check();
                drive();
            end
            #(release_at) rst_n = 1'b1;
        end
    endtask

    task automatic run(int cycles);
        repeat (cycles) begin
            @(negedge clk);
            check();
            drive();
            if (draw(RESET_ODDS) == 0)
                pulse_reset();
        end
    endtask

    initial begin
        // reset held from power-up, its first check before any clock edge
        rst_n = 1'b0;
        void'($value$plusargs("seed=%d", seed));
        #0.1 check();
        repeat (3) begin
            @(negedge clk);
            check();
            drive();
        end
        #(between_edges()) rst_n = 1'b1;

        // every delay in turn, each from a reset
        for (int setting = 0; setting < 8; setting++) begin
            @(negedge clk);
            check();
            delay = setting;
            drive();
            pulse_reset();
            run(SEGMENT_CYCLES);
        end

        // delay changed without a reset
        for (int segment = 0; segment < 8; segment++) begin
            @(negedge clk);
            check();
            delay = draw(8);
            drive();
            run(SEGMENT_CYCLES);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
