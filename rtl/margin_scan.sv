// Margin scan

module margin_scan (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              cancel,
    input  logic              phase,
    input  logic signed [8:0] low,
    input  logic signed [8:0] high,
    input  logic [7:0]        step,
    input  logic [15:0]       level_words,
    input  logic [3:0]        latency,
    input  logic              present,
    input  logic [7:0]        errors,
    input  logic [7:0]        current_bits,
    input  logic [5:0]        read_index,
    output logic              busy,
    output logic              scan_phase,
    output logic signed [8:0] level,
    output logic              done,
    output logic              aborted,
    output logic [6:0]        levels,
    output logic [15:0]       read_ones,
    output logic [15:0]       read_count
);
    logic [31:0]       results [0:63];
    logic [5:0]        entry;
    logic [3:0]        settle;
    logic [15:0]       words;
    logic [15:0]       ones;
    logic [15:0]       count;
    logic [2:0]        word_ones;
    logic [2:0]        word_count;
    logic [16:0]       ones_sum;
    logic [16:0]       count_sum;
    logic [15:0]       ones_next;
    logic [15:0]       count_next;
    logic signed [9:0] next_level;
    logic              last_word;

    // count the error ones among the bits decided 1
    always_comb begin
        word_ones  = '0;
        word_count = '0;
        for (int word = 0; word < 4; word++) begin
            if (scan_phase ? current_bits[2 * word + 1] : current_bits[2 * word]) begin
                word_count = word_count + 3'd1;
                if (scan_phase ? errors[2 * word + 1] : errors[2 * word])
                    word_ones = word_ones + 3'd1;
            end
        end
        if (!present) begin
            word_ones  = '0;
            word_count = '0;
        end
        ones_sum   = {1'b0, ones} + {14'd0, word_ones};
        count_sum  = {1'b0, count} + {14'd0, word_count};
        ones_next  = ones_sum[16] ? 16'hffff : ones_sum[15:0];
        count_next = count_sum[16] ? 16'hffff : count_sum[15:0];
        next_level = {level[8], level} + {2'b00, step};
    end

    assign last_word = words + 16'd1 >= level_words;

    // step the level, a settling wait and a count at each
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            scan_phase <= 1'b0;
            level      <= '0;
            done       <= 1'b0;
            aborted    <= 1'b0;
            levels     <= '0;
            entry      <= '0;
            settle     <= '0;
            words      <= '0;
            ones       <= '0;
            count      <= '0;
        end else if (start && !busy) begin
            busy       <= 1'b1;
            scan_phase <= phase;
            level      <= low;
            done       <= 1'b0;
            aborted    <= 1'b0;
            levels     <= '0;
            entry      <= '0;
            settle     <= '0;
            words      <= '0;
            ones       <= '0;
            count      <= '0;
        end else if (busy && cancel) begin
            busy    <= 1'b0;
            aborted <= 1'b1;
        end else if (busy) begin
            if (settle < latency) begin
                settle <= settle + 4'd1;
            end else if (!last_word) begin
                words <= words + 16'd1;
                ones  <= ones_next;
                count <= count_next;
            end else begin
                levels <= {1'b0, entry} + 7'd1;
                settle <= '0;
                words  <= '0;
                ones   <= '0;
                count  <= '0;
                if (next_level > 10'(high) || step == 8'd0 || entry == 6'd63) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    level <= next_level[8:0];
                    entry <= entry + 6'd1;
                end
            end
        end
    end

    // store one result a level
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 64; index++)
                results[index] <= '0;
        end else if (busy && !cancel && settle >= latency && last_word) begin
            results[entry] <= {ones_next, count_next};
        end
    end

    assign read_ones  = results[read_index][31:16];
    assign read_count = results[read_index][15:0];
endmodule
