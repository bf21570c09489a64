// Trim search bench: one search against a sampler with a step in its ones at a chosen code
//
// Plusargs: threshold (codes below it give all ones), tie (ones of 64 at the threshold code).
// Prints each code the search puts on the trim, then the result, its pass and rail flags.

`timescale 1ns / 1ps

module trim_search_tb;
    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              start = 1'b0;
    logic [6:0]        ones;
    logic signed [5:0] code;
    logic              done;
    logic              passed;
    logic              at_rail;
    logic signed [5:0] shown;
    int                threshold = 0;
    int                tie = 0;

    trim_search search (
        .clk(clk), .rst_n(rst_n), .start(start), .cancel(1'b0), .ones(ones), .samples(7'd64),
        .step_words(8'd2), .latency(4'd1), .code(code), .done(done), .passed(passed), .at_rail(at_rail)
    );

    always #5 clk = ~clk;

    // the sampler: every decision a one below the threshold code, none above
    always_comb begin
        if (int'(code) < threshold)
            ones = 7'd64;
        else if (int'(code) == threshold)
            ones = 7'(tie);
        else
            ones = 7'd0;
    end

    initial begin
        void'($value$plusargs("threshold=%d", threshold));
        void'($value$plusargs("tie=%d", tie));
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        shown = code;
        $display("code %0d", code);
        for (int cycle = 0; cycle < 2000 && !done; cycle++) begin
            @(posedge clk);
            #1;
            if (code != shown && !done) begin
                shown = code;
                $display("code %0d", code);
            end
        end
        if (!done)
            $fatal(1, "trim_search did not finish");
        $display("result %0d passed %0d at_rail %0d", code, passed, at_rail);
        $display("trim_search_tb done");
        $finish;
    end
endmodule
