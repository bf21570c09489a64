// Trim code search

module trim_search (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              cancel,
    input  logic [6:0]        ones,
    input  logic [6:0]        samples,
    input  logic [7:0]        step_words,
    input  logic [3:0]        latency,
    output logic signed [5:0] code,
    output logic              done,
    output logic              passed,
    output logic              at_rail
);
    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] CHECK_LOW = 2'd2;
    localparam logic [1:0] CHECK_HIGH = 2'd3;

    localparam logic signed [6:0] RAIL = 7'sd31;

    logic [1:0]        stage;
    logic signed [6:0] low;
    logic signed [6:0] high;
    logic signed [6:0] result;
    logic signed [6:0] next_low;
    logic signed [6:0] next_high;
    logic signed [7:0] middle;
    logic              low_ok;
    logic [3:0]        settle;
    logic [7:0]        words;
    logic [14:0]       ones_total;
    logic [14:0]       samples_total;
    logic [14:0]       ones_sum;
    logic [14:0]       samples_sum;
    logic              last_word;
    logic              more_ones;
    logic              fewer_ones;

    function automatic logic signed [5:0] clamp(input logic signed [7:0] value);
        if (value > 8'sd31)
            return 6'sd31;
        else if (value < -8'sd31)
            return -6'sd31;
        else
            return value[5:0];
    endfunction

    assign ones_sum    = ones_total + {8'd0, ones};
    assign samples_sum = samples_total + {8'd0, samples};
    assign more_ones   = {ones_sum[13:0], 1'b0} > samples_sum;
    assign fewer_ones  = {ones_sum[13:0], 1'b0} < samples_sum;
    assign last_word   = {1'b0, words} + 9'd1 >= {1'b0, step_words};

    // halve the interval that holds the 50 % point
    always_comb begin
        if (more_ones) begin
            next_low  = {code[5], code} + 7'sd1;
            next_high = high;
        end else begin
            next_low  = low;
            next_high = {code[5], code};
        end
        middle = ($signed({next_low[6], next_low}) + $signed({next_high[6], next_high})) >>> 1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage         <= IDLE;
            low           <= '0;
            high          <= '0;
            result        <= '0;
            low_ok        <= 1'b0;
            code          <= '0;
            settle        <= '0;
            words         <= '0;
            ones_total    <= '0;
            samples_total <= '0;
            done          <= 1'b0;
            passed        <= 1'b0;
            at_rail       <= 1'b0;
        end else if (cancel) begin
            stage <= IDLE;
            done  <= 1'b0;
        end else if (start) begin
            stage         <= SEARCH;
            low           <= -RAIL;
            high          <= RAIL;
            code          <= '0;
            settle        <= '0;
            words         <= '0;
            ones_total    <= '0;
            samples_total <= '0;
            done          <= 1'b0;
            passed        <= 1'b0;
            at_rail       <= 1'b0;
        end else if (stage != IDLE) begin
            if (settle < latency) begin
                settle <= settle + 4'd1;
            end else if (!last_word) begin
                words         <= words + 8'd1;
                ones_total    <= ones_sum;
                samples_total <= samples_sum;
            end else begin
                settle        <= '0;
                words         <= '0;
                ones_total    <= '0;
                samples_total <= '0;

                // decide the step, then check two codes either side
                case (stage)
                    SEARCH: begin
                        low  <= next_low;
                        high <= next_high;
                        if (next_low == next_high) begin
                            result <= next_low;
                            code   <= clamp({next_low[6], next_low} - 8'sd2);
                            stage  <= CHECK_LOW;
                        end else begin
                            code <= clamp(middle);
                        end
                    end
                    CHECK_LOW: begin
                        low_ok <= more_ones;
                        code   <= clamp({result[6], result} + 8'sd2);
                        stage  <= CHECK_HIGH;
                    end
                    default: begin
                        passed  <= low_ok && fewer_ones;
                        at_rail <= result == RAIL || result == -RAIL;
                        code    <= result[5:0];
                        stage   <= IDLE;
                        done    <= 1'b1;
                    end
                endcase
            end
        end
    end
endmodule
