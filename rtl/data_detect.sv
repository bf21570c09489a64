// Data-present detect

module data_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              awake,
    input  logic [7:0]        errors,
    input  logic signed [8:0] even_eth,
    input  logic signed [8:0] odd_eth,
    input  logic signed [8:0] det,
    input  logic [3:0]        latency,
    input  logic [7:0]        window,
    input  logic [7:0]        threshold,
    output logic              present,
    output logic              window_done
);
    logic [3:0]  even_age;
    logic [3:0]  odd_age;
    logic        even_counts;
    logic        odd_counts;
    logic [3:0]  word_ones;
    logic [7:0]  words;
    logic [10:0] ones;
    logic [10:0] ones_total;

    // A phase counts only after its threshold has sat at or above DET for the whole pipeline,
    // because a sampler near zero threshold decides 1 on noise alone.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            even_age <= '0;
            odd_age  <= '0;
        end else begin
            if (!awake || even_eth < det)
                even_age <= '0;
            else if (even_age != 4'hf)
                even_age <= even_age + 4'd1;

            if (!awake || odd_eth < det)
                odd_age <= '0;
            else if (odd_age != 4'hf)
                odd_age <= odd_age + 4'd1;
        end
    end

    assign even_counts = awake && even_eth >= det && even_age >= latency;
    assign odd_counts  = awake && odd_eth >= det && odd_age >= latency;

    // count the ones of this word
    always_comb begin
        word_ones = '0;
        for (int word = 0; word < 4; word++) begin
            if (even_counts)
                word_ones = word_ones + {3'd0, errors[2 * word]};
            if (odd_counts)
                word_ones = word_ones + {3'd0, errors[2 * word + 1]};
        end
    end

    assign ones_total = ones + {7'd0, word_ones};

    // close a window of counted words
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            words       <= '0;
            ones        <= '0;
            present     <= 1'b0;
            window_done <= 1'b0;
        end else if (!awake) begin
            words       <= '0;
            ones        <= '0;
            present     <= 1'b0;
            window_done <= 1'b0;
        end else begin
            window_done <= 1'b0;
            if (even_counts || odd_counts) begin
                if ({1'b0, words} + 9'd1 >= {1'b0, window}) begin
                    present     <= ones_total >= {3'd0, threshold};
                    window_done <= 1'b1;
                    words       <= '0;
                    ones        <= '0;
                end else begin
                    words <= words + 8'd1;
                    ones  <= ones_total;
                end
            end
        end
    end
endmodule
