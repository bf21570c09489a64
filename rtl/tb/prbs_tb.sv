// PRBS-7 checker bench

`timescale 1ns / 1ps

module prbs_tb;
    localparam int MAX_WORDS = 8192;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         active = 1'b1;
    logic         enable = 1'b0;
    logic         clear = 1'b0;
    logic [127:0] bits = '0;
    logic         lock;
    logic [15:0]  error_count;
    logic         clean_word;
    logic         error_word;

    logic [131:0] words [0:MAX_WORDS-1];
    int           word_count;
    string        vectors;

    prbs_checker checker_under_test (
        .clk        (clk),
        .rst_n      (rst_n),
        .active     (active),
        .enable     (enable),
        .clear      (clear),
        .bits       (bits),
        .lock       (lock),
        .error_count(error_count),
        .clean_word (clean_word),
        .error_word (error_word)
    );

    always #6.4 clk = ~clk;

    // Each vector holds a control digit (1 enable, 2 clear, 4 reset, 8 inactive) and one 128-bit word.
    initial begin
        if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("words=%d", word_count)) begin
            $display("prbs_tb needs +vectors=FILE and +words=N");
            $fatal(1);
        end
        $readmemh(vectors, words, 0, word_count - 1);
        $display("prbs_tb checking %0d words", word_count);
        @(negedge clk);
        rst_n = 1'b1;
        for (int index = 0; index < word_count; index++) begin
            rst_n  = !words[index][130];
            active = !words[index][131];
            enable = words[index][128];
            clear  = words[index][129];
            bits   = words[index][127:0];
            @(posedge clk);
            @(negedge clk);
            $display("word %0d lock %0d errors %0d clean %0d", index, lock, error_count, clean_word);
        end
        $display("prbs_tb done");
        $finish(0);
    end
endmodule
