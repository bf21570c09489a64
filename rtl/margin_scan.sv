// Margin scan point

module margin_scan (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              request,
    input  logic              start,
    input  logic              cancel,
    input  logic              phase,
    input  logic signed [8:0] point_level,
    input  logic [15:0]       point_words,
    input  logic [3:0]        latency,
    input  logic              present,
    input  logic [7:0]        errors,
    input  logic [7:0]        current_bits,
    output logic              busy,
    output logic              scan_phase,
    output logic signed [8:0] level,
    output logic              done,
    output logic              aborted,
    output logic [15:0]       ones,
    output logic [15:0]       count
);
    logic [3:0]  settle;
    logic [15:0] words;
    logic [2:0]  word_ones;
    logic [2:0]  word_count;
    logic [16:0] ones_sum;
    logic [16:0] count_sum;
    logic        last_word;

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
        ones_sum  = {1'b0, ones} + {14'd0, word_ones};
        count_sum = {1'b0, count} + {14'd0, word_count};
    end

    assign last_word = words + 16'd1 >= point_words;

    // hold the level, wait for it to reach the samplers, then count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            scan_phase <= 1'b0;
            level      <= '0;
            done       <= 1'b0;
            aborted    <= 1'b0;
            settle     <= '0;
            words      <= '0;
            ones       <= '0;
            count      <= '0;
        end else if (start && !busy) begin
            busy       <= 1'b1;
            scan_phase <= phase;
            level      <= point_level;
            done       <= 1'b0;
            aborted    <= 1'b0;
            settle     <= '0;
            words      <= '0;
            ones       <= '0;
            count      <= '0;
        end else if (request && !busy) begin
            // The sequencer refused the point, so clear the last result to keep software from
            // reading it as this one.
            done    <= 1'b0;
            aborted <= 1'b0;
            ones    <= '0;
            count   <= '0;
        end else if (busy && cancel) begin
            busy    <= 1'b0;
            aborted <= 1'b1;
        end else if (busy) begin
            if (settle < latency) begin
                settle <= settle + 4'd1;
            end else begin
                words <= words + 16'd1;
                ones  <= ones_sum[16] ? 16'hffff : ones_sum[15:0];
                count <= count_sum[16] ? 16'hffff : count_sum[15:0];
                if (last_word) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
